Lonchop output noise at 10 mA with the chopper static
.include ../../benches/harness.inc
.param iload=10e-3 chop=0 chop_phase=0 vac=1

.control
* take the noise with VPROBE as the input
* With VREFS, which has no AC value, as the input, the noise analysis's own operating point did not converge.
op
let vout_v = v(vout)
print vout_v
noise v(vout) VPROBE dec 20 10 100k 1

* keep every device's spectrum, and print the integrated total
set filetype=binary
setplot noise1
write noise.raw
setplot noise2
let total_uvrms = 1e6*onoise_total
print total_uvrms
.endc
.end
