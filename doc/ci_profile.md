# CI profile

The clean-clone CI run of commit 4d52581 (`bash .ci/run` in a fresh clone, with an empty HOME and `CI=true`, under `/usr/bin/time -v`, alone on the 8-core machine) ended with SIGNOFF OPEN for `lonchop`, whose only failing items are the two rows that stand in `signoff/pending` (`amplifier_pole` and `driver_pole`, which `loop_ac` does not print yet), and SIGNOFF PASS for `lonchop_ea`, and exited with 0. It took 22 min 26 s of wall time and 139.3 CPU minutes (8260 s of user and 97 s of system time). Its longest simulation took 5.1 minutes (`startup_pins` at ff_hot).

CI's budget is 30 minutes of wall time and 200 CPU minutes on 8 cores, with no simulation over 10 minutes. That run was within all three.

## Commit 929f6be, alone on the machine

The clean-clone CI run of commit 929f6be (the run timer and the pull-downs in res_high_po, and the reference filter with its own bench, `reff_block`, but not yet in the core), run as above with nothing else on the machine, ended with SIGNOFF PASS for `lonchop`, `lonchop_ea` and `lonchop_loop` and exited with 0. It took 27 min 37 s of wall time and 178.7 CPU minutes (10577 s of user and 143 s of system time), and its longest simulation 6.8 minutes (`startup_pins` at ff_hot), within all three limits of the budget.

```
configuration  group    item                          runs  cpu min  longest min
lonchop        spec     dropout                         18     42.5          5.3
lonchop        spec     ripple                          33     30.8          1.2
lonchop        spec     startup_pins                     3     19.4          6.8
lonchop        spec     iq                               3     10.5          3.8
lonchop        spec     chop_residual                    3      9.5          3.2
lonchop        spec     load_step                        3      7.8          2.7
lonchop        faults   divider_lower_string_short       8      7.4          2.9
lonchop        spec     model                            3      6.0          2.0
lonchop        spec     startup                          6      6.0          2.1
lonchop        spec     regulation                       3      5.0          1.8
lonchop_loop   spec     loop_ac                        120      4.5          0.1
lonchop        spec     dc_error_unchopped              33      4.2          0.4
lonchop        spec     reff_block                       3      4.1          1.5
lonchop_ea     spec     ea_gain                          6      4.0          0.7
lonchop        spec     tctl_forms                       2      2.8          2.8
lonchop        spec     loop_ac                         72      2.6          0.1
lonchop        spec     atest_read                       6      2.2          0.4
(the other 18 items under 2 minutes each)
total: 490 runs, 176.7 cpu min; longest run 6.8 min
```

That leaves 21 CPU minutes and 2.4 minutes of wall time for the work still to come. The reference filter's counter in transistors in every regulator bench would take about 100 CPU minutes more (design note "Cost of the filter's counter in the regulator benches"), so the filter can only go into the core with its counter as logic in those benches.

## Commit 18c8172, back on the faster machine

The clean-clone CI run of commit 18c8172, run as above on the 8-core machine of commit 4d52581, ended with SIGNOFF PASS for `lonchop`, `lonchop_ea` and `lonchop_loop` and exited with 0. It took 34 min 48 s of wall time and 191.5 CPU minutes (11357 s of user and 135 s of system time), and its longest simulation 8.7 minutes (`startup_pins` at ff_hot). The CPU time and the longest simulation are within the budget and the wall time is not. For most of its spec group four to six single-threaded ngspice runs of the reference filter's design shared the machine, so the 8 CI jobs had fewer than 8 cores: the spec group took 1664 s, against 1117 s in an earlier run of the same commit that a restart of the machine cut short after its spec group. The per-run times below are wall times of each run, so the shared machine inflates them too (33 `ripple` runs took 37.1 minutes here, and 25.9 CPU minutes in a `signoff sim` of the same runs with 8 jobs alone on this machine).

```
configuration  group    item                          runs  cpu min  longest min
lonchop        spec     dropout                         18     56.2          7.2
lonchop        spec     ripple                          33     37.1          1.5
lonchop        spec     startup_pins                     3     24.5          8.7
lonchop        spec     chop_residual                    3     15.3          5.2
lonchop        spec     iq                               3     15.0          5.1
lonchop        spec     load_step                        3     10.7          3.7
lonchop        faults   divider_lower_string_short       8      9.8          3.8
lonchop        spec     model                            3      8.2          2.7
lonchop        spec     startup                          6      6.0          2.1
lonchop        spec     regulation                       3      5.2          1.8
lonchop_loop   spec     loop_ac                        120      5.0          0.1
lonchop        spec     dc_error_unchopped              33      4.8          0.2
lonchop        spec     atest_read                       6      4.1          0.8
lonchop_ea     spec     ea_gain                          6      4.1          0.8
lonchop        spec     loop_ac                         72      3.9          0.2
lonchop        spec     tctl_forms                       2      3.2          3.1
lonchop        spec     mux_select                       6      2.7          0.5
lonchop        spec     startup_slow                    26      2.4          0.3
(the other 17 items under 2 minutes each)
total: 487 runs, 223.8 cpu min; longest run 8.7 min
```

## On the slower machine

The clean-clone CI run of commit 3a4ba28 (the loop and start-up rework: lag in the divider, bias core released by its current, slow-ramp bench, configuration `lonchop_loop`), run as above, ended with SIGNOFF PASS for `lonchop`, `lonchop_ea` and `lonchop_loop` and exited with 0. It took 59 min 18 s of wall time and 373.7 CPU minutes (22279 s of user and 143 s of system time), and its longest simulation 13.7 minutes (`startup_pins` at ff_hot). For its last 25 minutes a `signoff sim` run of the corner crossings with four jobs shared the machine. The clean-clone CI run of commit 5804324 (documents only on top of 3a4ba28), alone on the machine, also ended with SIGNOFF PASS for the three configurations and exit 0, and took 61 min 0 s of wall time, 429.2 CPU minutes (25588 s of user and 164 s of system time) and 13.7 minutes for its longest simulation (`dropout` at ff_hot, 105 C). Both runs were over all three limits of the budget, which `signoff/pending` listed as `ci_budget` until the run of commit 929f6be above.

The machine is slower than the one of the runs below. `signoff sim` of `ripple` at tt, ss_cold and ff_hot with its 10 samples each, with 8 jobs and nothing else running:

| Tree | CPU minutes | Wall time |
|---|---|---|
| Commit 63c9a17 (the circuits of commit 4d52581) | 55.2 | 7.6 min |
| Commit 3a4ba28 | 61.6 | 8.9 min |

The same 33 runs took 23.6 CPU minutes in the CI run of commit 4d52581, so this machine takes 2.34 times the CPU time, and the rework adds about 12 % to a chopped transient (its cause was not traced). The `startup` deck was made cheaper with the rework: reltol 1e-3 and a 5 ns step limit take a run from 13 to about 5 minutes with the same figures (design note "Start-up overshoot from the divider's lag"). Scaled by 2.34, the run of commit 4d52581 would take about 52 minutes and 326 CPU minutes here, so the budget on this machine needs about 40 % of the CPU time cut with every check kept, beyond the `startup` change. No such cut was tried yet: the largest benches, `dropout` and `ripple`, are where it would start.

| Run | Wall time | CPU minutes | Longest simulation |
|---|---|---|---|
| Commit 2761e2c | 53.5 min | about 417 for the spec group alone | 18.7 min (`iq`) |
| Commit 68eb16f, the five-frame `mux_select` (two other simulations shared the machine) | 44.8 min | 265 | 12.2 min (`mux_select`) |
| Commit ea21f51 | 40.4 min | 245 | 8.4 min (`startup_pins`) |
| Commit 81c48e8, the controller as logic in three benches | 29.5 min | 163.6 | 7.8 min (`startup_pins`) |
| Commit c899af3, the two configurations side by side | 30.8 min | 177.6 | 8.4 min (`startup_pins`) |
| Commit 4d52581, shorter `ea_gain` sweep and `startup_pins` window, `model`'s transient beside its block runs | 22.4 min | 139.3 | 5.1 min (`startup_pins`) |
| Commit 7583876, documents only on top of 4d52581 | 23.1 min | 148.1 | 4.8 min (`startup`) |
| Commit 3a4ba28, the loop and start-up rework, on the slower machine (the corner crossings shared it for 25 minutes) | 59.3 min | 373.7 | 13.7 min (`startup_pins`) |
| Commit 5804324, documents only on top of 3a4ba28, on the slower machine | 61.0 min | 429.2 | 13.7 min (`dropout`) |
| Commit 18c8172, the slow-ramp release found in `measure.py`, back on the faster machine (other simulations shared it) | 34.8 min | 191.5 | 8.7 min (`startup_pins`) |
| Commit 929f6be, res_high_po in the run timer and the pull-downs, the reference filter's own bench | 27.6 min | 178.7 | 6.8 min (`startup_pins`) |
| Commit dde35b5, the reference filter's noise bench (SIGNOFF OPEN for `lonchop`: its one failing row, `reff_ref_noise`, stands in `signoff/pending`) | 25.2 min | 164.6 | 5.5 min (`dropout`) |

The controller as logic took the three benches that shift frames from 98.4 to 6.5 CPU minutes (design note "Controller as logic in the analog benches"). The last three changes shortened the chain of long runs at the end of the run, and changed no figure (design note "CI time after the controller became logic"). Running the two configurations side by side was slower and was backed out. The runs of commits 4d52581 and 7583876 printed the same figures in every row, and their times differ by 3 % in wall time and 6 % in CPU time, which is how much two runs of the same work vary on this machine.

## Per bench

You can print this table from a run's folder with `make ci_profile`, which reads every `*.log.cmd` under `build/signoff` and the log beside it. Every run is one single-threaded process, so its wall time is taken as its CPU time, except `model`, which runs a second ngspice process beside the first for about half its time. A bench with a `post` script counts each script as a run of its own. This is the table of the run of commit 4d52581:

```
configuration  group    item                          runs  cpu min  longest min
lonchop        spec     dropout                         18     33.5          4.2
lonchop        spec     ripple                          33     23.6          0.8
lonchop        spec     startup_pins                     3     13.5          5.1
lonchop        spec     startup                          6     12.5          4.2
lonchop        spec     iq                               3      7.9          2.9
lonchop        spec     chop_residual                    3      7.2          2.4
lonchop        faults   divider_lower_string_short       8      6.4          2.5
lonchop        spec     load_step                        3      5.7          2.0
lonchop        spec     model                            3      5.0          1.7
lonchop        spec     regulation                       3      4.1          1.5
lonchop_ea     spec     ea_gain                          6      4.1          0.7
lonchop        spec     dc_error_unchopped              33      3.3          0.1
lonchop        spec     loop_ac                         72      2.0          0.1
lonchop        spec     atest_read                       6      1.9          0.5
lonchop        spec     tctl_forms                       2      1.6          1.6
lonchop        spec     mux_select                       6      1.3          0.3
lonchop        faults   demodulator_phases_swapped      35      1.3          0.5
lonchop        spec     dc_error                        30      1.3          0.1
lonchop        spec     headroom                        12      0.5          0.1
lonchop        spec     tbuf_ac                         18      0.2          0.0
lonchop        spec     noise_model                      3      0.1          0.1
lonchop        spec     atest_leak                       2      0.1          0.1
lonchop_ea     drc      -                                2      0.1          0.1
lonchop_ea     faults   pair_drains_exchanged            4      0.1          0.0
lonchop        spec     buffer_ac                       12      0.1          0.0
lonchop        faults   key_bit_ignored                  3      0.0          0.0
lonchop        spec     controller_flow                  1      0.0          0.0
lonchop        cells    lonchop_ea                       2      0.0          0.0
lonchop_ea     cells    lonchop_ea                       2      0.0          0.0
lonchop        spec     buffer_dc                        3      0.0          0.0
lonchop        spec     controller_sim                   1      0.0          0.0
lonchop        spec     controller_reset                 1      0.0          0.0
total: 339 runs, 137.6 cpu min; longest run 5.1 min (build/signoff/lonchop/spec/startup_pins/ff_hot/run.log)
```

The model's second process is not in the table (about 1.6 minutes a corner, so about 5 minutes in the spec group and 5 more in the fault), and the flow, the layout and the unit tests take about 1.5 minutes before the first simulation.

## Where the wall time goes

`signoff run` starts the spec group's runs in the order of the rows, the locked rows first, and runs the faults and then the next configuration after it. Counted from the end of the flow, in the run of commit 4d52581:

| Minutes | Busy cores | Runs |
|---|---|---|
| 0 to 14 | 8 | the spec group |
| 12.6 to 17.7 | 2 to 5 | `startup_pins` at three corners (4 to 5 minutes each), `tctl_forms` and the last spec runs |
| 17.7 to 20.2 | 2 to 4 | the faults; `divider_lower_string_short` runs `model` at three corners, two at a time |
| 20.2 to 21.1 | 6 | `lonchop_ea` |

About 31 core-minutes are idle, all after minute 14. The run's end is set by the chain `startup_pins`, then the fault's model runs, then `ea_gain`, which no setting of `signoff run` overlaps.

## Room for the work still to come

Against the budget, the two runs leave 52 to 61 CPU minutes and 7 to 7.5 minutes of wall time. Three pieces of work still to come add runs, and each may take at most this much, measured as above on this machine:

| Work | CPU minutes | Wall time | How it should fit |
|---|---|---|---|
| The loop's configuration `lonchop_loop` (`loop_ac` at the five crossings) and the slow-ramp start-up bench | 10 | 2 min | The configuration runs after the other two, so its wall time adds whole: `loop_ac` takes about 0.03 CPU minutes a run, about 3.5 for the crossings' 120 runs. The slow ramp keeps the chopper static and each run under 1 minute |
| The reference filter | 25 | 3 min | About 17 of it from the filter's counter and switches inside every regulator bench (a rise of about 16 % in the 105 CPU minutes of transients), about 8 for its own rows (hold current, operating point, start-up, stopped clock) |
| The drawn pass device, divider, clock generator and driver | 13 | 2 min | Merged-finger extracted netlists in every regulator bench (about 10 % of the spec group), and the blocks' own layout checks |

That is 48 CPU minutes and 7 minutes of wall time, which leaves about 4 CPU minutes spare against the slower of the two runs and no wall time. The wall time is the tighter limit: a new run of more than about 5 minutes, or a longer `startup_pins`, model or `ea_gain` run, lengthens the chain at the end. A new project row placed after `startup_command_low` runs in the idle part of the run. The largest benches, `dropout` (33.5) and `ripple` (23.6), are where time can still be won back.

On a 2-core machine the same run would take about 70 to 75 minutes.
