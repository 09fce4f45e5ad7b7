* QB ramped down over the first window and back up
*
* The source also carries the mirror current, which is the same on both
* ramps, so half the difference of the two integrals is the node's charge.

vqb QB 0 PWL(0 {vdd} 1n {vdd} 21n {qb_low} 22n {qb_low} 42n {vdd} 43n {vdd})

* Tight tolerances keep the integration error well below the node's charge,
* which is half the difference of two integrals several times larger.

.control
set num_threads=1
option reltol=1e-5 abstol=1e-15 chgtol=1e-18
tran 5p 43n 0 5p
meas tran down_c integ i(vqb) from=1n to=21n
meas tran up_c integ i(vqb) from=22n to=42n
let window_c = (down_c - up_c) / 2
print window_c
.endc
.end
