Lonchop ATEST readout of VOUT into the tester load
.include harness.inc
.param iload=1e-3 mux_en=1

.save v(vout) v(atest)
.tran 0.5n 22u 0 1n
.meas tran vout_at find v(vout) at=21u
.meas tran atest_at find v(atest) at=21u
.meas tran error_mv param='abs(atest_at-vout_at)*1000'
.end
