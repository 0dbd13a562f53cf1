Lonchop error amplifier DC gain in a static chopper phase
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lonchop_bias.sp
.include ../spice/lonchop_clkgen.sp
.include ../spice/lonchop_drv.sp
.include ../spice/lonchop_pass.sp
.param vdd=1.8 chop_phase=0

* supply and the 1 uA bench reference
VIN vin 0 {vdd}
IBIAS vin ibias 1u
XBIAS vin 0 ibias ea_tail ea_pb ea_nb ea_rep buf_ib tbuf_ib bt lonchop_bias

* clock held in one phase through 1 kOhm
VCLK clks 0 {chop_phase*vdd}
RCLK clks clk 1k
VDIS dis 0 0
XCLK vin 0 clk dis p1 p1b p2 p2b lonchop_clkgen

* reference and feedback through their source impedances
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VFBS fbs 0 0.6
RFB fbs fb 30k

* amplifier, loaded by the driver and the pass device at 1.2 V
XEA vin 0 vref fb eo p1 p1b p2 p2b ea_tail ea_pb ea_nb vr lonchop_ea
XDRV vin 0 eo pg pg vr buf_ib ea_rep lonchop_drv
XPASS vin 0 pg vout lonchop_pass
VOUT vout 0 1.2

.save v(eo) v(vr) v(fb)
.control
echo "ea_gain: DC sweep of the feedback source"
* +-10 mV about the reference holds the balance point (within 0.15 mV of it at every corner);
* a balance outside the sweep leaves the measures empty and the run fails.
dc VFBS 0.59 0.61 0.1m
let eo_vr = v(eo) - v(vr)
let slope = deriv(v(eo))
meas dc fb_balance when eo_vr=0
meas dc slope_balance find slope when eo_vr=0
let offset_mv = 1000*(fb_balance - 0.6)
let gain = abs(slope_balance)
let gain_db = 20*log10(gain)
print offset_mv gain gain_db
.endc
.end
