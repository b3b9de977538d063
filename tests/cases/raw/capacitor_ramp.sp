* ideal capacitor on a voltage ramp for the raw reader
*------------------------------------------------------------------------------
* capacitor_ramp.sp          100 fF capacitor on a 1 V/ns ramp
*------------------------------------------------------------------------------
* i(vramp) runs into the + terminal through the source, so the charging
* current reads -C dV/dt = -100 uA between 0.1 ns and 1.1 ns.

* ---- circuit -----------------------------------------------------------------
vramp   in  0  pwl(0 0  0.1n 0  1.1n 1  1.5n 1)
cload   in  0  100f

* ---- analysis ----------------------------------------------------------------
.control
tran 1p 1.5n 0 1p
write ramp_binary.raw v(in) i(vramp)
set filetype=ascii
write ramp_ascii.raw v(in) i(vramp)
.endc

.end
