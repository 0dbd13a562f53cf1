Lonchop quiescent current at no load with chopping
.include harness.inc
.include branch.inc
.param iload=0

.save i(VIN) i(VCAP) v(vout) v(vin) v(xdut.eo)
.control
* static phase 0 operating point, the transient's start
op
let fold_a = abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vdsat])
let fold_b = abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vdsat])
let cascode = abs(@m.xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpc.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode = @m.xpn.msky130_fd_pr__nfet_01v8[vds] - @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
let nmirror = @m.xpm.msky130_fd_pr__nfet_01v8[vds] - @m.xpm.msky130_fd_pr__nfet_01v8[vdsat]
let branch_margin_mv = 1000*min(min(min(fold_a, fold_b), min(cascode, ncascode)), nmirror)
let eo_headroom_v = v(vin) - v(xdut.eo)
print eo_headroom_v branch_margin_mv

* VIN current over whole clock periods; VIN also feeds the 1 uA bias
* At no load the loop crosses unity near 10 kHz, so chopping moves VOUT from the static point over
* about 100 us. The window is the last 10 us, and the capacitor's current is printed with it.
tran 0.5n 100u 0 1n
meas tran ivin avg i(VIN) from=89.95u to=99.95u
meas tran icap avg i(VCAP) from=89.95u to=99.95u
meas tran vout_start avg v(vout) from=89.95u to=90.05u
meas tran vout_end avg v(vout) from=99.85u to=99.95u
let iq_ua = -ivin*1e6
let cap_current_ua = icap*1e6
let cap_current_abs_ua = abs(cap_current_ua)
let vout_slope_mv_per_ms = (vout_end - vout_start)/9.8e-6
let vout_error_mv = 1000*abs(vout_end - 1.2)
print iq_ua cap_current_ua cap_current_abs_ua vout_slope_mv_per_ms vout_error_mv
.endc
.end
