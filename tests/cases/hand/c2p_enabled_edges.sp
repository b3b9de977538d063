* hand deck: c2p of sg13g2_IOPadInOut4mA, c2p_en high, both edges at 0.2236 ns
*------------------------------------------------------------------------------
* c2p_enabled_edges.sp     second simulation of a three-state cell's edges
*------------------------------------------------------------------------------
*
* Written apart from the deck templates and the charge code: ngspice's own
* .meas finds the 10 % and 90 % crossings and integrates the source current.
* The slew 0.223607 ns is the second of the c2p sweep, where the rise and fall
* records of c2p with c2p_en high differ most; the pad is pulled to iovss
* through 1 MOhm as the product's decks pull it.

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
* 0 to 1.2 V in 0.27951 ns, so 10 to 90 % takes 0.223607 ns
vpin     c2p    0      pwl(0 0 1n 0 1.27951n 1.2 3.27951n 1.2 3.55902n 0 5n 0)
venable  c2p_en 0      1.2
rpull    pad    iovss  1meg

xcell vss vdd iovss iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut4mA

.temp 25
*---- crossings and charge -----------------------------------------------------
* current into the pin is -i(vpin); the rise window gains 0.96 V, the fall loses it
.control
set num_threads=1
stop after 20000
tran 2p 5n
meas tran rise_open   when v(c2p)=0.12 rise=1
meas tran rise_close  when v(c2p)=1.08 rise=1
meas tran fall_open   when v(c2p)=1.08 fall=1
meas tran fall_close  when v(c2p)=0.12 fall=1
meas tran rise_charge integ i(vpin) from=$&rise_open to=$&rise_close
meas tran fall_charge integ i(vpin) from=$&fall_open to=$&fall_close
let rise_capacitance = -rise_charge / 0.96
let fall_capacitance = fall_charge / 0.96
print rise_capacitance fall_capacitance
quit
.endc
.end
