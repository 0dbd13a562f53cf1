# Test buffer on the tester's 50 pF

## What was seen

The test buffer reads FB, the pass gate and the bias test node onto ATEST, through its T-switch and the 0.4 kOhm series resistor, into the tester's 1 MOhm and 50 pF. Nothing ran its loop with that load until the `tbuf_ac` bench was written. At tt it printed 47.2 deg reading FB, 52.3 deg reading the pass gate at VIN - 0.3 V and 40.0 deg reading the bias test node, against the 50 deg that every feedback amplifier must show.

## Cause

The buffer's class A output stage runs on about 10 uA, so its output pole against 50 pF sits near 1 MHz. The 0.4 kOhm resistor and the switch put the isolating zero only near 4 MHz, above the 1.5 MHz crossing.

## Fix

The buffered path has its own res_high_po resistor of about 1.7 kOhm (w 0.35, l 1.75) between the buffer and its T-switch, outside the VOUT path, so the VOUT readout keeps its low resistance. Above a few hundred kHz the buffer now sees a resistor rather than the capacitor. `signoff sim` of `tbuf_ac` on the schematic printed, for FB, the pass gate and the bias node:

| Corner | FB | Pass gate | Bias node |
|---|---|---|---|
| tt | 82.1 deg | 81.4 deg | 77.0 deg |
| ss_cold | 93.4 deg | 91.4 deg | 85.3 deg |
| ff_hot | 75.8 deg | 79.2 deg | 72.2 deg |

A 3.2 kOhm resistor gave 81 to 97 deg. The smaller one was kept because its drop into the tester's 1 MOhm is a reading error. At tt, `atest_read` reading FB printed 2.24 mV between ATEST and FB after 20 us. The project row `test_buffer_stability` holds the margin at every corner and level.
