Lonchop dropout at 10 mA, static and chopping
.include harness.inc
.param iload=10e-3 chop=0

.save v(vout) v(vin) v(xdut.pg) v(xdut.eo)
.control
* static phase 0, DC sweep of VIN from 1.6 V down
dc VIN 1.6 1.1 -0.002
wrdata dropout.txt v(vout) v(xdut.pg) v(xdut.eo)
echo "dropout: static sweep written"

* chopping, VIN ramped from 1.7 V to 1.25 V at 8.75 mV/us with a 1.6 V clock
* The loop settles above 1.6 V. At tt the ramp read VOUT at 1.6 V within 0.3 mV of a settled chopped run.
alterparam vdd=1.25
alterparam vstart=1.36
alterparam ramp=51.43u
alterparam clk_level=1.6
alterparam chop=1
reset
tran 0.5n 51.4u 0 1n
linearize v(vin) v(vout)
wrdata chopped.txt v(vin) v(vout)
echo "dropout: chopped ramp written"
.endc
.end
