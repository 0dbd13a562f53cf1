Lonchop start-up from a 10 us VIN ramp at 1 mA
.include harness.inc
.param iload=1e-3 vstart=0 ramp=10u clk_delay=0

.save v(vout)
.tran 1n 120u 0 2n
.control
run
wrdata startup.txt v(vout)
echo "start-up waveform written"
.endc
.end
