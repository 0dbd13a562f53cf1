Lonchop ATEST readout into the tester load
.include harness_logic.inc
.include tester.inc
.param iload=1e-3 select=0

* CLK is held low, so the loop rests in one chopper phase and the run stays short
.param chop=0 chop_phase=0
.param test_command={8 + 2*select}

* select 0 reads VOUT directly, 1 to 3 read FB, the pass gate and the bias test node through the
* test buffer; the command register loads at the frame's 16th TSCK edge, 1.65 us in
.save v(unknown) v(vout) v(atest) v(xdut.xcore.fb) v(xdut.xcore.pg) v(xdut.xcore.bt) v(mux_en)
* Gear integration, set while the controller ran in transistors, where the trapezoidal rule cut
* the step for convergence while the circuit was static. It is kept so the readings compare.
.option method=gear klu
.tran 0.5n 21.7u 0 20n
.meas tran vout_at find v(vout) at=21.65u
.meas tran fb_at find v(xdut.xcore.fb) at=21.65u
.meas tran pg_at find v(xdut.xcore.pg) at=21.65u
.meas tran bt_at find v(xdut.xcore.bt) at=21.65u
.meas tran atest_at find v(atest) at=21.65u
.meas tran mux_en_v find v(mux_en) at=21.65u
.meas tran selected_at param='select == 0 ? vout_at : select == 1 ? fb_at : select == 2 ? pg_at : bt_at'
.meas tran error_mv param='abs(atest_at-selected_at)*1000'
.meas tran unknown_max max v(unknown)
.meas tran logic_unknown param='unknown_max > vdd/2 ? 1 : 0'
.end
