* resistor and capacitor step response for the raw reader
*------------------------------------------------------------------------------
* rc_step.sp                 1 kOhm, 1 pF step from 0 to 1 V
*------------------------------------------------------------------------------
* uic starts the capacitor at 0 V with the source already at 1 V, so
* v(out) = 1 - exp(-t / 1 ns) from t = 0. The third file holds a
* complex vector, which makes ngspice write the whole transient complex.

* ---- circuit -----------------------------------------------------------------
vstep   in   0    dc 1
rseries in   out  1k
cload   out  0    1p  ic=0

* ---- analysis ----------------------------------------------------------------
.control
tran 10p 5n 0 10p uic
write step_binary.raw v(out) i(vstep)
set filetype=ascii
write step_ascii.raw v(out) i(vstep)
set filetype=binary
let quadrature = v(out) * j(1)
write step_complex.raw v(out) quadrature
.endc

.end
