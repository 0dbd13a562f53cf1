Lonchop pass-gate driver and replica tracking at 1 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/lonchop_bias.sp
.include ../../spice/lonchop_drv.sp
.include ../../spice/lonchop_pass.sp
.include ../../spice/lonchop_div.sp
.param vdd=1.8 iload=1e-3

* supply and the 1 uA bench reference
VIN vin 0 {vdd}
IBIAS vin ibias 1u
XBIAS vin 0 ibias ea_tail ea_pb ea_nb ea_rep buf_ib tbuf_ib bt lonchop_bias

* driver input from a source, so no amplifier current flows into V_R
VEO eo 0 {vdd/2}
XDRV vin 0 eo pg pg vr buf_ib ea_rep lonchop_drv

* pass device into VOUT held at 1.2 V, loaded by the divider and the 1 mA load
XPASS vin 0 pg vout lonchop_pass
* REF tied to FB: the lag switch leaves the divider's REF pin open once VIN is up
XDIV vout fb 0 fb vin lonchop_div
VOUT vout 0 1.2
ILOAD vout 0 {iload}

.save v(eo) v(pg) v(vr) v(ea_rep) v(fb) v(vout) i(VOUT)
.control
* take V_R, the replica's gate and the divider tap
op
let vr_v = v(vr)
let rep_v = v(ea_rep)
let fb_v = v(fb)
let vout_v = v(vout)
print vr_v rep_v fb_v vout_v
set vr0 = $&vr_v

* sweep EO about V_R until VOUT's source carries nothing, so the pass device sources exactly its loads
* Every point of a sweep needs gmin stepping here, so the step is coarse and meas interpolates.
let eo_low = vr_v - 0.1
let eo_high = vr_v + 0.1
set eo_low = $&eo_low
set eo_high = $&eo_high
dc VEO $eo_low $eo_high 4m
let pass_excess = -i(VOUT)
meas dc eo_1ma_v when pass_excess=0
meas dc pg_1ma_v find v(pg) when pass_excess=0
meas dc pg_at_vr_v find v(pg) at=$vr0
let pg_slope = deriv(v(pg))
meas dc driver_gain find pg_slope at=$vr0
.endc
.end
