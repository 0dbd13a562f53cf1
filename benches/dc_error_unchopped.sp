Lonchop DC output error with the chopper disabled through the test mode
.include harness_top.inc
.include tester.inc

* The loop starts settled in the phase that CHOP_DIS holds (CLK low). The frame sets CHOP_DIS
* alone, and the clock only starts after the frame, so a held phase shows as no clock swing.
.param iload=1e-3 chop=1 chop_phase=0 test_command=1 frame_at=60n clk_delay=1.7u

.save v(vout) v(xdut.chop_dis) v(xdut.xcore.p1) v(xdut.xcore.p2)
* Gear integration, because with the trapezoidal rule some mismatch samples at ss_cold cut the
* step to picoseconds while the circuit was static, and ran for more than 30 minutes.
* Keep trtol at 10 and the step limit at 2 ns. With trtol 50, or trtol 20 and a 5 ns limit, the
* controller missed the frame at ss_cold and the clock ran.
.option method=gear klu trtol=10
.tran 0.2n 1.85u 0 2n
.meas tran vout_held avg v(vout) from=1.7u to=1.85u
.meas tran chop_dis_v find v(xdut.chop_dis) at=1.7u
.meas tran p1_swing pp v(xdut.xcore.p1) from=1.7u to=1.85u
.meas tran p2_swing pp v(xdut.xcore.p2) from=1.7u to=1.85u
.meas tran phase_swing_v param='max(p1_swing, p2_swing)'
.meas tran offset_mv param='1000*(vout_held - 1.2)'
.end
