Lonchop DC output error with the chopper disabled through the test mode
.include harness_logic.inc
.include tester.inc

* The loop starts settled in the phase that CHOP_DIS holds (CLK low). The frame sets CHOP_DIS
* alone, and the clock only starts after the frame, so a held phase shows as no clock swing.
.param iload=1e-3 chop=1 chop_phase=0 test_command=1 frame_at=60n clk_delay=1.7u

.save v(vout) v(chop_dis) v(xdut.xcore.p1) v(xdut.xcore.p2) v(unknown)
* Gear integration, trtol 10 and a 2 ns step limit were set while the controller ran in
* transistors, where the trapezoidal rule cut some ss_cold samples' steps to picoseconds.
* They are kept with the controller as logic, so that the offsets compare with those runs.
.option method=gear klu trtol=10
.tran 0.2n 1.85u 0 2n
.meas tran vout_held avg v(vout) from=1.7u to=1.85u
.meas tran chop_dis_v find v(chop_dis) at=1.7u
.meas tran p1_swing pp v(xdut.xcore.p1) from=1.7u to=1.85u
.meas tran p2_swing pp v(xdut.xcore.p2) from=1.7u to=1.85u
.meas tran phase_swing_v param='max(p1_swing, p2_swing)'
.meas tran offset_mv param='1000*(vout_held - 1.2)'
.meas tran unknown_max max v(unknown)
.meas tran logic_unknown param='unknown_max > vdd/2 ? 1 : 0'
.end
