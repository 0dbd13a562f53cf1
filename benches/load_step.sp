Lonchop undershoot for a 0.1 to 10 mA load step with a 1 us edge
.include harness.inc
.param iload=0.1e-3

ISTEP vout 0 PULSE(0 9.9m 5u 1u 1u 20u 40u)

.save v(vout)
.tran 0.5n 12u 0 1n
.control
run
meas tran vout_before avg v(vout) from=3.95u to=4.95u
meas tran vout_min min v(vout) from=5u to=12u
let undershoot_mv = (vout_before - vout_min)*1000
print undershoot_mv
wrdata load_step.txt v(vout)
echo "load-step waveform written"
.endc
.end
