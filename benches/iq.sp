Lonchop quiescent current at no load with chopping
.include harness.inc
.include branch.inc
.param iload=0 start_mv=0

* Every chopped transient starts with the load capacitor at 1.2 V + start_mv. The operating
* point is solved with VOUT held there and the clock in phase 0, and VOUT is released at t = 0.
.ic v(vout)={1.2 + start_mv*1e-3}

.save i(VIN) i(VCAP) v(vout) v(vin) v(xdut.eo)
.control
* static phase 0 operating point
op
let fold_a = abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vdsat])
let fold_b = abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vdsat])
let cascode = abs(@m.xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpc.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode = @m.xpn.msky130_fd_pr__nfet_01v8[vds] - @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
let nmirror = @m.xpm.msky130_fd_pr__nfet_01v8[vds] - @m.xpm.msky130_fd_pr__nfet_01v8[vdsat]
let branch_margin_mv = 1000*min(min(min(fold_a, fold_b), min(cascode, ncascode)), nmirror)
let eo_headroom_v = v(vin) - v(xdut.eo)
print eo_headroom_v branch_margin_mv
let start_mv = 1000*(v(vout) - 1.2)
set start = $&start_mv
set previous = "$start + 2"
set previous_ua = 0

* find the chopped VOUT at which the load capacitor takes no current
* At no load the loop crosses unity near 10 kHz, so from the static operating point it settles over
* hundreds of us. Each 3 us trial starts at a guessed VOUT and reads the capacitor's mean current
* over its last 10 periods, once the fast nodes have settled; the secant method moves the guess.
* The guesses are kept in shell variables, because each transient makes a new current plot.
foreach trial 1 2 3 4
  alterparam start_mv = $start
  reset
  tran 0.5n 2.95u 0 1n
  meas tran trial_icap avg i(VCAP) from=1.95u to=2.95u
  let trial_ua = trial_icap*1e6
  echo "iq: trial $trial from $start mV above 1.2 V, capacitor current $&trial_ua uA"
  let step = 0
  if trial_ua ne $previous_ua
    let step = trial_ua*(($start) - ($previous))/(trial_ua - ($previous_ua))
  end
  let next = $start - step
  set previous = $start
  set previous_ua = $&trial_ua
  set start = $&next
end

* VIN current over whole clock periods, from the last guess; VIN also feeds the 1 uA bias
alterparam start_mv = $start
reset
tran 0.5n 7.95u 0 1n
meas tran ivin avg i(VIN) from=2.95u to=7.95u
meas tran icap avg i(VCAP) from=2.95u to=7.95u
meas tran vout_start avg v(vout) from=2.95u to=3.05u
meas tran vout_end avg v(vout) from=7.85u to=7.95u
let iq_ua = -ivin*1e6
let cap_current_ua = icap*1e6
let cap_current_abs_ua = abs(cap_current_ua)
let vout_slope_mv_per_ms = (vout_end - vout_start)/4.8e-6
let vout_error_mv = 1000*abs(vout_end - 1.2)
print iq_ua cap_current_ua cap_current_abs_ua vout_slope_mv_per_ms vout_error_mv
.endc
.end
