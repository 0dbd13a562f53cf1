Lonchop dropout at 10 mA, static and chopping
.include harness.inc
.param iload=10e-3 chop=0

.save v(vout) v(vin) v(xdut.pg) v(xdut.eo)
.control
* static phase 0, DC sweep of VIN from 1.6 V down
* Every point needs gmin stepping, so the sweep takes 10 mV steps to 1.4 V and 2 mV steps from there
* to 1.2 V, below which the static operating point is lost. VOUT fell 12 mV at 1.304 V at ss_cold, -40 C.
dc VIN 1.6 1.4 -0.01
wrdata dropout.txt v(vout) v(xdut.pg) v(xdut.eo)

* stop the chopped ramp 25 mV below the static VOUT at 1.6 V, well past the 12 mV fall
let stop_level = v(vout)[0] - 0.025
set stop_level = $&stop_level

set appendwrite
dc VIN 1.398 1.2 -0.002
wrdata dropout.txt v(vout) v(xdut.pg) v(xdut.eo)
unset appendwrite
echo "dropout: static sweep written"

* chopping with VIN held at 1.6 V and a 1.6 V clock; the last 10 periods give the ramp's reference
* The loop settles within 1.5 us of the static operating point at 10 mA.
alterparam vdd=1.6
alterparam vstart=1
alterparam clk_level=1.6
alterparam chop=1
reset
tran 0.5n 2.95u 0 1n
wrdata hold.txt v(vout)
echo "dropout: chopped hold written"

* chopping, VIN ramped from 1.52 V down at 8.75 mV/us
* The chopped VOUT fell 12 mV at 1.412 V at ss_cold, -40 C, 12 us into the ramp.
alterparam vdd=1.25
alterparam vstart=1.216
alterparam ramp=30.86u
reset
stop when v(vout) < $stop_level
tran 0.5n 30.8u 0 1n

* write the time points as simulated; linearize would pad the stopped run to 30.8 us with zeros,
* so the measurement resamples them onto 0.5 ns steps itself
wrdata chopped.txt v(vin) v(vout)
echo "dropout: chopped ramp written"
.endc
.end
