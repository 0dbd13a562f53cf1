Lonchop chopping ripple at 10 mA and 200 mOhm
.include harness.inc
.include branch.inc
.param iload=10e-3 esr=0.2

.save v(vout) v(vin) v(xdut.eo)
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

* ripple and mean over whole clock periods
* At 10 mA the chopped mean VOUT settles within 3 us of the static operating point, so the
* window is 2.95 to 4.95 us.
tran 0.5n 4.95u 0 1n
meas tran vout_pp pp v(vout) from=2.95u to=4.95u
meas tran vout_mean avg v(vout) from=2.95u to=4.95u
let ripple_mvpp = vout_pp*1000
let vout_error_mv = 1000*abs(vout_mean - 1.2)
print ripple_mvpp vout_error_mv
.endc
.end
