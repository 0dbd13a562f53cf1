Lonchop loop gain by Tian's probe between VOUT and SENSE
.include harness.inc
.param iload=1e-3 esr=0.1 chop=0 chop_phase=0

.save v(vout) v(vin) i(VPROBE) v(xdut.eo) v(xdut.fb) v(vref) v(xdut.pg)
.include branch.inc
.control
* operating point: regulation, EO headroom and the output branch's saturation margins
op
let vout_error_mv = 1000*abs(v(vout) - 1.2)
let eo_headroom_v = v(vin) - v(xdut.eo)
let fold_a = abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfa.msky130_fd_pr__pfet_01v8[vdsat])
let fold_b = abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpfb.msky130_fd_pr__pfet_01v8[vdsat])
let cascode = abs(@m.xpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpc.msky130_fd_pr__pfet_01v8[vdsat])
let ncascode = @m.xpn.msky130_fd_pr__nfet_01v8[vds] - @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
let nmirror = @m.xpm.msky130_fd_pr__nfet_01v8[vds] - @m.xpm.msky130_fd_pr__nfet_01v8[vdsat]
let branch_margin_mv = 1000*min(min(min(fold_a, fold_b), min(cascode, ncascode)), nmirror)
print vout_error_mv eo_headroom_v branch_margin_mv

* voltage injection
alterparam vac=1
alterparam iac=0
reset
ac dec 20 10 100meg
let v_volt = v(vout)
let i_volt = i(VPROBE)
let ea = v(xdut.eo)/(v(xdut.fb) - v(vref))
let driver = v(xdut.pg)/v(xdut.eo)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 100meg
let v_curr = v(vout)
let i_curr = i(VPROBE)

let loop = -1/(1 - 1/(2*(ac1.i_volt*v_curr - ac1.v_volt*i_curr) + ac1.v_volt + i_curr))
let loop_re = real(loop)
let loop_im = imag(loop)
let ea_re = real(ac1.ea)
let ea_im = imag(ac1.ea)
let driver_re = real(ac1.driver)
let driver_im = imag(ac1.driver)
wrdata loop.txt loop_re loop_im
wrdata ea.txt ea_re ea_im
wrdata driver.txt driver_re driver_im
echo "loop gain written"
.endc
.end
