# CI time after the controller became logic

## What was seen

With the controller as logic in `dc_error_unchopped`, `mux_select` and `atest_read` (design note "Controller as logic in the analog benches"), the clean-clone CI run of commit 81c48e8 took 29 min 29 s of wall time and 163.6 CPU minutes (9713 s of user and 103 s of system time), against 40.4 minutes and 245 CPU minutes for commit ea21f51. The CPU time met the 200 minutes with room, but the wall time was 31 s under the 30 minutes.

The start and end times of the runs in that run's folder show where the wall time went, counted from the end of the flow, about 1.5 minutes into CI:

| Minutes | Busy cores | Runs |
|---|---|---|
| 0 to 15 | 8 | the spec group, in row order |
| 13.1 to 20.8 | 3 to 4 | `startup_pins` at three corners (7.7 minutes each), `tctl_forms` and the last spec runs |
| 20.9 to 25.5 | 2 | the fault `divider_lower_string_short`, which runs `model` at three corners two at a time (2.5 minutes each) |
| 25.6 to 28.0 | 6 | `lonchop_ea`: `ea_gain` at three corners and two phases (2.4 minutes each) |

From minute 15 on, the machine was mostly idle, and the run's end was set by three chains of long runs, one after the other: `startup_pins`, the fault's model runs and `ea_gain`. The profile of the run is in `doc/ci_profile.md`.

## Attempts

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | `make signoff` ran `lonchop` and `lonchop_ea` side by side, each into its own log, printed in order afterwards | Clean-clone CI of commit c899af3: 30 min 47 s and 177.6 CPU minutes. `lonchop_ea`'s runs shared the cores with the busy first part of the spec group, `startup_pins` started 17.5 minutes in instead of 14.4, and every run took more CPU time on a full machine | no |
| 2 | Gear integration in `startup_pins` (ff_hot, alone with one other run on the machine) | 562 s against 472 s with the trapezoidal rule, and `command_max_v` 1.74872 against 1.76948 mV | no |
| 3 | `ea_gain` swept FB from 0.59 to 0.61 V instead of 0.57 to 0.63 V, with the same 0.1 mV step: 201 points instead of 601 | All six runs (three corners, two phases) printed the same balance, slope and gain as before to at least seven digits, for example 35.886597 dB at ss_cold, phase 0, in both. The balance lies within 0.15 mV of 0.6 V at every corner, and one outside the sweep leaves the measures empty, so the run fails (tried with VREF at 0.62 V) | yes |
| 4 | `startup_pins` ends 2 us after the 10 us ramp instead of 5 us | `command_max_v` at tt, ss_cold and ff_hot: 1.61092, 1.62360 and 1.76948 mV, as before to the six printed digits, and every net's peak falls at the same instant, during the ramp (by 5.46 us). Analysis time at ff_hot 360 s, against 449 s in the CI run (which shared the machine) and 467 s alone | yes |
| 5 | `model` runs its 10 us chopping transient in a second ngspice process beside its block simulations, which do not need it | Every figure that `model` prints at tt and ss_cold is the same as in the CI run of commit 81c48e8. Wall time at two corners side by side: 97 s, against 157 s for one corner before | yes |

Attempts 3 to 5 were run with `signoff sim signoff/lonchop_ea.toml ea_gain`, `signoff sim signoff/lonchop.toml startup_pins` and `signoff sim signoff/lonchop.toml model` at the corners named, on the schematic with the amplifier extracted, and compared with the clean-clone CI run of commit 81c48e8; attempt 2 with two copies of that run's ff_hot deck under ngspice alone. Attempts 3 to 5 change no check: every row keeps its corners, samples, loads and limits, and every figure they print is the same as before.

## Result

See `doc/ci_profile.md` for the clean-clone CI run of the commit with attempts 3 to 5.
