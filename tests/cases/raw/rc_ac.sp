* resistor and capacitor admittance for the raw reader
*------------------------------------------------------------------------------
* rc_ac.sp                   1 kOhm in series with 1 pF, ac and op plots
*------------------------------------------------------------------------------
* Each file holds the .ac plot, then the operating point appended to it.
* The source current is -Y with Y = 1 / (R + 1 / (j w C)), and at the
* operating point v(middle) = 1 V with no current.

* ---- circuit -----------------------------------------------------------------
vsource in      0       dc 1  ac 1
rseries in      middle  1k
cload   middle  0       1p

* ---- analysis ----------------------------------------------------------------
.control
ac dec 10 1meg 10g
write ac_binary.raw v(middle) i(vsource)
set filetype=ascii
write ac_ascii.raw v(middle) i(vsource)
op
set appendwrite
write ac_ascii.raw v(middle) i(vsource)
set filetype=binary
write ac_binary.raw v(middle) i(vsource)
.endc

.end
