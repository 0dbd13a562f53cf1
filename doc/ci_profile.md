# CI profile

The clean-clone CI run of commit ea21f51 (`bash .ci/run` in a fresh clone, with an empty HOME and `CI=true`, under `/usr/bin/time -v`, alone on the 8-core machine) passed with SIGNOFF PASS for `lonchop` and `lonchop_ea`. It took 40 min 22 s of wall time and 244.9 CPU minutes (14573 s of user and 123 s of system time). Its longest simulation took 8.4 minutes (`startup_pins` at ff_hot).

| Run | Wall time | CPU minutes | Longest simulation |
|---|---|---|---|
| Commit 2761e2c, before these changes | 53.5 min | about 417 for the spec group alone | 18.7 min (`iq`) |
| Commit 68eb16f, the five-frame `mux_select` (two other simulations shared the machine) | 44.8 min | 265 | 12.2 min (`mux_select`) |
| Commit ea21f51 | 40.4 min | 245 | 8.4 min (`startup_pins`) |

CI aims at 30 minutes of wall time and 200 CPU minutes on 8 cores. Neither is reached. On a 2-core machine the same run would take about two hours, at the edge of the 120 minutes in which a submission must land. The gate-level benches (`dc_error_unchopped`, `mux_select`, `startup_pins` and `atest_read`) take 121 of the 245 minutes, because every TSCK edge of a frame is solved with the whole IP, and each of the settings that cut their step count further made the controller miss the frame (design note "Cost of the gate-level benches").

## Per bench

You can print this table from a run's folder with `make ci_profile`, which reads every `*.log.cmd` under `build/signoff` and the log beside it. Every run is one single-threaded process, so its wall time is taken as its CPU time. A bench with a `post` script counts each script as a run of its own.

```
configuration  group    item                          runs  cpu min  longest min
lonchop        spec     dc_error_unchopped              33     46.5          1.7
lonchop        spec     mux_select                       6     39.4          6.9
lonchop        spec     dropout                         18     33.5          4.1
lonchop        spec     ripple                          33     22.7          0.9
lonchop        spec     startup_pins                     3     22.5          8.4
lonchop        spec     atest_read                       6     12.5          2.3
lonchop        spec     startup                          6     12.4          4.2
lonchop_ea     spec     ea_gain                          6     11.8          2.2
lonchop        faults   divider_lower_string_short       8     11.7          4.7
lonchop        spec     iq                               3      7.9          2.7
lonchop        spec     chop_residual                    3      7.4          2.5
lonchop        spec     model                            3      6.4          2.3
lonchop        spec     load_step                        3      4.8          1.6
lonchop        spec     regulation                       3      3.7          1.3
lonchop        spec     loop_ac                         72      2.0          0.1
lonchop        spec     dc_error                        30      1.1          0.0
lonchop        faults   demodulator_phases_swapped      35      1.1          0.4
lonchop        spec     headroom                        12      0.5          0.0
lonchop_ea     drc      -                                2      0.2          0.1
lonchop        spec     noise_model                      3      0.1          0.1
lonchop        spec     atest_leak                       2      0.1          0.1
lonchop        spec     tbuf_ac                         18      0.1          0.0
lonchop        spec     buffer_ac                       12      0.1          0.0
lonchop_ea     faults   pair_drains_exchanged            4      0.1          0.0
lonchop        faults   key_bit_ignored                  3      0.0          0.0
lonchop_ea     cells    lonchop_ea                       2      0.0          0.0
lonchop        cells    lonchop_ea                       2      0.0          0.0
lonchop        spec     controller_flow                  1      0.0          0.0
lonchop        spec     buffer_dc                        3      0.0          0.0
lonchop        spec     controller_sim                   1      0.0          0.0
lonchop        spec     controller_reset                 1      0.0          0.0
total: 337 runs, 248.7 cpu min; longest run 8.4 min (build/signoff/lonchop/spec/startup_pins/ff_hot/run.log)
```

The table sums to 248.7 minutes, above the 244.9 that `time` measured for the whole run with the flow and the unit tests, so a run's wall time overstates its CPU time by a few percent while every core is busy.
