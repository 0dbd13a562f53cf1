Lonchop start-up from a slow VIN ramp at 1 mA, chopper static
.include harness.inc
* VIN and the 1 uA bias rise from 0 to vdd over 4 ms, and VIN then holds at vdd for 400 us.
* The ramp is slow enough for the bias and the load capacitor to follow it: at 500 us the 470 nF drew 1.5 mA,
* more than the load, through a pass device still weak at -40 C, and VOUT entered its band 50 mV of VIN later
* at ss_cold. An 8 ms ramp moved release_v by less than 1 mV at tt, ss_cold, ff_hot and ss_cold_res_low.
* clk_delay puts the static clock's first edge past the run, so its 100 ns period sets no time steps.
.param iload=0 vstart=0 ramp=4m chop=0 chop_phase=0 clk_delay=1

* 1 mA as a resistor, since an ideal sink would pull VOUT below ground while VIN is still low
RLOAD vout 0 1.2k

.save v(vout) v(vin)
* steps of at most a thousandth of the ramp, 1.6 to 2 mV of VIN
.tran {ramp/2500} {1.1*ramp} 0 {ramp/1000}
.control
run
* release_v, VIN where VOUT enters 1.2 V +- 12 mV for the last time, is found by benches/measure.py release
wrdata release.txt v(vin) v(vout)
echo "startup_slow: ramp written"
.endc
.end
