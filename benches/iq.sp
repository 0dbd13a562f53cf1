Lonchop quiescent current at no load with chopping
.include harness.inc
.param iload=0

.save i(VIN) i(VCAP) v(vout)
.tran 0.5n 5u 0 1n

* ground current over whole clock periods
* At no load the loop settles over milliseconds, so VOUT still drifts in this window and part of the VIN
* current charges the output capacitor. That part is output current and is taken out. VIN also feeds the
* 1 uA bias, so the bias is counted.
.meas tran ivin avg i(VIN) from=1.95u to=4.95u
.meas tran icap avg i(VCAP) from=1.95u to=4.95u
.meas tran vin_current_ua param='-ivin*1e6'
.meas tran cap_current_ua param='icap*1e6'
.meas tran iq_ua param='(-ivin-icap)*1e6'
.meas tran vout_start find v(vout) at=1.95u
.meas tran vout_end find v(vout) at=4.95u
.end
