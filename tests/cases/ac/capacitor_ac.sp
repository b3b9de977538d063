* ideal capacitor admittance for the .ac proof
*------------------------------------------------------------------------------
* capacitor_ac.sp            100 fF with 1 MOhm at 1 MHz, biased at 0.6 V
*------------------------------------------------------------------------------
* By hand: Y = G + j 2 pi f C = 1 uS + j 0.6283 uS. i(vpin) runs from the
* pin into the source's + terminal, so the current into the pin is -i(vpin)
* and C = Im(-i(vpin) / v(pin)) / (2 pi f) = 100 fF.

* ---- circuit -----------------------------------------------------------------
vpin    pin  0  dc 0.6  ac 1
cload   pin  0  100f
rleak   pin  0  1meg

* ---- analysis ----------------------------------------------------------------
.control
set filetype=binary
ac lin 1 1meg 1meg
write capacitor_ac.raw v(pin) i(vpin)
quit
.endc

.end
