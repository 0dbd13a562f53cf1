Lonchop quiescent current at no load with chopping
.include harness.inc
.param iload=0

.save i(VIN) v(vout)
.tran 0.5n 5u 0 1n
* whole clock periods; VIN also feeds the 1 uA bias, so the bias is counted
.meas tran ivin avg i(VIN) from=1.95u to=4.95u
.meas tran iq_ua param='-ivin*1e6'
.end
