clkgen: dead time, phase skew, supply current and CHOP_DIS hold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/lonchop_clkgen.sp

* supply and inputs
* CHOP_DIS is asserted at 350 ns while CLK keeps running.
VIN vin 0 {vdd}
VCLK clksrc 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCLK clksrc clk 1k
VDIS dis 0 PWL(0 0 350n 0 352n {vdd})
XCLKGEN vin 0 clk dis p1 p1b p2 p2b lonchop_clkgen

* chopper switch gates and wire, estimated
CP1 p1 0 60f
CP1B p1b 0 60f
CP2 p2 0 60f
CP2B p2b 0 60f

.save v(p1) v(p2) v(p1b) v(p2b) i(vin)
.tran 10p 500n

.control
echo "clkgen: transient, 3.5 periods chopping then CHOP_DIS at 350 ns"
run

* take VIN/2 from P1 at rest
meas tran vtop max v(p1) from=0 to=40n
let vhalf = vtop/2

echo "clkgen: dead times in the third period"
meas tran dead12 trig v(p1) val=$&vhalf fall=3 targ v(p2) val=$&vhalf rise=3
meas tran dead21 trig v(p2) val=$&vhalf fall=3 targ v(p1) val=$&vhalf rise=3
let dead12_ns = dead12*1e9
let dead21_ns = dead21*1e9

echo "clkgen: true against complement crossings"
meas tran skew1r trig v(p1) val=$&vhalf rise=3 targ v(p1b) val=$&vhalf fall=3
meas tran skew1f trig v(p1) val=$&vhalf fall=3 targ v(p1b) val=$&vhalf rise=3
meas tran skew2r trig v(p2) val=$&vhalf rise=3 targ v(p2b) val=$&vhalf fall=3
meas tran skew2f trig v(p2) val=$&vhalf fall=3 targ v(p2b) val=$&vhalf rise=3
let skew_ns = max(max(abs(skew1r), abs(skew1f)), max(abs(skew2r), abs(skew2f)))*1e9

echo "clkgen: supply current over two whole periods, and at rest"
meas tran iavg avg i(vin) from=100n to=300n
meas tran istat find i(vin) at=45n
let iavg_ua = -iavg*1e6
let istat_na = -istat*1e9

echo "clkgen: CHOP_DIS hold"
meas tran hold_p1_v min v(p1) from=360n to=500n
meas tran hold_p2_v max v(p2) from=360n to=500n

echo "dead12_ns = $&dead12_ns"
echo "dead21_ns = $&dead21_ns"
echo "skew_ns = $&skew_ns"
echo "iavg_ua = $&iavg_ua"
echo "istat_na = $&istat_na"
echo "hold_p1_v = $&hold_p1_v"
echo "hold_p2_v = $&hold_p2_v"
echo "clkgen: done"
.endc
.end
