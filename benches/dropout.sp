Lonchop dropout at 10 mA, static and chopping
.include harness.inc
.param iload=10e-3 chop=0

.save v(vout) v(vin) v(xdut.pg) v(xdut.eo)
.control
* static phase 0, DC sweep of VIN from 1.6 V down
dc VIN 1.6 1.1 -0.002
wrdata dropout.txt v(vout) v(xdut.pg) v(xdut.eo)
echo "dropout: static sweep written"
let edge = v(vout)[0] - 0.012
meas dc vin_edge when v(vout)=$&edge fall=1
set vin_static = "$&vin_edge"

* chopping, at 1.6 V and at four supplies about the static dropout point
set points = ""
foreach offset 1 0.03 0.015 0 -0.015
  if $offset = 1
    let vin_point = 1.6
  else
    let vin_point = $vin_static + $offset
  end
  set vin_now = "$&vin_point"
  echo "dropout: chopping at VIN = $vin_now"
  alterparam vdd=$&vin_point
  alterparam chop=1
  reset
  tran 0.5n 6u 0 1n
  meas tran vout_chopped avg v(vout) from=3.95u to=5.95u
  set points = "$points $vin_now $&vout_chopped"
end
echo "$points" > chopped.txt
echo "dropout: chopped points written"
.endc
.end
