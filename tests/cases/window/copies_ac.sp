* two copies of an RC under one .ac, as a copies deck holds them
*------------------------------------------------------------------------------
* copies_ac.sp               100 fF and 250 fF copies at 1 MHz
*------------------------------------------------------------------------------
* By hand: copy 0 is 100 fF with 1 MOhm at 0.3 V, copy 1 is 250 fF with
* 200 kOhm at 0.9 V, each from its own pin source vpinK on net p_K to the
* shared supply vdd. i(vpinK) runs from the pin into the source's +
* terminal, so the current into the pin is -i(vpinK) and
* C = Im(-i(vpinK) / v(p_K)) / (2 pi f): 100 fF and 250 fF.

* ---- shared supply -----------------------------------------------------------
vvdd     vdd  0    1.2

* ---- copy 0 ------------------------------------------------------------------
vpin0    p_0  0    dc 0.3  ac 1
c0       p_0  vdd  100f
r0       p_0  0    1meg

* ---- copy 1 ------------------------------------------------------------------
vpin1    p_1  0    dc 0.9  ac 1
c1       p_1  vdd  250f
r1       p_1  0    200k

* ---- admittance --------------------------------------------------------------
.control
set filetype=binary
ac lin 1 1meg 1meg
write ac.raw v(p_0) i(vpin0) v(p_1) i(vpin1)
quit
.endc

.end
