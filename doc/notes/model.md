# Model of output error and noise

The model predicts VOUT's DC error at 1 mA from simulations of the blocks, and the output noise from a `.noise` run of the whole regulator. Two command benches run it, `model` and `noise_model`, both through `python3 model/bench.py` with `model` or `noise` as the argument. At each corner they write their own decks from the templates in `model/decks/`, with the corner's header and the netlist that signoff gives them, and run them in their own run folder. Nothing is reused from an earlier run. A simulation that fails, a measure that fails, or a figure that is missing or not a number makes the bench exit with 1.

## Output error

The loop holds FB where the amplifier delivers the swing that the driver and the pass device need at 1 mA, so

    VOUT = k (VREF + V_os + (EO_1mA - V_R) / A)

with k the divider ratio, V_os the amplifier's input offset (FB - REF where EO meets V_R), A its gain dEO/dFB there, and EO_1mA - V_R the amplifier's output swing at 1 mA. The error VOUT - 2 VREF then splits into these terms, each printed in mV by the `model` bench:

| Figure | Term | Block deck |
|---|---|---|
| `divider_mv` | (k - 2) VREF | `driver.sp`, SENSE held at 1.2 V |
| `offset_mv` | k V_os | `amplifier.sp`, FB swept in each static phase |
| `replica_mv` | k (V_PG,1mA - V_REP) / (G A), the pass device against its replica | `driver.sp` |
| `driver_mv` | k ((EO_1mA - V_R) - (V_PG,1mA - V_REP) / G) / A, the driver's own tracking error | `driver.sp` |
| `finite_gain_mv` | the sum of the two above, k (EO_1mA - V_R) / A | |
| `dc_error_mv` | the sum of all terms, as the mean of the two static phases | |
| `residual_mv` | chopped mean VOUT minus the mean of the static phases | `residual.sp` |
| `error_mv` | \|dc_error_mv + residual_mv\| | |

G is the driver's gain dPG/dEO, close to 2. In `driver.sp` EO comes from a source, so no amplifier current flows into V_R, and EO is swept until the 1.2 V source on VOUT carries nothing, which leaves the pass device sourcing exactly the 1 mA load, the divider and the leakage bleeder. `amplifier.sp` is the `ea_gain` arrangement: the amplifier with the driver and the pass device as its load, REF through 10 kOhm and FB through 30 kOhm. Each term is taken in both static phases and averaged, as the transistor bench takes its error.

The chopping residual comes from a 10 us transient of the whole regulator that starts from the phase 0 operating point and averages the last 50 clock periods, the method of the `chop_residual` bench. It is a property of the loop (the settling of FB and REF after each swap), so it is taken on the regulator and not on a block.

### Mismatch

The same two block decks run again at five fixed seeds (101 to 105), with the header's mismatch switch set. The bench prints the spread of the five static errors (`spread_mv`) and the predicted worst error (`worst_error_mv`), which is the largest |static error| of the five plus |residual|. The project row `model_output_error` holds `worst_error_mv` to the specification's 10 mV limit. Note that a block deck draws its own mismatch, so a seed of the model is not the same sample as that seed in the transistor benches. Only the spread compares. The five seeds give a spread of 0.65 to 0.71 mV, against a sigma of 1.19 mV over 30 samples of the `dc_error` bench at tt. A sigma from five samples can lie anywhere from about 0.6 to 2.9 times the true one, so the two are not yet shown to differ.

### Agreement with the transistors

The same bench also runs `benches/dc_error.sp` unchanged on the whole regulator and prints `dc_error_delta_mv`, the difference of the signed static errors. The row `model_agreement` allows 1 mV.

Every figure in the table is in mV, from `signoff sim signoff/lonchop.toml model --corner tt` and `--corner ss_cold,ff_hot`, with the amplifier extracted and the other blocks from their schematics.

| Corner | Model | Transistors | Delta | Offset | Finite gain | Residual | Spread | Worst |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5028 | 0.5016 | 0.0012 | 0.070 | 0.433 | -0.069 | 0.713 | 1.352 |
| ss_cold | -0.0805 | -0.0811 | 0.0006 | 0.0218 | -0.1023 | -0.197 | 0.687 | 1.076 |
| ff_hot | 0.9264 | 0.9251 | 0.0013 | 0.237 | 0.689 | -0.018 | 0.646 | 1.607 |

With no mismatch the divider term is zero and the two static phases agree, in the blocks and in the regulator. The finite-gain term is almost all the replica's. The pass device's V_DS (VIN - 1.2 V) differs from that of its diode-connected replica (its V_SG), so at 1 mA the pass gate sits 30.4 mV above the replica's gate at tt, 51.1 mV above it at ff_hot and 5.4 mV below it at ss_cold, where VIN is lowest. The `model` bench takes 2 to 2.5 minutes a corner, most of it in the transient.

## Noise

`noise.sp` runs `.noise` of the whole regulator at 10 mA with the chopper static in phase 0, from 10 Hz to 100 kHz at 20 points a decade. ngspice has no periodic noise analysis and its devices are silent in transient, so `noise_uvrms` is an estimate. The input pair's flicker is removed from the spectrum, because chopping moves it to 10 MHz. Every other device keeps all its noise, including the flicker of the folding sources, which chopping would also remove, so the estimate errs high.

The pair's flicker is removed device by device. ngspice writes each device's noise terms into the `noise1` plot (the `.1overf` term of each BSIM4 device), and the bench subtracts in power the `.1overf` terms of the pair's fingers, which it finds in the extracted amplifier as the lvt nfets gated by GA or GB with TAIL on a terminal (28 fingers). This touches no model parameter, so no other device that shares the pair's model bin changes. The per-device terms add in power to ngspice's total within rounding, and the bench's own integral of the total agrees with ngspice's `onoise_total` to 0.1 %.

The bench fails if the divider's poly resistors or R_EA give no noise (it prints `divider_uvrms` and `rea_uvrms`, R_EA being the resistor string from EO to V_R in the amplifier's netlist), if the netlist holds a g5v0d10v5 device, whose thermal noise the kit gives negative when it is on, or if the run used KLU. None of the blocks uses a g5v0d10v5 device.

The figures below are in uVrms, from `signoff sim signoff/lonchop.toml noise_model` at each corner.

| Corner | `noise_uvrms` | With the pair's flicker | Divider | Reference source | R_EA |
|---|---|---|---|---|---|
| tt | 38.18 | 38.47 | 16.28 | 8.14 | 0.47 |
| ss_cold | 37.37 | 37.58 | 14.99 | 7.18 | 0.48 |
| ff_hot | 36.78 | 37.21 | 17.32 | 9.13 | 0.47 |

The largest contributors are the four 2 um fingers of the amplifier's NMOS mirror bottom devices (XMNA and XMNB, 14 to 15.6 uVrms each, mostly flicker), then the reference's 10 kOhm source and the divider's segments. The amplifier block gives 31 to 33 uVrms in all. The spectrum is plotted in `doc/noise.png`, which you can redraw from a run folder:

    signoff sim signoff/lonchop.toml noise_model --corner tt --out build/noise_tt
    python3 model/plot_noise.py build/noise_tt doc/noise.png

## Planted fault

`tests/faults/divider_lower_string_short.patch` leaves the divider's lower string one segment short, so k becomes 19/9 and VOUT sits about 67 mV high. The `[[fault]]` entry expects it to fail `model_output_error`. In the faulted copy that row read 67.4 to 68.2 mV at the three corners, from `signoff run signoff/lonchop.toml --only faults -j 2`. That run was stopped before its clean pass had finished, because the clean pass simulates every row of the specification. On the clean project the row reads 1.08 to 1.61 mV.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The model agreed within 1 uV at tt but was 0.31 mV off at ss_cold and 0.20 mV off at ff_hot | The block templates set `.param vdd=1.8` after the header, so the blocks ran at 1.8 V at every corner | The deck writer drops a template's own value of every parameter that the header sets |
| `.noise` stopped with "Too many iterations without convergence" while `op` and `.ac` converged | VREFS, the noise input, has no AC value, and the log showed no gmin stepping for the noise analysis's operating point | VPROBE with an AC value of 1 is the noise input |
| `.noise` gave "no data saved for Noise analysis" | A `.save` line limited the saved vectors | The noise deck has no `.save` |
| Every point of a DC sweep needed gmin stepping, so a 0.1 mV sweep of the amplifier took nearly 3 minutes | The circuits converge only by gmin stepping from one point to the next | FB is swept in 1 mV steps and EO in 4 mV steps, and meas interpolates. A 0.1 mV sweep at ss_cold gave the same offset to 1 uV and the same gain to 0.01 % |
| signoff read progress lines of the bench as figures | signoff takes every `name=value` in a command's output | Progress lines hold no `=` |
