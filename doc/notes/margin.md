# Margin on the binding rows

## What was seen

The whole run of commit ae7b35a met every binding row by 4 to 8 %: the loop's unity gain was 0.959 MHz against 1 MHz (tt, 10 mA, 200 mOhm), the quiescent current 93.5 uA against 100 uA (tt), dropout 233.7 mV against 250 mV (ss_cold, -40 C, chopped) and the chopped 10 mA error 9.23 mV against the project's 10 mV (ss_cold). The reference filter will add about 2 uA and the drawn pass device will add gate wiring, so each row was given a target with room for both: unity gain at most 0.9 MHz, quiescent current at most 90 uA, dropout at most 225 mV and the chopped 10 mA error at most 8 mV.

## Why the rows pull against each other

The loop's unity gain and its DC gain both scale with the amplifier's gain, gm_in (R_EA + 155 kOhm), so lowering one lowers the other. The chopped error at 10 mA and the chopped dropout depend on the chopped gain, which sits about a quarter below the static gain (see `chopped-gain-at-load.md`). Only two kinds of change help every row at once:

- a higher chopped gain for the same small-signal gain, which raises the chopped-to-static ratio,
- a higher static gain at ss_cold, where the error rows are worst, for the same gain at tt and ff_hot, where the unity gain is worst.

A lag network at EO, which would lower the gain near 1 MHz and keep it at DC, needs either about 2.7 MOhm in series with 0.13 pF at EO or 0.66 MOhm with 0.55 pF at V_R. That is several hundred um of poly, so it was not tried.

## Attempts

Each attempt was simulated on the schematics with design decks of its own, kept in the run folder and not in the repository: a 10 us chopped transient of the whole core at ss_cold, 10 mA and 200 mOhm from the phase-0 operating point, averaged over its last 4 us, and the `loop_ac` deck run alone at one load. The error is |mean VOUT - 1.2 V| of the transient. The unity gain is the worst case at tt, 10 mA and 200 mOhm, and the phase margin the worst case at ss_cold, 10 mA and 20 mOhm.

| Attempt | Change | Chopped error, ss_cold (mV) | Unity gain, tt (MHz) | Phase margin, ss_cold (deg) |
|---|---|---|---|---|
| Before | commit 2761e2c | 8.89 | 0.952 | 70.0 |
| 1 | cascodes 96/1.5 | 7.82 | 1.031 | not run |
| 2 | cascodes 48/1.5 | 8.00 | 1.014 | 68.5 |
| 3 | 48/1.5, tail 17.5 uA, folding 14 uA | 9.11 | 0.892 | 69.8 |
| 4 | 0.1 pF from EO to VSS alone | 8.89 | 0.915 | 60.3 |
| 5 | 48/1.5, folding bias resistor 60 um | 7.54 | 1.038 | 68.3 |
| 6 | 5 with 0.1 pF at EO and a 17.5 uA tail | 8.01 | 0.894 | 60.0 |
| 7 | 96/1.5, 60 um, 0.1 pF, tail from one diode unit (18 uA) | 7.66 | 0.957 | 56.5 |
| 8 | 7 with a 17 uA tail | 7.88 | 0.910 | 57.6 |
| 9 | 8 with the clock generator's dead time halved | 7.95 | not run | not run |

The EO capacitor leaves the chopped error alone and halves the 10 MHz ripple on EO (51 to 22 mVpp), but each 3 % it takes off the unity gain costs about 10 deg of phase margin at 20 mOhm. Attempt 3 shows that cutting the gain to meet the unity gain gives the error back at once. The folding bias resistor (attempt 5) helps most at ss_cold, where the folding sources sat at the edge of their linear region and their conductance took about a tenth of the signal current: it raised the small-signal gain by 11 % at ss_cold and 7 % at tt. Halving the dead time (attempt 9, both 180 um resistors of the clock generator at 90 um) left the error where it was, so it was not kept.

## Fix

The kept design is attempt 8 with a 0.13 pF EO capacitor in place of 0.1 pF and a 2.7 uA tail reference:

| Block | Change | Reason |
|---|---|---|
| `lonchop_ea` | cascodes 24/1.5 to 96/1.5 (eight 12 um fingers a side) | less source difference for the signal current, lower V_SG |
| `lonchop_ea` | XRPB 40 to 60 um | folding sources out of their linear edge at ss_cold |
| `lonchop_ea` | tail mirror 5:2 to 6:1, one diode unit | 5 uA less reference current |
| `lonchop_bias` | EA_TAIL four units to 1.35 (2.7 uA), about 16.5 uA of tail | the unity gain |
| `lonchop_drv` | 0.13 pF MIM from EO to VSS | the unity gain at 200 mOhm, EO ripple |

The layout follows the schematic: the cascode row has eight fingers a side, the tail row's diode is the two middle fingers, and the folding bias resistor is two 30 um segments. `signoff run signoff/lonchop_ea.toml` ends SIGNOFF PASS (DRC, LVS, extraction, `ea_gain` at least 35.89 dB over the three corners and both phases, 7492 um^2). Both planted faults of the amplifier still apply.

## Results

The figures below come from `signoff sim signoff/lonchop.toml loop_ac ripple iq dropout headroom regulation chop_residual --samples 0 -j 3`, with the amplifier simulated from its extracted layout, and are the worst over tt, ss_cold and ff_hot. The before column is the whole run of commit ae7b35a.

| Row | Target | Before | After | Where |
|---|---|---|---|---|
| Unity gain (MHz) | 0.9 | 0.959 | 0.859 | tt, 10 mA, 200 mOhm |
| Quiescent current (uA) | 90 | 93.5 | 88.19 | tt |
| Dropout (mV) | 225 | 233.7 | 225.88 | ss_cold, -40 C, chopped |
| Chopped 10 mA error (mV) | 8 | 9.23 | 8.41 | ss_cold (tt 7.48, ff_hot 6.94) |
| Phase margin (deg) | 50 | 68.3 | 53.6 | ss_cold, 10 mA, 20 mOhm |

The unity gain and the quiescent current reach their targets. Dropout misses its target by 0.9 mV and the chopped 10 mA error by 0.41 mV, both at ss_cold. These are the best figures after the nine recorded attempts. The phase margin paid for the EO capacitor: it still meets its 50 deg limit, but with 3.6 deg to spare where it had 18 deg.

The other figures of the same run: the chopping ripple without mismatch is at most 0.12 mVpp, the static error at most 5.43 mV (headroom, ss_cold, 10 mA), the least output-branch saturation margin 19.5 mV (headroom, ff_hot, 10 mA), EO at least 0.715 V above VSS and 0.50 V below VIN, and `iq` at ss_cold and ff_hot prints 67.3 and 406 uA (row `iq_corners`, stretch). At ff_hot the pass device's leakage bleeder still sets the quiescent current, as before.

`signoff sim signoff/lonchop.toml dc_error --corner ss_cold` prints an untrimmed error of 3.87 mV at worst over its 30 samples (2.84 mV before) and a chopped spread of 1.63 mV sigma (1.23 mV before), because the smaller tail lowers gm_in against the mismatch of the cascodes and the mirror. `signoff sim signoff/lonchop.toml model --corner tt` prints a model agreement of 0.0012 mV (row `model_agreement`, at most 1 mV). The chopping residual at 1 mA is at most 0.18 mV (ss_cold, 0.20 mV before).

`signoff sim signoff/lonchop.toml ripple --corner tt --samples 10` prints a ripple of 0.49 mVpp at worst over the 10 samples (0.75 mVpp before), and `signoff sim signoff/lonchop.toml startup --corner ss_cold` a settling time of 21.3 us with 3.2 mV of overshoot (21.2 us before). The ripple samples at ss_cold and ff_hot, startup at tt and ff_hot, `atest_leak`, `load_step`, the model at ss_cold and ff_hot, and the gate-level benches were not rerun for this change.

A later attempt could trade part of the unity-gain margin for phase margin, with a smaller EO capacitor, or seek the chopped gain on the input side.
