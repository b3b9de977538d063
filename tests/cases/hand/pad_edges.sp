* hand deck: pad of sg13g2_IOPadInOut30mA, driver off, both edges at 1.506 ns
*------------------------------------------------------------------------------
* pad_edges.sp             second simulation of a bidirectional pad
*------------------------------------------------------------------------------
*
* Written apart from the deck templates and the charge code: ngspice's own
* .meas finds the 10 % and 90 % crossings and integrates the source current.
* The slew 1.50607 ns is the fourth of the pad sweep, where the rise and fall
* records of the pad differ most; c2p_en and c2p are held low.

*---- models -------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ANTENNA_REPAIR
.include NETLIST

*---- substrate tie ------------------------------------------------------------
.global sub!
rsubtie  sub!   iovss  1

*---- supplies and pin ---------------------------------------------------------
vvss     vss    0      0
vvdd     vdd    0      1.2
viovss   iovss  0      0
viovdd   iovdd  0      3.3
* 0 to 3.3 V in 1.88259 ns, so 10 to 90 % takes 1.50607 ns
vpin     pad    0      pwl(0 0 1n 0 2.88259n 3.3 4.88259n 3.3 6.76518n 0 8n 0)
vdata    c2p    0      0
venable  c2p_en 0      0

xcell vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut30mA

.temp 25
*---- crossings and charge -----------------------------------------------------
* current into the pin is -i(vpin); the rise window gains 2.64 V, the fall loses it
.control
set num_threads=1
stop after 20000
tran 5p 8n
meas tran rise_open   when v(pad)=0.33 rise=1
meas tran rise_close  when v(pad)=2.97 rise=1
meas tran fall_open   when v(pad)=2.97 fall=1
meas tran fall_close  when v(pad)=0.33 fall=1
meas tran rise_charge integ i(vpin) from=$&rise_open to=$&rise_close
meas tran fall_charge integ i(vpin) from=$&fall_open to=$&fall_close
let rise_capacitance = -rise_charge / 2.64
let fall_capacitance = fall_charge / 2.64
print rise_capacitance fall_capacitance
quit
.endc
.end
