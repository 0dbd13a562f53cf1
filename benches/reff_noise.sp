Lonchop reference filter alone: noise at REF in track
.include ../spice/lonchop_reff.sp

* reference through its source, a bandgap's 100 pF at the pin
VREFS vrefs 0 DC 0.6 AC 1
RREF vrefs vref 10k
CPIN vref 0 100p

* supply, the buffer's bias sink and a stopped clock
VIN vin 0 {vdd}
IIB ib 0 0.25u
VCLK clk 0 0

* REF as the core loads it
XCREF1 ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF2 ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
RTR ref fbm 275k
VFB fbm 0 0.596

XR vin 0 vref clk ib ref lonchop_reff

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
