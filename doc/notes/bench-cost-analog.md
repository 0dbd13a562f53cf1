# Cost of the regulator benches

## Where the time goes

Every chopped transient of the regulator is held to about two time points a nanosecond by the truncation-error control (with `reltol=1e-4`) under its 1 or 2 ns step limit, because each 100 ns clock period carries two 2 ns edges and the dead time. The chopped dropout ramp of 51.4 us, for example, took 110123 time points at ss_cold. At 3 to 4 ms a time point, a run costs about 7 s of CPU for every microsecond of chopped simulation, so the cost of each bench follows the length of its transient almost exactly. The exceptions are the DC sweep of `dropout`, where every point needs gmin stepping (0.6 to 0.7 s a point), and the low-VIN start of `startup`, which is cheap.

Most of each transient used to be spent waiting for the loop to settle from the static operating point. At 1 and 10 mA the chopped mean settles within 3 us, and at no load it takes hundreds of microseconds. The changes below shorten the waits, start the no-load run from a settled VOUT, and stop the dropout ramp once it has passed its figure. No circuit, limit, corner, sample, load or figure definition was changed.

## Changes

| Bench | Before | After |
|---|---|---|
| `iq` | 100 us transient from the static operating point, averaged over 89.95 to 99.95 us | Four 2.95 us trials find the chopped VOUT at which the load capacitor takes no current (secant method on `.ic v(vout)`), then a 7.95 us run from there, averaged over 2.95 to 7.95 us |
| `dropout` | DC sweep 1.6 to 1.1 V in 2 mV steps, then a chopped ramp from 1.7 to 1.25 V over 51.4 us, read against its own VOUT at 1.6 V | DC sweep in 10 mV steps to 1.4 V and 2 mV steps to 1.2 V, a 2.95 us chopped hold at VIN = 1.6 V whose last 10 periods give the reference, then the same 8.75 mV/us ramp from 1.52 V, stopped once VOUT is 25 mV below its static value at 1.6 V |
| `startup` | 120 us | 40 us |
| `ripple` | 10 us, window 7.95 to 9.95 us | 4.95 us, window 2.95 to 4.95 us |
| `chop_residual` | 20 us for each reference source, window 14.95 to 19.95 us | 9.95 us, window 4.95 to 9.95 us |
| `regulation` | 20 us, window 14.95 to 19.95 us | 9.95 us, window 4.95 to 9.95 us |

The stopped dropout ramp cannot be linearized in ngspice, which pads it to its full length with zeros, so the deck writes the time points as simulated and `benches/measure.py` resamples them onto 0.5 ns steps (`resample`), as `linearize` did. The reference now comes from the hold (`hold_mean`), and `ramp_dropout` takes it as an argument in place of the ramp's VOUT at 1.6 V. The points below 1.2 V of the old static sweep were lost operating points (VOUT near -0.9 V at 1.16 V at ss_cold, -40 C) where even gmin stepping failed.

The `iq` trials measure the capacitor current over 1.95 to 2.95 us, and the final window still prints `cap_current_abs_ua` for row `iq_settled`. A guess that is far off therefore shows up in that row, not in a wrong figure. The run ends with a far smaller capacitor current than before (0.005 uA at tt against 1.44 uA), so the figure is listed in `as_printed` with the benches' mV errors.

## Before and after

Each pair below was run with `signoff sim signoff/lonchop.toml BENCH --corner CORNER` on the extracted amplifier (with `--at temp=-40` for `dropout`), with the decks of commit 2761e2c for "before". The `ripple` before-run used a copy of its deck that also measured three earlier windows of the same transient. The times are wall seconds of the one ngspice run (from its `run.log.cmd` to its `run.log`), or CPU seconds where marked, taken while other simulations shared the 8 cores, so the wall times carry about 30% of spread.

| Bench, corner | Figure | Before | After | Time before | Time after |
|---|---|---|---|---|---|
| `iq`, tt | `iq_ua` | 93.521 uA | 92.067 uA | 917 | 180 |
| | `cap_current_ua` | 1.4407 | -0.0052 | | |
| | `iq_ua` less `cap_current_ua` | 92.080 | 92.072 | | |
| | `vout_error_mv`, `branch_margin_mv` | 6.798, 54.43 | 6.92, 54.43 | | |
| `iq`, ss_cold | `iq_ua` | 71.524 uA | 68.667 uA | 787 | 149 |
| | `cap_current_ua` | 2.8776 | 0.1059 | | |
| | `iq_ua` less `cap_current_ua` | 68.646 | 68.561 | | |
| | `vout_error_mv`, `branch_margin_mv` | 6.982, 38.961 | 7.343, 38.961 | | |
| `dropout`, ss_cold, -40 C | `dropout_mv` (chopped) | 233.66 mV | 233.60 mV | 499 | 212 |
| | `dropout_static_mv`, `vin_drop` | 121.56, 1.304 | 121.56, 1.304 | | |
| `startup`, ss_cold | `settle_us`, `overshoot_mv` | 21.19 us, 0 | 21.19 us, 0 | 776 | 269 |
| `ripple`, ss_cold | `ripple_mvpp`, worst of 10 (sample 4) | 0.65709 | 0.65873 | 89 (nominal run, CPU) | 48 (CPU) |
| | `ripple_mvpp`, nominal | 0.31148 | 0.30821 | | |
| | `vout_error_mv`, nominal | 9.224 | 9.224 | | |
| | `branch_margin_mv`, worst of 10 | 30.759 | 30.759 | | |
| `chop_residual`, ss_cold | `shift_mv` | -0.19591 | -0.19591 | 363 | 162 |
| | `shift_39k_mv` | -0.19874 | -0.19774 | | |
| | `eo_ripple_mvpp` | 27.426 | 27.407 | | |
| | `ref_current_na` | -0.0062 | -0.0136 | | |
| `regulation`, ss_cold | `vout_error_mv` | 0.27661 | 0.27657 | 174 | 75 (CPU) |
| | `eo_headroom_v`, `pg_mean` | 0.71867, 0.96334 | 0.71869, 0.96331 | | |

The `iq` figure moves because the old window still carried the current that charged the load capacitor, 1.44 uA at tt and 2.88 uA at ss_cold, within the 5 uA that row `iq_settled` allows. The VIN current less the capacitor's share agrees to 0.01 uA at tt and 0.09 uA at ss_cold, so the quiescent current itself is measured as before, without the charging error. VOUT settles 0.1 to 0.4 mV above where the old window left it. At ff_hot the new bench printed 413.62 uA (row `iq_corners`, stretch) with 0.073 uA into the capacitor, in 163 s.

The ripple's worst sample moved by 0.0016 mVpp, which is the spread of a 2 us peak-to-peak reading from one window to the next in the settled state (sample 1 read 0.5968, 0.6008 and 0.5959 mVpp over the windows from 3.95, 5.95 and 7.95 us of the old run). The chopping residual's `ref_current_na` is a few pA either way (-6.2 and -13.6 pA), at the level of the window-to-window spread. The dropout reference from the hold is 0.021 mV below the ramp's VOUT at 1.6 V, which moves the figure by 0.06 mV.

`startup` at tt and ff_hot printed 15.13 us and 12.42 us, with VOUT flat within 0.04 mV from 25 to 40 us, in 252 and 255 s of CPU.

## Rejected

A dropout ramp at twice the rate (17.5 mV/us, from 1.66 V) printed 228.13 mV at ss_cold and -40 C, 5.5 mV below the 8.75 mV/us ramp, so the rate of the ramp is part of the figure and stays. Raising `itl2` to 500 did not spare the DC sweep its gmin stepping at any point. A ripple window of 1.95 to 3.95 us read 0.03 to 0.1 mVpp more than the 2.95 to 4.95 us window on every sample at ss_cold (worst 0.6865 mVpp, sample 1), so the loop has not settled there, and the window stays at 2.95 us. The new `ripple` runs took 42 to 50 s of CPU each at ss_cold.

## Cost

The new `dropout` also ran at tt and ff_hot, at 27 and 105 C, and printed 179.27, 175.30, 156.17 and 157.58 mV (chopped, the larger figure everywhere) in 206 to 212 s of CPU each. These corners were not run with the old deck.

Over every run of CI, with the per-run times above, the six benches take about 8 CPU minutes for `iq` (51 before), 13 for `startup` (36), 32 for the nine runs of `dropout` (60), about 26 for the 33 runs of `ripple` (44), about 8 for `chop_residual` (21) and 4 for `regulation`, 91 in all against 212 for the first five before. No run of these benches takes more than 5 minutes at its slowest corner. The smaller benches (`loop_ac`, `headroom`, `load_step`, `atest_leak`, `dc_error` with its fault reruns, the two model commands, `buffer_*`, `tbuf_ac`, `clkgen` and `ea_gain`) were not changed or timed.
