Lonchop output and amplifier headroom at one load, both static chopper phases
.include harness.inc
.include branch.inc
.param iload=1e-3 chop=0

.save v(vout) v(vin) v(xdut.eo)
.control
let vout_sum = 0
let eo_low_v = 10
let eo_high_v = 10
let worst_margin_mv = 1e6
foreach phase 0 1
  echo "headroom: static phase $phase"
  alterparam chop_phase=$phase
  reset
  op
  let fold_a = abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vdsat])
  let fold_b = abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vdsat])
  let cascode = abs(@m.xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpc.msky130_fd_pr__pfet_01v8[vdsat])
  let ncascode = @m.xpn.msky130_fd_pr__nfet_01v8[vds] - @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
  let nmirror = @m.xpm.msky130_fd_pr__nfet_01v8[vds] - @m.xpm.msky130_fd_pr__nfet_01v8[vdsat]
  let branch_margin_mv = 1000*min(min(min(fold_a, fold_b), min(cascode, ncascode)), nmirror)
  print v(vout) v(xdut.eo) fold_a fold_b cascode ncascode nmirror
  let vout_sum = vout_sum + v(vout)
  let eo_low_v = min(eo_low_v, v(xdut.eo))
  let eo_high_v = min(eo_high_v, v(vin) - v(xdut.eo))
  let worst_margin_mv = min(worst_margin_mv, branch_margin_mv)
end

* worst of the two phases
let vout_error_mv = 1000*abs(vout_sum/2 - 1.2)
let branch_margin_mv = worst_margin_mv
print vout_error_mv eo_low_v eo_high_v branch_margin_mv
.endc
.end
