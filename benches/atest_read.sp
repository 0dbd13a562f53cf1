Lonchop ATEST readout into the tester load
.include harness.inc
.param iload=1e-3 mux_en=1 select=0
.param sel1={floor(select/2)} sel0={select-2*floor(select/2)}

* select 0 reads VOUT directly, 1 to 3 read FB, the pass gate and the bias test node through the test buffer
.save v(vout) v(atest) v(xdut.fb) v(xdut.pg) v(xdut.bt)
.tran 0.5n 22u 0 1n
.meas tran vout_at find v(vout) at=21u
.meas tran fb_at find v(xdut.fb) at=21u
.meas tran pg_at find v(xdut.pg) at=21u
.meas tran bt_at find v(xdut.bt) at=21u
.meas tran atest_at find v(atest) at=21u
.meas tran selected_at param='select == 0 ? vout_at : select == 1 ? fb_at : select == 2 ? pg_at : bt_at'
.meas tran error_mv param='abs(atest_at-selected_at)*1000'
.end
