Lonchop regulation at 1 mA with chopping
.include harness.inc
.param iload=1e-3

.save v(vout) v(xdut.eo) v(xdut.pg)
.tran 0.5n 20u 0 1n

* mean over whole clock periods, after the loop has settled to the chopped mean
.meas tran vout_mean avg v(vout) from=14.95u to=19.95u
.meas tran vout_error_mv param='abs(vout_mean-1.2)*1000'
.meas tran eo_mean avg v(xdut.eo) from=14.95u to=19.95u
.meas tran eo_headroom_v param='vdd-eo_mean'
.meas tran pg_mean avg v(xdut.pg) from=14.95u to=19.95u
.end
