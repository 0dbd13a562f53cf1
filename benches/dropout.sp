Lonchop dropout at 10 mA
.include harness.inc
.param iload=10e-3 chop=0

.save v(vout) v(vin) v(xdut.pg) v(xdut.eo)
.control
dc VIN 1.6 1.1 -0.002
let vout_top = v(vout)[0]
let fall = v(vout) - vout_top + 0.012
meas dc vin_drop find v(vin) when fall=0
meas dc pg_drop find v(xdut.pg) when fall=0
meas dc eo_drop find v(xdut.eo) when fall=0
let dropout_mv = 1000*(vin_drop - vout_top + 0.012)
print dropout_mv
.endc
.end
