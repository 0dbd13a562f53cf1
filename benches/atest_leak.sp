Lonchop VOUT shift from ATEST at either rail, mux off
.include harness.inc
.include core_detached.inc
.include branch.inc
.param iload=0.1e-3 chop=0 atest_level=0

* tester forcing ATEST through 10 Ohm
VATEST atestf 0 {atest_level*vdd}
RATEST atestf atest 10

* reference regulator, its mux detached from VOUT and FB and its ATEST open
RREFD vrefs vrefd 10k
IBIASD vin ibiasd 1u
XREF vin 0 voutd voutd vrefd clk ibiasd atestd 0 0 0 0 lonchop_core_detached
ILOADD voutd 0 {iload}

.save v(vout) v(voutd) v(vin) v(xdut.eo)
.control
set shifts = ""
let worst_error_mv = 0
let worst_margin_mv = 1e6
foreach phase 0 1
  foreach level 0 1
    echo "atest_leak: static phase $phase, ATEST at $level times VIN"
    alterparam chop_phase=$phase
    alterparam atest_level=$level
    reset
    op
    let fold_a = abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vdsat])
    let fold_b = abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vdsat])
    let cascode = abs(@m.xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpc.msky130_fd_pr__pfet_01v8[vdsat])
    let ncascode = @m.xpn.msky130_fd_pr__nfet_01v8[vds] - @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
    let nmirror = @m.xpm.msky130_fd_pr__nfet_01v8[vds] - @m.xpm.msky130_fd_pr__nfet_01v8[vdsat]
    let branch_margin_mv = 1000*min(min(min(fold_a, fold_b), min(cascode, ncascode)), nmirror)
    let shift = 1000*(v(vout) - v(voutd))
    set shifts = "$shifts $&shift"
    let worst_error_mv = max(worst_error_mv, 1000*abs(v(vout) - 1.2))
    let worst_margin_mv = min(worst_margin_mv, branch_margin_mv)
    print v(vout) v(voutd) v(xdut.eo)
  end
end

* regulation and saturation at the worst point
let vout_error_mv = worst_error_mv
let branch_margin_mv = worst_margin_mv
print vout_error_mv branch_margin_mv
echo "$shifts" > shifts.txt
echo "shifts written"
.endc
.end
