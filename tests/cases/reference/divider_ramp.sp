* capacitor beside a resistor divider on a straight ramp
*------------------------------------------------------------------------------
* divider_ramp.sp            100 fF and 10 kOhm on a 1.2 V ramp
*------------------------------------------------------------------------------
* By hand: the ramp moves 100 fF by 1.2 V, 120 fC. The divider draws
* V / 10 kOhm as well, 60 fC more over the 1 ns ramp, which the .dc
* current of the same source takes off again. i(vpin) runs from the pin
* into the source's + terminal, so the current into the pin is -i(vpin).

* ---- circuit -----------------------------------------------------------------
vpin     pin  0    pwl(0 0  0.1n 0  1.1n 1.2  1.5n 1.2)
cload    pin  0    100f
rtop     pin  mid  5k
rbottom  mid  0    5k

* ---- analysis ----------------------------------------------------------------
.control
set filetype=binary
tran 1p 1.5n 0 1p
write ramp.raw v(pin) v(mid) i(vpin)
dc vpin 0 1.2 0.012
write dc.raw v(pin) v(mid) i(vpin)
quit
.endc

.end
