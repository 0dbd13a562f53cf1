# Lonchop datasheet

Lonchop is a 1.2 V, 10 mA low-dropout regulator for a SKY130 power-management chip. A pfet_01v8_lvt pass device of 640 um (L = 0.35 um) is driven by a unity-gain buffer from a chopped folded-cascode error amplifier. The amplifier's gain is set by a res_high_po load R_EA from its output to V_R, the source-gate voltage of a replica of the pass device at its 1 mA density, and its tail current comes from a constant-gm core, so the gain is close to a ratio of like resistors (about 77 at tt). The loop is output-pole dominant on the external 470 nF capacitor.

Every figure on this page comes from the schematic (no layout exists yet), in the whole `signoff run` of commit 6ab65ed unless a row names another run. None comes from an extracted layout or from the model, which is not built yet.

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
| MUX_EN, SEL1, SEL0, CHOP_DIS | input | 0 / VIN | Test controls, pins of `lonchop_core` until the test controller exists |

## Test mux selects

| MUX_EN | SEL1 | SEL0 | ATEST reads |
|---|---|---|---|
| 0 | x | x | nothing, every T-switch open and shunted |
| 1 | 0 | 0 | VOUT, directly through the series resistor |
| 1 | 0 | 1 | FB, through the test buffer |
| 1 | 1 | 0 | PG, through the test buffer |
| 1 | 1 | 1 | BT (the constant-gm core's gate voltage), through the test buffer |

CHOP_DIS high holds the chopper in phase 0 (P1 high). With CLK held low the chopper rests in phase 0, and with CLK held high in phase 1.

## Performance

| Figure | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Mean VOUT error (mV) | 1 mA, chopping | 4.9 | 1.9 | 25.5 (missed) | 10 |
| Untrimmed error, worst of 30 (mV) | 1 mA, mean of the static phases | 2.9 (a) | 1.9 | | 10 |
| Error spread, sigma of 30 (mV) | chopped / chopper held | 0.80 / (a) | 0.81 / 1.97 | | |
| Dropout (mV) | 10 mA, -40 / 27 / 105 C | 152 / 142 / 157 | 156 / 155 / 169 | 151 / 139 / 154 | 250 |
| Phase margin, least (deg) | 0.1 to 10 mA, 20 and 200 mOhm, both phases | 78.4 | 77.0 | 80.2 | 50 |
| Unity-gain frequency, most (MHz) | 0.1 to 10 mA, 20 and 200 mOhm | 0.53 | 0.48 | 0.51 | 1 |
| Chopping ripple, worst of 10 (mVpp) | 10 mA, 200 mOhm | 0.75 | 1.47 | 0.69 | 3 |
| VOUT shift from ATEST (mV) | mux off, ATEST at 0 or VIN, 0.1 mA | | | 2.1e-6 | 1 |
| Quiescent (ground) current (uA) | no load, chopping | 73.6 | | | 100 |
| Start-up settling (us) | 10 us VIN ramp, 1.2 kOhm | 20.2 | 29.9 | not settled | 100 |
| Load-step undershoot (mV) | 0.1 to 10 mA, 1 us edge | 38.2 | 53.8 | 73.6 | 50 (stretch) |
| ATEST reading error (mV) | VOUT, 20 us after selecting, 1 MOhm and 50 pF | 0.86 | 1.19 | 0.72 | 2 (stretch) |

(a) from `signoff sim signoff/lonchop.toml dc_error --corner tt`, 30 samples: worst 2.9 mV, sigma 0.80 mV.

![Loop gain at tt](loop_gain.png)

![Start-up](startup.png)

The two plots are drawn by `doc/plots.py` from the waveforms of the same run.

## Operation at light load and at ff_hot

The pass device leaks about 180 uA at ff_hot with its gate at VIN. A bleeder inside `lonchop_pass` senses that leakage with a 1/80 copy and sinks a matching current from VOUT, so the loop can hold 0.1 mA there. Even so, at ff_hot and 0.1 mA the amplifier output sits only 69 mV below VIN, its output branch leaves saturation, and VOUT rises to about 1.246 V in a static phase (`loop_ac` at ff_hot, 0.1 mA, 200 mOhm), and to 1.270 V with the divider as the only load. At ff_hot and 1 mA with chopping, VOUT is 25.5 mV high. Both stand open in `signoff/pending`.

At no load the loop crosses unity near 2 kHz. At tt, VOUT sat 21 mV above 1.2 V and was still rising at 0.3 mV/us at the end of the `iq` run, because the chopping ripple on the pass gate near the top of its range lifts the mean pass current. You should expect VOUT to rise at no load, and you should keep at least 0.1 mA of load on it.

The DC load regulation at tt, in a static phase, is 1.206 V at 0.1 mA, 1.201 V at 1 mA and 1.191 V at 10 mA (`loop_ac` operating points). This is the intended consequence of the resistive amplifier load, whose gain of about 77 leaves the amplifier output's distance from V_R divided by 77 at the input.

## Not yet done

The test controller, the Python model of error and noise (and with it the noise figure), the amplifier's layout and extracted simulation, and the reference-input filter are not built. The untrimmed error row is judged on the schematic until the layout exists. The full list, with the best figure of every row not yet met, is `signoff/pending`.
