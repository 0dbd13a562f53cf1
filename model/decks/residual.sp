Lonchop chopping residual at 1 mA, chopped mean VOUT against the static phases
.include ../../benches/harness.inc
.param iload=1e-3

.save v(vout)
.control
* take VOUT in each static phase, in mV from 1.2 V
alterparam chop=0
alterparam chop_phase=0
reset
op
let vout_mv = 1000*(v(vout) - 1.2)
set static0 = $&vout_mv
alterparam chop_phase=1
reset
op
let vout_mv = 1000*(v(vout) - 1.2)
set static1 = $&vout_mv

* chop for 10 us from the phase 0 point and average the last 50 whole periods
alterparam chop=1
alterparam chop_phase=0
reset
tran 0.5n 10u 0 1n
meas tran vout_chop avg v(vout) from=4.95u to=9.95u
let static0_mv = $static0
let static1_mv = $static1
let chopped_mv = 1000*(vout_chop - 1.2)
let residual_mv = chopped_mv - (static0_mv + static1_mv)/2
print static0_mv static1_mv chopped_mv residual_mv
.endc
.end
