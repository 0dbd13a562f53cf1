Lonchop reference filter alone: noise at REF in track
.include reff_board.inc

* clock stopped from the start
.param tstop=0

.control
* integrate the noise at REF from 10 Hz to 100 kHz
op
let ref_v = v(ref)
let byp_v = v(xr.byp)
print ref_v byp_v
noise v(ref) VREFS dec 20 10 100k 1
setplot noise2
let ref_noise_uvrms = 1e6*onoise_total
print ref_noise_uvrms
.endc
.end
