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

Each figure is the worst over the corners that the row runs at (tt, ss_cold and ff_hot unless the condition names one), with the corner where it falls. The figures come from the whole `signoff run` of commit ae7b35a, with the error amplifier simulated from its extracted layout (capacitance only) and every other block from its schematic. The regulator core has not changed since. A clean-clone run of commit c2cd3f1, stopped before it finished, printed the same regulation, untrimmed error, dropout, loop and ripple figures to the last digit.

| Figure | Condition | Worst | Where | Limit |
|---|---|---|---|---|
| Mean VOUT error (mV) | 1 mA, chopping | 0.91 | ff_hot (tt 0.43) | 10 |
| Chopped minus static mean VOUT (mV) | 1 mA, 10 kOhm reference source | 0.20 | ss_cold | 1 (project row) |
| Untrimmed error, worst of 30 (mV) | ss_cold, 1 mA, mean of the static phases | 2.84 | sample 29 | 10 |
| Error spread, sigma of 30 (mV) | ss_cold, chopped / chopper held through the test mode (held: signoff sim of dc_error_unchopped) | 1.23 / 2.71 | | ratio above 1 |
| Static VOUT error (mV) | no load to 10 mA, mean of the phases | 5.57 | ss_cold, 10 mA | 10 (project row) |
| Chopped VOUT error (mV) | 10 mA, 200 mOhm, no mismatch | 9.23 | ss_cold | 10 (project row) |
| Dropout (mV) | 10 mA, -40 / 27 / 105 C, larger of static and chopped | 233.7 | ss_cold, -40 C, chopped | 250 |
| Phase margin (deg) | 0.1 to 10 mA, 20 and 200 mOhm, both phases | 68.3 | ss_cold, 10 mA, 20 mOhm | 50 |
| Unity-gain frequency (MHz) | the same | 0.959 | tt, 10 mA, 200 mOhm | 1 |
| Chopping ripple, worst of 10 (mVpp) | 10 mA, 200 mOhm | 0.75 | tt | 3 |
| VOUT shift from ATEST (mV) | mux off, ATEST at 0 or VIN, 0.1 mA, ff_hot | 5.9e-4 | ff_hot | 1 |
| Quiescent current (uA) | tt, no load, chopping, VIN current with the bias | 93.5 | tt | 100 |
| Start-up settling (us) | 10 us VIN ramp, 1.2 kOhm | 21.2 | ss_cold | 100 |
| Driver swing, low / VIN - high (V) | pass gate as load | 0.014 / 0.012 | ff_hot / ss_cold | 0.25 |
| Driver phase margin (deg) | 0.1 and 10 mA | 72.9 | ff_hot, 10 mA | 50 |
| Test buffer phase margin (deg) | FB, pass gate, bias node, 1 MOhm and 50 pF | 72.2 | ff_hot, bias node | 50 (project row) |
| Amplifier gain, extracted (dB) | alone, both static phases | 35.65 | ss_cold | 34 |
| Load-step undershoot (mV) | 0.1 to 10 mA, 1 us edge | 12.4 | ss_cold | 50 (stretch) |
| ATEST reading of VOUT (mV) | 20 us after selecting, 1 MOhm and 50 pF | 1.18 | ss_cold | 2 (stretch) |
| ATEST reading through the test buffer (mV) | FB, pass gate, bias node, tt | 20.3 | pass gate | 2 (stretch, missed) |

The dropout rows are the chopped figure at every corner and temperature. The static sweep gave 99 to 137 mV and the chopped ramp 156 to 234 mV.

### Test mode, model and controller

These tables hold the rows added with the test controller and the model, with the worst figure of each row at each corner. They come from `signoff sim` runs of the named benches at tt, ss_cold and ff_hot, and a blank cell is a corner that the row does not run at. The two ATEST reading rows run at tt in `signoff run`, and their ss_cold and ff_hot cells come from runs at those corners.

<!-- tables begin -->
Generated by `doc/tables.py` from the signoff sim runs of model and noise_model (tt on the merged tree, ss_cold and ff_hot before the merge, with the same circuit), of the controller's three benches at tt and of load_step at tt, and of dc_error_unchopped (nominal, and 30 mismatch samples at ss_cold), mux_select, atest_read and startup_pins at tt, ss_cold and ff_hot with the resistor pull-downs. Each cell is the worst figure of the row at that corner.

### Whole regulator, transistors

The error amplifier is simulated from its extracted layout and every other block from its schematic.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| offset_spread_unchopped | Spread of the signed output error with the chopper disabled through the test mode, one phase |  | 2.706 |  | mV | no limit, stretch |
| undershoot | Undershoot for a 0.1 to 10 mA load step with a 1 us edge | 11.26 |  |  | mV | at most 50, stretch |
| atest_readout | \|V(ATEST) - VOUT\| 20 us after selecting VOUT, into 1 MOhm and 50 pF | 0.8577 | 1.194 | 0.6855 | mV | at most 2, stretch |
| atest_read_buffered | \|V(ATEST) - node\| 20 us after selecting FB, the pass gate or the bias test node | 6.022 | 184.1 | 6.746 | mV | at most 2, stretch |
| startup_command_low | Highest level on MUX_EN, SEL1, SEL0 and CHOP_DIS through the 10 us VIN ramp and 5 us after it, with RST_N, TSCK and TSDI open; 0.16 V is 10% of the lowest VIN | 0.001611 | 0.001616 | 0.001769 | V | at most 0.16 |
| unchopped_clock_held | Swing of P1 and P2 while the clock runs after a frame that sets CHOP_DIS | 4.775e-08 | 3.571e-08 | 3.146e-08 | V | at most 0.16 |
| mux_selection | Frames selecting BT, FB, PG and VOUT in turn whose command nets miss the frame bits, or where ATEST is neither within 50 mV of the node nor 50 mV nearer it than at the load | 0 | 0 | 0 |  | at most 0 |
| mux_off_after_wrong_key | MUX_EN and TB_EN after a frame with a wrong key | 5.58e-07 | 4.873e-09 | 0.0001582 | V | at most 0.16 |

### Model

The Python model, from block simulations at each corner. The noise figure is an estimate.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| noise | Integrated output noise 10 Hz to 100 kHz at 10 mA (model, estimated from .noise with the chopper static and the input pair flicker removed) | 38.18 | 37.37 | 36.78 | uVrms | at most 60 |
| model_agreement | \|model - transistors\| on DC output error at 1 mA | 0.001225 | 0.0005659 | 0.00129 | mV | at most 1 |
| model_output_error | Model's untrimmed \|VOUT - 2 VREF\| at 1 mA: the largest static error over its mismatch seeds plus the chopping residual (model) | 1.353 | 1.076 | 1.607 | mV | at most 10 |

### Test controller

RTL and routed gate netlist in Icarus, and OpenSTA on the routed block, at one corner.

| Row | Condition | tt | ss_cold | ff_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| controller_bench | Failed checks of the self-checking controller bench (key entry, wrong key, shift clock glitch) | 0 |  |  |  | at most 0 |
| controller_reset | Controller outputs that are unknown after reset, in Icarus | 0 |  |  |  | at most 0 |
| controller_route | Violations after detailed routing | 0 |  |  |  | at most 0 |
| controller_setup_slow | Setup slack at ss_100C_1v60 with a 5% derate | 37.93 |  |  | ns | at least 0 |
| controller_hold_slow | Hold slack at ss_100C_1v60 with a 5% derate | 0.7302 |  |  | ns | at least 0 |
| controller_setup_fast | Setup slack at ff_n40C_1v95 with a 5% derate | 38.41 |  |  | ns | at least 0 |
| controller_hold_fast | Hold slack at ff_n40C_1v95 with a 5% derate | 0.197 |  |  | ns | at least 0 |

<!-- tables end -->

## Curves

![Loop gain at tt](loop_gain.png)

![Start-up](startup.png)

![Load step](load_step.png)

![Dropout](dropout.png)

![Output noise](noise.png)

![Error amplifier layout](lonchop_ea_layout.png)

`doc/plots.py` draws the curves from the waveforms of a run's spec folder. The loop gain, start-up and dropout curves come from the whole run of commit ae7b35a, and the load step from a `signoff sim` run of `load_step` at tt. `model/plot_noise.py` draws the noise spectrum from a `signoff sim` run of `noise_model` at tt. The noise spectrum is a `.noise` estimate with the chopper static, because ngspice has no periodic noise analysis. The layout is drawn by `layout/snapshot.py` from the amplifier's GDS.

## Conditions of use

- The pass device leaks about 180 uA at ff_hot with its gate at VIN. A bleeder inside `lonchop_pass` senses that leakage and sinks about 298 uA from VOUT at ff_hot, 2.4 uA at tt and under 1 nA at ss_cold (a scratch operating-point bench, `signoff sim` at each corner). Because of it, the quiescent current at ff_hot is 414 uA, against 93.5 uA at tt.
- At no load the loop crosses unity near 10 kHz, so VOUT takes about 100 us to settle after chopping starts. It settles 6.8 mV high at tt with no load, and no minimum load is needed.
- The static load regulation comes from the amplifier's finite gain: VOUT is 5 to 6 mV high at no load and 5 to 6 mV low at 10 mA, and chopping adds up to 3.7 mV at 10 mA.
- A reading of FB, the pass gate or the bias node on ATEST goes through the test buffer and its 1.7 kOhm resistor. It reads low by the drop of the tester's current across about 2.1 kOhm of series resistance and switch, 5 to 6 mV at the pass gate and up to 3 mV at FB and the bias node at every corner (`signoff sim` of tbuf_settle and atest_read). Use it as an estimate.
- The test buffer sinks only its bias current, so a buffered reading falls at about 0.2 V/us into the tester's 50 pF and rises much faster. When you step from a higher node to a lower one, allow about 5 us per volt before you read. VOUT is read through its own switch and settles within about 1 us either way.
- RST_N, TSCK and TSDI each sink up to about 13 uA while driven to VIN, through their pull-downs. Each command bit set in test mode draws up to about 4 uA more from VIN. In mission mode the pins and the command nets are low and draw nothing.

## Not yet done

The leakage-compensated switched-RC filter on the reference input is not built, and `signoff/pending` lists it.
