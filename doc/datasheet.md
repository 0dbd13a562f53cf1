# Lonchop datasheet

Lonchop is a 1.2 V, 10 mA low-dropout regulator for a SKY130 power-management chip. A pfet_01v8_lvt pass device of 640 um (L = 0.35 um) is driven by `lonchop_drv`, a two-stage amplifier with a gain of two about VIN/2, from a chopped folded-cascode error amplifier. The amplifier's gain is set by a res_high_po load R_EA from its output to VR, which the driver derives from a replica of the pass device at its 1 mA density through a copy of its own network, and its tail current comes from a constant-gm core. The loop is output-pole dominant on the external 470 nF capacitor.

The tables below say which run each figure comes from, and whether it comes from the transistors (the error amplifier from its extracted layout, capacitance only, and every other block from its schematic), from the model, or from the controller's logic simulation and timing.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | Input supply, also the logic and clock supply |
| VSS | supply | 0 V | Ground and substrate |
| VOUT | output | 1.2 V, 0.1 to 10 mA | Regulated output, 470 nF with 20 to 200 mOhm ESR off chip |
| SENSE | input | 1.2 V | Top of the feedback divider, tied to VOUT at the load |
| VREF | input | 0.6 V | Reference, from a 10 kOhm source |
| CLK | input | 0 / VIN, 10 MHz | Chopping clock |
| IBIAS | input | 1 uA | Bias current sunk by the block |
| ATEST | analog I/O | 0 to VIN | Test bus pad |
| TSCK, TSDI | input | 0 / VIN, up to 10 MHz | Test frame shift clock and data, weak pull-down |
| RST_N | input | 0 / VIN | Test controller reset, low active, weak pull-down |

## Modes

The IP is in mission mode whenever RST_N is low, and you must leave RST_N open or drive it low in the application. Its pull-down holds the test controller in reset from power-up, and in reset the test mux is off and the chopper runs. Only a tester drives RST_N high.

Each of RST_N, TSCK and TSDI has a poly resistor of about 150 kOhm to VSS, which holds an open pin low from the start of the VIN ramp. It sinks up to about 13 uA from a pin driven to VIN (at 1.95 V) and nothing from a low pin. The four command nets inside the IP each have about 500 kOhm to VSS, so they stay low while VIN is below the controller's working supply.

## Test frame

With RST_N high, the controller takes 16 bits from TSDI on the rising edges of TSCK, MSB first. Change TSDI on the falling edge. The command register loads on the 16th rising edge, and only when the reserved bits and the key match. Any other frame returns the IP to mission mode. RST_N low clears the command register, the shift register and the bit counter.

| Bits | Field | Value |
|---|---|---|
| 15 | MUX_EN | command |
| 14:13 | SEL[1:0] | command |
| 12 | CHOP_DIS | command |
| 11:8 | reserved | 0000 |
| 7:0 | key | 0xA5, bit 0 last |

For example, the frame 0xB0A5 holds the chopper and puts FB on ATEST through the test buffer. A missing TSCK edge leaves a frame open until the next edge, so pulse RST_N low before each frame, which also brings the bit counter back in step.

| MUX_EN | SEL1 | SEL0 | ATEST reads |
|---|---|---|---|
| 0 | x | x | nothing, every T-switch open and shunted |
| 1 | 0 | 0 | VOUT, directly through the series resistor |
| 1 | 0 | 1 | FB, through the test buffer |
| 1 | 1 | 0 | PG, through the test buffer |
| 1 | 1 | 1 | BT (the constant-gm core's gate voltage), through the test buffer |

CHOP_DIS holds the chopper in phase 0 (P1 high), whatever CLK does.

## Performance

### Whole regulator, mission mode

Each figure is the worst over the corners that the row runs at (tt, ss_cold and ff_hot unless the condition names one), with the corner where it falls. The figures come from the clean-clone CI run of commit 929f6be, with the error amplifier simulated from its extracted layout (capacitance only) and every other block from its schematic; the loop rows marked "eight corners" add the configuration `lonchop_loop` of the same run, which runs `loop_ac` at the five corner crossings. The margin is the distance from the worst figure to the limit, as a share of the limit.

| Figure | Condition | Worst | Where | Limit | Margin |
|---|---|---|---|---|---|
| Mean VOUT error (mV) | 1 mA, chopping | 0.38 | ff_hot (tt 0.13) | 10 | 96 % |
| Chopped minus static mean VOUT (mV) | 1 mA, 10 kOhm reference source | 0.19 | tt | 1 (project row) | 81 % |
| Untrimmed error, worst of 30 (mV) | ss_cold, 1 mA, mean of the static phases | 3.47 | sample 22 | 10 | 65 % |
| Error spread, sigma of 30 (mV) | ss_cold, chopped / chopper held through the test mode | 1.65 / 2.85 | | ratio above 1 | ratio 1.73 |
| Static VOUT error (mV) | no load to 10 mA, mean of the phases | 3.96 | ss_cold, 10 mA | 10 (project row) | 60 % |
| Chopped VOUT error (mV) | 10 mA, 200 mOhm, no mismatch | 6.23 | ss_cold | 10 (project row) | 38 % |
| Dropout (mV) | 10 mA, -40 / 27 / 105 C, larger of static and chopped | 217.1 | ss_cold, -40 C | 250 | 13 % |
| Phase margin (deg) | 0.1 to 10 mA, 20 and 200 mOhm, both phases | 63.8 | ff_hot, 10 mA, 20 mOhm | 50 | 28 % |
| Phase margin, eight corners (deg) | the same | 62.1 | ff_hot_res_high, 10 mA, 20 mOhm | 50 | 24 % |
| Unity-gain frequency (MHz) | the same | 0.632 | tt, 10 mA, 200 mOhm | 1 | 37 % |
| Unity-gain frequency, eight corners (MHz) | the same | 0.864 | ff_cold, 10 mA, 200 mOhm | 1 | 14 % |
| EO pole over the crossing, eight corners | the same | 5.14 | ff_hot_res_high, 10 mA, 200 mOhm | 3 | 71 % |
| Driver pole over the crossing, eight corners | the same | 5.07 | ff_hot_res_high, 10 mA, 200 mOhm | 3 | 69 % |
| Chopping ripple, worst of 10 (mVpp) | 10 mA, 200 mOhm | 1.18 | ss_cold | 3 | 61 % |
| VOUT shift from ATEST (mV) | mux off, ATEST at 0 or VIN, 0.1 mA, ff_hot | 5.9e-4 | ff_hot | 1 | |
| Quiescent current (uA) | tt, no load, chopping, VIN current with the bias | 86.3 | tt | 100 | 14 % |
| Start-up settling (us) | 10 us VIN ramp, 1.2 kOhm | 20.0 | ss_cold | 100 | 80 % |
| Start-up overshoot (mV) | the same | 2.0 | ss_cold | 60 | 97 % |
| Slow-ramp release, VIN (V) | VIN and bias ramped over 4 ms, 1 mA, chopper static; ss_cold also over 10 samples | 1.211 (samples up to 1.221) | ss_cold | 1.6 (project row) | 24 % |
| Driver swing, low / VIN - high (V) | pass gate as load | 0.011 / 0.009 | ff_hot / ss_cold | 0.25 | 95 % |
| Driver phase margin (deg) | 0.1 and 10 mA | 74.2 | ff_hot, 10 mA | 50 | 48 % |
| Test buffer phase margin (deg) | FB, pass gate, bias node, 1 MOhm and 50 pF | 71.4 | ff_hot, bias node | 50 (project row) | 43 % |
| Amplifier gain, extracted (dB) | alone, both static phases | 38.45 | ss_cold | 34 | |
| Load-step undershoot (mV) | 0.1 to 10 mA, 1 us edge | 11.9 | ss_cold | 50 (stretch) | |
| ATEST reading of VOUT (mV) | 20 us after selecting, 1 MOhm and 50 pF | 1.19 | ss_cold | 2 (stretch) | |
| ATEST reading through the test buffer (mV) | FB, pass gate, bias node, tt | 5.11 | pass gate | 2 (stretch, missed) | |

The dropout rows are the chopped figure at every corner and temperature.

The design aims at 10 % margin on unity gain, quiescent current and dropout, and at a chopped 10 mA error within 8 mV, so that the reference filter (about 2 uA) and the drawn pass device (gate wiring on the driver's load) still fit. Every one reaches it. The loop's crossing is set by a lag in the divider's ratio rather than by a capacitor at EO, so that both poles sit more than five times above it at every corner and crossing (design note "Loop crossing over the whole range"). The project's aim of a crossing under 0.9 MHz holds with 4 % to spare at ff_cold, and the slow-ramp release is under the project's 1.5 V at every corner and crossing (the corner-crossings page gives those, from the corner-crossing run of commit 3a4ba28). The least saturation margin of the ripple bench's mismatch samples is 77.6 mV (ff_hot), and of the crossings 60.9 mV (XMCB at ff_hot_low, no load).

### Every row at each corner

These tables hold every row of the sign-off with the worst figure at each corner, from the same run. A blank cell is a corner that the row does not run at. Row `atest_read_buffered` runs at tt in the sign-off, and `signoff sim` runs of `tbuf_settle` and `atest_read` at ss_cold and ff_hot read the pass gate 5.2 and 6.3 mV low (design note "Test buffer slewing on ATEST").

<!-- tables begin -->
Generated by `doc/tables.py` from the clean-clone CI run of commit 929f6be. Each cell is the worst figure of the row at that corner.

### Whole regulator, transistors

The error amplifier is simulated from its extracted layout and every other block from its schematic. The benches of the unchopped spread, the mux selection and the ATEST reading run the test controller as logic through d_cosim, and the power-up bench of the test pins runs it in transistors.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| regulation_typical | \|mean VOUT - 1.2 V\| at 1 mA, chopping at 10 MHz, no mismatch | 0.1281 |  |  | mV | at most 10 |
| regulation | \|mean VOUT - 1.2 V\| at 1 mA, chopping at 10 MHz, no mismatch | 0.1281 | 0.2437 | 0.3784 | mV | at most 10 |
| startup | VIN ramp 0 to vdd in 10 us, 1 mA: time until VOUT stays within 12 mV of 1.2 V | 14.85 | 19.96 | 12.46 | us | at most 100 |
| startup_overshoot | Start-up overshoot of VOUT above 1.2 V | 0.53 | 2.035 | 0.6097 | mV | at most 60, stretch |
| output_error | Untrimmed \|VOUT - 2 VREF\| at 1 mA, mean of the two static chopper phases |  | 3.472 |  | mV | at most 10 |
| dropout | VIN - VOUT at 10 mA where VOUT has fallen 12 mV below its value at VIN = 1.6 V | 182.7 | 217.1 | 161.1 | mV | at most 250 |
| phase_margin | Loop phase margin, 470 nF with ESR, static chopper phase | 63.95 | 64.63 | 63.8 | deg | at least 50 |
| unity_gain | Loop unity-gain frequency, a tenth of the 10 MHz chopping clock and below the ESR zero | 0.6321 | 0.6132 | 0.6061 | MHz | at most 1 |
| amplifier_pole | Error amplifier's pole, the -3 dB point of EO / (FB - REF) in the closed loop, over the loop's unity-gain frequency | 5.954 | 5.382 | 6.888 |  | at least 3 |
| driver_pole | Pass-gate driver's pole, the -3 dB point of PG / EO in the closed loop, over the loop's unity-gain frequency | 6.668 | 5.321 | 8.429 |  | at least 3 |
| ripple | Chopping ripple at VOUT, peak to peak, 10 mA, 200 mOhm ESR, worst mismatch sample | 0.9986 | 1.181 | 0.7743 | mV | at most 3 |
| atest_leakage | VOUT shift with the mux off and ATEST at either rail, 0.1 mA |  |  | 0.0005858 | mV | at most 1 |
| quiescent_current | VIN current plus the 1 uA bias at no load, chopping on, averaged over whole clock periods of a transient | 86.34 |  |  | uA | at most 100 |
| offset_spread_chopped | Spread of the signed output error, mean of the two static chopper phases |  | 1.646 |  | mV | no limit, stretch |
| offset_spread_unchopped | Spread of the signed output error with the chopper disabled through the test mode, one phase |  | 2.846 |  | mV | no limit, stretch |
| undershoot | Undershoot for a 0.1 to 10 mA load step with a 1 us edge | 11.58 | 11.87 | 10.44 | mV | at most 50, stretch |
| atest_readout | \|V(ATEST) - VOUT\| 20 us after selecting VOUT, into 1 MOhm and 50 pF | 0.8578 | 1.194 | 0.6854 | mV | at most 2, stretch |
| load_band | \|VOUT - 1.2 V\|, mean of the two static chopper phases, at no load, 0.1, 1 and 10 mA | 3.845 | 3.955 | 3.809 | mV | at most 10 |
| load_saturation | Least V_DS - V_DSsat over the amplifier's output branch (both folding sources, output cascode, NMOS cascode and mirror), both static phases | 196.8 | 142.2 | 96.37 | mV | at least 0 |
| eo_floor | Least EO over both static phases | 0.8658 | 0.6351 | 1.059 | V | at least 0.3 |
| eo_ceiling | Least VIN - EO over both static phases | 0.6006 | 0.6637 | 0.6158 | V | at least 0.3 |
| loop_band | \|VOUT - 1.2 V\| at the operating point of each loop gain | 3.845 | 3.955 | 3.809 | mV | at most 10 |
| loop_saturation | Output-branch saturation margin at the operating point of each loop gain | 197.2 | 142.2 | 96.37 | mV | at least 0 |
| ripple_band | \|mean VOUT - 1.2 V\| over the ripple window, no mismatch (the mismatch samples are held by output_error at 1 mA) | 5.632 | 6.226 | 5.432 | mV | at most 10 |
| ripple_saturation | Output-branch saturation margin at the ripple bench's starting point | 179.7 | 136.5 | 77.64 | mV | at least 0 |
| atest_leak_band | Largest \|VOUT - 1.2 V\| over the leakage bench's four points |  |  | 1.934 | mV | at most 10 |
| atest_leak_saturation | Least output-branch saturation margin over the leakage bench's four points |  |  | 103.4 | mV | at least 0 |
| iq_band | \|VOUT - 1.2 V\| at the end of the quiescent-current window | 4.821 |  |  | mV | at most 10 |
| iq_saturation | Output-branch saturation margin at no load | 196.8 |  |  | mV | at least 0 |
| iq_settled | Mean current into the load capacitor over the quiescent-current window, 5 % of the quiescent-current limit (5 uA is 10.6 mV/ms of VOUT drift) | 0.3473 |  |  | uA | at most 5 |
| iq_corners | Quiescent current at every corner, for information | 86.34 | 66.76 | 413.8 | uA | at most 100, stretch |
| chopping_residual | \|chopped mean VOUT - mean of the two static phases\| at 1 mA, reference through 10 kOhm | 0.1891 | 0.1862 | 0.1808 | mV | at most 1 |
| atest_read_buffered | \|V(ATEST) - node\| 20 us after selecting FB, the pass gate or the bias test node | 5.11 |  |  | mV | at most 2, stretch |
| startup_command_low | Highest level on MUX_EN, SEL1, SEL0 and CHOP_DIS through the 10 us VIN ramp and 5 us after it, with RST_N, TSCK and TSDI open; 0.16 V is 10% of the lowest VIN | 0.001287 | 0.001215 | 0.001254 | V | at most 0.16 |
| startup_release | VIN and the 1 uA bias ramped from 0 to vdd in 4 ms, 1 mA as 1.2 kOhm, chopper static: VIN at which VOUT enters 1.2 V +- 12 mV for the last time | 1.204 | 1.211 | 1.205 | V | at most 1.6 |
| startup_release_samples | As startup_release, over mismatch samples |  | 1.221 |  | V | at most 1.6 |
| unchopped_clock_held | Swing of P1 and P2 while the clock runs after a frame that sets CHOP_DIS | 9.149e-08 | 8.491e-08 | 9.868e-08 | V | at most 0.16 |
| mux_selection | Frames selecting BT and FB in turn (part 0), and PG and VOUT in turn (part 1), whose command nets miss the frame bits, or where ATEST is neither within 50 mV of the node nor 50 mV nearer it than at the load | 0 | 0 | 0 |  | at most 0 |
| unchopped_logic_known | 1 if the controller's logic saw an x or z on a pin or a command net's driver during the unchopped run | 0 | 0 | 0 |  | at most 0 |
| unchopped_logic_known_samples | As unchopped_logic_known, over the mismatch samples of the unchopped spread |  | 0 |  |  | at most 0 |
| mux_logic_known | 1 if the controller's logic saw an x or z during the mux selection frames | 0 | 0 | 0 |  | at most 0 |
| atest_logic_known | 1 if the controller's logic saw an x or z while VOUT was selected onto ATEST | 0 | 0 | 0 |  | at most 0 |
| atest_buffered_logic_known | 1 if the controller's logic saw an x or z while FB, the pass gate or the bias test node was selected | 0 |  |  |  | at most 0 |
| mux_off_after_wrong_key | MUX_EN and TB_EN after a frame with a wrong key, which follows the FB selection in part 0 and the VOUT selection in part 1 | 5.581e-07 | 4.887e-09 | 0.0001582 | V | at most 0.16 |

### Loop at the corners and crossings

The loop rows of `lonchop` at its three corners and of `lonchop_loop` at the five crossings, each the worst over 0.1, 1 and 10 mA, 20 and 200 mOhm and both static chopper phases, with the error amplifier extracted.

| Row | Condition | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_low | ff_hot_res_high | ss_cold_res_low | Unit | Limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| phase_margin | Loop phase margin, 470 nF with ESR, static chopper phase | 63.95 | 64.63 | 63.8 | 66.42 | 63.14 | 64.59 | 62.08 | 65.66 | deg | at least 50 |
| unity_gain | Loop unity-gain frequency, a tenth of the 10 MHz chopping clock and below the ESR zero | 0.6321 | 0.6132 | 0.6061 | 0.4117 | 0.864 | 0.4691 | 0.5846 | 0.6282 | MHz | at most 1 |
| amplifier_pole | Error amplifier's pole, the -3 dB point of EO / (FB - REF) in the closed loop, over the loop's unity-gain frequency | 5.954 | 5.382 | 6.888 | 7.325 | 5.458 | 8.59 | 5.14 | 7.349 |  | at least 3 |
| driver_pole | Pass-gate driver's pole, the -3 dB point of PG / EO in the closed loop, over the loop's unity-gain frequency | 6.668 | 5.321 | 8.429 | 7.288 | 6.867 | 10.47 | 5.068 | 8.784 |  | at least 3 |

### Blocks alone

Buffers and clock generator from their schematics, the error amplifier's gain from its extracted layout.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| buffer_swing_low | Buffer output with its input at VSS, loaded by the pass device | 0.007481 | 0.005271 | 0.01139 | V | at most 0.25 |
| buffer_swing_high | VIN minus the buffer output with its input at VIN, loaded by the pass device | 0.007689 | 0.009352 | 0.0076 | V | at most 0.25 |
| buffer_stability | Phase margin of the unity-gain buffer driving the pass gate | 84.29 | 95.76 | 74.16 | deg | at least 50 |
| test_buffer_stability | Phase margin of the test buffer through the mux into 1 MOhm and 50 pF, reading FB, the pass gate and the bias test node | 75.86 | 83.19 | 71.42 | deg | at least 50 |
| reff_block_operating_point | Reference filter alone, CLK static: \|V(C_S) - V(VREF)\| at the operating point, which must find the block in track | 5.448e-06 | 5.768e-06 | 0.006402 | uV | at most 10 |
| reff_stopped_clock_return | Reference filter alone in filter mode, CLK stopped for 30 us: time from the stop to the bypass closing | 0.3561 | 0.8349 | 0.192 | us | at most 5 |
| reff_stopped_clock_hold | Reference filter alone, CLK stopped for 30 us: largest \|V(C_S) - V(VREF)\| over the stop | 0.0139 | 0.0098 | 0.0178 | mV | at most 0.25 |
| reff_sample_charge | Reference filter alone in filter mode, C_S started at VREF, a bandgap's 100 pF behind 10 kOhm at VREF: net charge into C_S of one sample | 0.22 | 0.17 | 0.24 | fC | no limit, stretch |
| ea_gain | DC gain of the chopped amplifier alone in a static phase (parameter chop_phase), with EO at V_R, its inputs fed through the reference's and the divider's source impedances and EO loaded by the pass-gate buffer's input. The specification asks for about 40 dB; dropout at 10 mA needs at least 50 V/V. | 38.93 | 38.45 | 39.2 | dB | at least 34 |

### Model

The Python model, from block simulations at each corner. The noise figure is an estimate.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| noise | Integrated output noise 10 Hz to 100 kHz at 10 mA (model, estimated from .noise with the chopper static and the input pair flicker removed) | 44.18 | 41.53 | 43.82 | uVrms | at most 60 |
| model_agreement | \|model - transistors\| on DC output error at 1 mA | 0.0006057 | 0.0005458 | 0.0006292 | mV | at most 1 |
| model_output_error | Model's untrimmed \|VOUT - 2 VREF\| at 1 mA: the largest static error over its mismatch seeds plus the chopping residual (model) | 2.845 | 3.027 | 2.505 | mV | at most 10 |

### Test controller

RTL and routed gate netlist in Icarus, OpenSTA on the routed block, and the routed netlist in ngspice, in transistors from the kit's cell SPICE against its logic form through d_cosim, at one corner.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| controller_bench | Failed checks of the self-checking controller bench (key entry, wrong key, shift clock glitch) | 0 |  |  |  | at most 0 |
| controller_reset | Controller outputs that are unknown after reset, in Icarus | 0 |  |  |  | at most 0 |
| controller_route | Violations after detailed routing | 0 |  |  |  | at most 0 |
| controller_setup_slow | Setup slack at ss_100C_1v60 with a 5% derate | 37.93 |  |  | ns | at least 0 |
| controller_hold_slow | Hold slack at ss_100C_1v60 with a 5% derate | 0.7302 |  |  | ns | at least 0 |
| controller_setup_fast | Setup slack at ff_n40C_1v95 with a 5% derate | 38.41 |  |  | ns | at least 0 |
| controller_hold_fast | Hold slack at ff_n40C_1v95 with a 5% derate | 0.197 |  |  | ns | at least 0 |
| controller_forms_alike | Largest difference between the command nets of the controller in transistors and as logic, 45 ns after each TSCK edge of one frame and at its end | 1.13e-17 |  |  | V | at most 0.16 |
| controller_forms_loaded | Largest distance of the transistor form's command nets from the frame's bits after the frame | 0.0142 |  |  | V | at most 0.16 |
| controller_forms_logic_known | 1 if the controller's logic saw an x or z on a pin or a command net's driver during the run | 0 |  |  |  | at most 0 |

<!-- tables end -->

## Curves

![Loop gain at tt](loop_gain.png)

![Start-up](startup.png)

![Load step](load_step.png)

![Dropout](dropout.png)

![Output noise](noise.png)

![Error amplifier layout](lonchop_ea_layout.png)

`doc/plots.py` draws the curves from the waveforms of a run's spec folder. The loop gain, start-up, dropout and load-step curves come from the clean-clone CI run of commit 929f6be (`python3 doc/plots.py build/signoff/lonchop/spec`). The chopped dropout ramps start at 1.52 V and stop once VOUT is 25 mV below its static value at 1.6 V, so their dashed curves are short. `model/plot_noise.py` draws the noise spectrum from a `signoff sim` run of `noise_model` at tt, before the margin changes, and was not redrawn. The noise spectrum is a `.noise` estimate with the chopper static, because ngspice has no periodic noise analysis. The layout is drawn by `layout/snapshot.py` from the amplifier's GDS.

## Conditions of use

- The pass device leaks about 180 uA at ff_hot with its gate at VIN. A bleeder inside `lonchop_pass` senses that leakage and sinks about 298 uA from VOUT at ff_hot, 2.4 uA at tt and under 1 nA at ss_cold (a scratch operating-point bench, `signoff sim` at each corner). Because of it, the quiescent current at ff_hot is 414 uA, against 86.3 uA at tt (row `iq_corners`, stretch, in the clean-clone CI run of commit 929f6be).
- The divider's lag capacitor is held at VREF while VIN comes up and switched onto FB 17 to 26 us after the start of a 10 us VIN ramp (an RC timer on VIN, 25 us; the `startup` bench's probe runs in the design note "Start-up overshoot from the divider's lag"). Before then the loop crosses about twice as high as the tables give. If VIN falls and comes back within about 75 us, the timer has not reset, the lag stays in, and a fast ramp may then overshoot by up to about 120 mV, as the fixed lag did. A slow ramp does not overshoot.
- The pre-charge draws up to about 5 uA from VREF early in the ramp, and more than 1 uA until VOUT passes about 0.8 V (the same probe runs); a reference that sags under that load delays the start-up.
- At no load the loop crosses unity near 10 kHz, so VOUT takes about 100 us to settle after chopping starts. It settles 6.9 mV high at tt with no load, and no minimum load is needed.
- The static load regulation comes from the amplifier's finite gain: VOUT is 5 to 6 mV high at no load and 5 to 6 mV low at 10 mA, and chopping adds up to 3 mV at 10 mA.
- A reading of FB, the pass gate or the bias node on ATEST goes through the test buffer and its 1.7 kOhm resistor. It reads low by the drop of the tester's current across about 2.1 kOhm of series resistance and switch, 5 to 6 mV at the pass gate and up to 3 mV at FB and the bias node at every corner (`signoff sim` of tbuf_settle and atest_read). Use it as an estimate.
- The test buffer sinks only its bias current, so a buffered reading falls at about 0.2 V/us into the tester's 50 pF and rises much faster. When you step from a higher node to a lower one, allow about 5 us per volt before you read. VOUT is read through its own switch and settles within about 1 us either way.
- RST_N, TSCK and TSDI each sink up to about 13 uA while driven to VIN, through their pull-downs. Each command bit set in test mode draws up to about 4 uA more from VIN. In mission mode the pins and the command nets are low and draw nothing.

## Not yet done

The leakage-compensated switched-RC filter on the reference input is not built, and `signoff/pending` lists it.
