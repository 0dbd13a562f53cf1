Lonchop start-up from a 10 us VIN ramp at 1 mA
.include harness.inc
.param iload=0 vstart=0 ramp=10u clk_delay=0

* 1 mA as a resistor, since an ideal sink would pull VOUT below ground while VIN is still low
RLOAD vout 0 1.2k

.save v(vout)
* VOUT stays within 0.1 mV of its final value from 25 us to 120 us at ss_cold, so the run ends at
* 40 us. A VOUT still outside the band at the end fails the measure.
* reltol 1e-3 and a 5 ns step limit take the run from about 84000 to 28000 time points; against reltol 1e-4
* and 2 ns they gave the same settling time and overshoot within 0.4 mV at tt, ss_cold and ff_hot (design
* note "Start-up overshoot from the divider's lag").
.option reltol=1e-3
.tran 1n 40u 0 5n
.control
run
wrdata startup.txt v(vout)
echo "start-up waveform written"
.endc
.end
