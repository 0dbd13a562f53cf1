* Lonchop reference filter board
.include ../spice/lonchop_reff.sp

* reference through its source, a bandgap's 100 pF at the pin
VREFS vrefs 0 DC 0.6 AC 1
RREF vrefs vref 10k
CPIN vref 0 100p

* supply and the buffer's bias sink
VIN vin 0 {vdd}
IIB ib 0 0.25u

* clock from the pin, stopped from tstop on
VCKP clkp 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
BCLK clks 0 V=v(clkp)*(time < {tstop} ? 1 : 0)
RCLK clks clk 1k

* REF as the core loads it: 3.6 pF, and the gate-end chopper's draw, 14.7 nA through about 275 kOhm
XCREF1 ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF2 ref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
RTR ref fbm 275k
VFB fbm 0 0.596

XR vin 0 vref clk ib ref lonchop_reff
