# Start-up overshoot from the divider's lag

## What was seen

With the lag of the design note "Loop crossing over the whole range" fixed in the divider (C2, 18 units, always across the lower string), the `startup` bench (10 us VIN ramp, 1.2 kOhm) overshot by 83 to 120 mV at tt, ss_cold and ff_hot, with a peak of 1.315 V at tt, and at 40 us VOUT was still outside its band, so the bench's measure failed. VOUT then fell only as fast as the 1 mA load discharges 470 nF, 2.2 mV/us. These were `signoff sim` runs of `startup` on the working tree of that attempt, schematic with the error amplifier extracted, no mismatch.

## Cause

A lag on FB makes FB trail VOUT by about R_th C2 dVOUT/dt while VOUT ramps. On a 10 us ramp that is about 80 mV at VOUT, and the loop drives VOUT that much past 1.2 V before FB catches up. Nothing but the load pulls VOUT down again, so the overshoot decays over tens of microseconds.

## Fix, and what went wrong on the way

C2 is split. C2A (6 units) stays across the lower string with C1 across the upper, which keeps the ratio flat at 0.5 while VOUT ramps. C2B (12 units) is held at REF through XSR and a resistor while VIN comes up, and switched onto FB by XSL once RUN rises. RUN comes from an RC timer on VIN (xhigh_po into MIM) and two inverters. Steady state and every bench that starts from the operating point have C2B on FB, so the loop figures are those of the fixed lag.

| Step | Change | Result |
|---|---|---|
| 1 | Timer cap made of NMOS gates | RUN rose about 5 us after the ramp began: the gate capacitance depleted at low G, so G followed VIN. Changed to 7.3 pF of MIM. |
| 2 | MIM timer, 4.6 MOhm | `startup` printed at most 0.63 mV of overshoot, but `loop_ac` at the crossings then printed a unity gain of 2.228 MHz at ff_cold and 49.6 deg at ff_hot_res_high: XSL and XSR had been written with gate and source swapped (the kit's MOS subcircuits take drain, gate, source, body), so C2B never reached FB. The operating point at ff_cold showed C2B's node at 0.145 V against FB at 0.600 V. The start-up figures of this step are void. |
| 3 | Pins in the kit's order, timer 3.45 MOhm (25 us), 50 fF from VIN to RUNB | With C2B really switched in, the `loop_ac` corner-crossing run gave back the loop figures of the fixed lag. RUN rose at 21.0 us (tt), 26.2 us (ss_cold) and 17.1 us (ff_hot). Before that fix RUN followed VIN through XI2P while VIN was below a threshold. But C2B was 20 to 25 mV below FB when it was switched in: through 0.2 MOhm it charged with a time constant of about 4.7 us, starting only once VIN passed about 1 V. The switch-in pulled FB down and VOUT overshot by 25.0 mV (tt), 28.8 mV (ss_cold) and 22.1 mV (ff_hot), settling at 27.6, 34.9 and 22.1 us. |
| 4 | Pre-charge resistor 0.1 MOhm | C2B was within 1.7 mV (tt), 3.7 mV (ss_cold) and 2.1 mV (ff_hot) of FB when RUN rose, and the switch-in moved VOUT by at most 3.6 mV. `startup` settled at 14.85, 19.96 and 12.46 us with 1.34, 3.22 and 1.64 mV of overshoot. The reference gave at most 5.1 uA to the pre-charge (ff_hot, with VOUT at 10 mV), and more than 1 uA only until VOUT passed 0.8 to 0.9 V. |

The runs of steps 2 to 4 were ngspice runs of the `startup` deck as `signoff sim` writes it, with the divider and bias subcircuits of each step and RUN, C2B's node, FB and the reference's current saved as well, and `benches/measure.py startup` on their output.

## Status

Fixed by step 4. Each run of the `startup` deck took 13 to 15 minutes on this machine, over the 10 minutes a simulation may take in CI, so the deck now sets reltol 1e-3 and a 5 ns step limit. On the circuit of step 4 that run printed the same settling times and 1.42, 3.59 and 1.66 mV of overshoot, within 0.4 mV of the run at reltol 1e-4 and 2 ns, in about 5.3 minutes instead of 13. KLU alone saved 12 %. The sign-off figures are those of the datasheet's run.

The corner-crossing run of commit 3a4ba28 printed 32.8 mV of overshoot and 29.8 us of settling at ss_cold_res_low, against at most 10.1 mV and 19.7 us at the other crossings. The likely cause, not probed there: low resistors make the run timer faster while the slow, cold corner settles late, so C2B meets FB before VOUT has settled. Both are within their limits (60 mV and 100 us). A timer that waits for VOUT to enter its band, rather than for a fixed time, would remove it.
