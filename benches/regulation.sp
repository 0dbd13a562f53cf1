Lonchop regulation at 1 mA with chopping
.include harness.inc
.param iload=1e-3

.save v(vout) v(xdut.eo) v(xdut.pg)
.tran 0.5n 9.95u 0 1n

* mean over whole clock periods, after the loop has settled to the chopped mean
* At 1 mA and ss_cold the chopped mean VOUT over 4.95 to 9.95 us was within 3 uV of its mean over
* 14.95 to 19.95 us (chop_residual, same board).
.meas tran vout_mean avg v(vout) from=4.95u to=9.95u
.meas tran vout_error_mv param='abs(vout_mean-1.2)*1000'
.meas tran eo_mean avg v(xdut.eo) from=4.95u to=9.95u
.meas tran eo_headroom_v param='vdd-eo_mean'
.meas tran pg_mean avg v(xdut.pg) from=4.95u to=9.95u
.end
