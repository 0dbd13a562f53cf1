Lonchop dropout at 10 mA
.include harness.inc
.param iload=10e-3 chop=0

.save v(vout) v(vin) v(xdut.pg) v(xdut.eo)
.control
dc VIN 1.6 1.1 -0.002
wrdata dropout.txt v(vout) v(xdut.pg) v(xdut.eo)
echo "sweep written"
.endc
.end
