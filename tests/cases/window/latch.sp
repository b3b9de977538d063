* latch with a coupled pin, swept and ramped
*------------------------------------------------------------------------------
* latch.sp                   bistable node a coupled to pin p
*------------------------------------------------------------------------------
* Node a follows vdd/2 (1 + tanh(20 (v(p) - vdd/2 + 0.5 (v(a) - vdd/2))))
* through 1 mS; the loop gain of 6 at mid-rail makes it bistable. By hand
* the lower state ends at the fold v(p) = 0.797 V and the upper one at
* 0.403 V, each between two 12 mV knots of the sweeps. Node a settles in
* Ca / 1 mS = 10 ps, so the 100 ns ramp tracks the .dc state except at
* each flip. The pin sees cc to a, cp to ground and 10 kOhm to ground; the
* resistor's current is the .dc current taken off the pin charge.

* ---- circuit -----------------------------------------------------------------
vvdd     vdd  0    1.2
vpin     p    0    dc 0  pwl(0 0  1n 0  101n 1.2  111n 1.2  211n 0  221n 0)
cp       p    0    20f
rleak    p    0    10k
cc       p    a    10f
ca       a    0    10f
ba       a    0    i = 1m * (v(a) - 0.5 * v(vdd)
+                  * (1 + tanh(20 * (v(p) - 0.5 * v(vdd) + 0.5 * (v(a) - 0.5 * v(vdd))))))

.options reltol=1e-4 chgtol=1e-16

* ---- analysis ----------------------------------------------------------------
.control
set filetype=binary
dc vpin 1.2 0 -0.012
write down.raw all
dc vpin 0 1.2 0.012
write up.raw all
tran 0.1n 221n
write ramp.raw all
quit
.endc

.end
