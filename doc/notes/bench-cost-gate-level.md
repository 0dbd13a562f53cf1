# Cost of the gate-level benches

The four benches that simulate the whole IP with the controller at gate level (`dc_error_unchopped`, `startup_pins`, `mux_select` and `atest_read`) spend almost all of their time in the controller. The `tbuf_settle` bench, which runs the same core and tester load for 20 us with the command nets driven from sources, takes about 7 s at ss_cold, while `atest_read` takes about 180 s over a window of the same length. The tester's TSCK stays at 10 MHz, the highest rate in the datasheet and the period in `flow/constraint.sdc`.

## Where the time goes

An `atest_read` deck at ss_cold (select 0), run by hand with `rusage all`, spent 231.6 s of analysis on 7263 accepted and 906 rejected timepoints and 26577 Newton iterations. Device loading took 150 s, matrix factoring 41 s and solving 17 s, so an iteration costs about 8.5 ms. About 2400 of the timepoints fall in the first 2 us, which hold the frame, and each TSCK edge takes about 60 timepoints at steps near 30 ps while the controller's clock tree switches.

A `dc_error_unchopped` deck (ss_cold, sample 1) run the same way spent about 20000 iterations on 4000 accepted timepoints. Its cost is the frame's 32 TSCK edges, so a larger step limit alone saves little:

| Options (all with Gear) | Accepted / rejected points | Iterations | Analysis (s) | offset_mv | phase_swing_v |
| --- | --- | --- | --- | --- | --- |
| 1 ns limit (as before), SPARSE | 3992 | | 156.7 | 0.455011 | 3.73e-8 |
| 1 ns, KLU | 3994 / 874 | 19753 | 134.2 | 0.455011 | 3.73e-8 |
| 2 ns, KLU | 3156 / 864 | 18195 | 123.2 | 0.455011 | 5.11e-8 |
| 5 ns, KLU | 2665 / 904 | 17476 | 136.2 | 0.455011 | 3.40e-8 |
| 2 ns, KLU, abstol 1e-10 | 3144 / 865 | 17991 | 100.4 | 0.455011 | 3.34e-8 |
| 2 ns, KLU, trtol 10 | 2768 / 696 | 17010 | 101.9 | 0.455011 | 5.45e-8 |
| 1 ns, KLU, trtol 20 | 2951 / 388 | 16225 | 96.7 | 0.455011 | 2.95e-8 |
| 2 ns, KLU, trtol 20 | 1998 / 353 | 13254 | 89.5 | 0.455011 | 3.00e-8 |
| 5 ns, KLU, trtol 20 | 1734 / 459 | 14589 | 88.9 | 0.285935 | 1.617 |
| 2 ns, KLU, trtol 50 | 1491 / 180 | 8940 | 53.7 | 0.285941 | 1.616 |
| 1 ns, KLU, reltol 1e-3 | 2252 / 117 | 8205 | 75.6 | 0.286437 | 1.619 |
| 5 ns, KLU, reltol 1e-3 | 872 / 96 | 4868 | 45.5 | 0.286183 | 1.620 |

The last four rows are wrong, not faster: the controller missed the frame, CHOP_DIS stayed low and the clock ran. The bench therefore keeps reltol at 1e-4 and takes trtol 10 with a 2 ns limit, well inside the settings that missed the frame. The machine was shared with other runs (load average about 7 on 8 cores), so the times carry about 20 % of noise. Figures that printed the same to six digits are the same measurement.

## Changes

| Bench | Change |
| --- | --- |
| `dc_error_unchopped` | KLU, trtol 10, step limit 2 ns (was 1 ns) |
| `startup_pins` | KLU |
| `atest_read` | KLU |
| `mux_select` | none, see below |

KLU changes only the linear solver, and every figure below printed the same with it.

## Before and after

Every run is at ss_cold, the slowest corner, with `signoff sim signoff/lonchop.toml BENCH --corner ss_cold`. The times are ngspice's `Total analysis time`. The "before" runs of `dc_error_unchopped` and `atest_read` were made at commit 2761e2c, and those of `startup_pins` and `mux_select` with the old benches on the circuit of commit f96298a.

| Bench (run) | Figure | Before | After | Time before (s) | Time after (s) |
| --- | --- | --- | --- | --- | --- |
| `dc_error_unchopped` nominal | offset_mv | -0.0810879 | -0.0810879 | 117.7 | 73.7 |
| `dc_error_unchopped` sample 1 | offset_mv | 0.455011 | 0.455011 | 156.7 | 116.1 |
| `dc_error_unchopped` sample 2 | offset_mv | 3.77343 | 3.77343 | 147.8 | 99.8 |
| `dc_error_unchopped` sample 3 | offset_mv | 0.0789916 | 0.0789916 | 108.4 | 65.2 |
| `dc_error_unchopped` nominal | phase_swing_v | 3.57e-8 | 5.03e-8 | | |
| `startup_pins` | command_max_v | 0.00161645 | 0.00161645 | 629.5 | 403.1 |
| `atest_read` select 0 | error_mv | 1.19438 | 1.19438 | 189.8 | 141.0 |
| `atest_read` select 2 | error_mv | 184.121 (old mux) | 5.23581 | 182.3 | 132.3 |
| `mux_select` | wrong_selects | 0 | unchanged bench | 769 (CPU) | |

Phase swing is numerical noise of a few tens of nanovolts on P1 and P2 in both versions (3.4e-8 to 5.1e-8 V over the three samples before, 4.1e-8 to 5.1e-8 V after), against a clock swing of VIN when the frame is missed. The select 2 figure of `atest_read` changed with the test buffer's output switch (see `test-buffer-slew.md`), not with the bench. The `tbuf_settle` bench printed the same 5.2358 mV without the controller.

## What did not help

- Gear integration in `startup_pins` ran in 596.4 s against 629.5 s, and moved command_max_v from 0.00161645 to 0.00158783 V, so the bench keeps the trapezoidal rule.
- `atest_read` and `mux_select` hold CLK static, but the static pulse source still sets a breakpoint at each of its corners, every 50 ns. Putting the pulse past the run (`clk_delay=1`) halved the timepoints of `atest_read` at select 0 (3405 against 7263 by hand, 81.8 s in `signoff sim` with KLU and trtol 10) and left its figure unchanged. With the test buffer in the path it was slower. `atest_read` at select 2 took 469.3 s for 4670 timepoints with the same error, and `mux_select` had not finished after 18 minutes against 12 min 52 s for the old bench, so both benches keep the clock source as it was.
- `mux_select` with KLU alone had not finished after 15 minutes at ss_cold, against 12 min 52 s (772 s of CPU) for the old bench started at the same load, so it was stopped and the bench is unchanged. The cause was not traced.
- A larger step limit in `atest_read` was not tried. Its steps in the frame are set by the edges, and after the frame they already sit at the 20 ns limit.

## Sums

Scaled by the ratios above, the four benches would take about 53 CPU minutes for `dc_error_unchopped` (80 before, 33 runs), 24 for `startup_pins` (38), 21 for `atest_read` (29) and 35 for `mux_select` (unchanged), about 133 in all against 182 before. That is well above the aim of 50 minutes. Each run of the frame costs its 32 TSCK edges at about 8 ms an iteration, and no setting tried here cut that without the controller missing the frame. The slowest single runs at ss_cold are `mux_select` at about 13 minutes, still over the 10-minute mark, and `startup_pins` at 6.7 minutes.

The buffered readings through the gate-level controller agree with `tbuf_settle` to 0.1 uV. `atest_read` at tt (`signoff sim signoff/lonchop.toml atest_read --corner tt --at select=1,2,3`) printed 1.5861, 5.1132 and 1.0321 mV in 116 to 129 s a run.


## Mux selection in two runs

In the clean-clone CI run of commit 68eb16f the unchanged `mux_select` took up to 12.2 minutes a run (tt), over the 10 minutes allowed for one simulation. Its five frames (BT, FB, PG, VOUT and the wrong key) are now two runs of three frames, set by the bench parameter `part`: part 0 selects BT and FB and then sends the wrong key, and part 1 selects the pass gate and VOUT and then sends the wrong key. Rows `mux_selection` and `mux_off_after_wrong_key` hold at both parts. The wrong key now follows a buffered selection (FB, with TB_EN on) as well as the VOUT selection, and the pass gate is read rising from the mux's off state instead of from FB.

`signoff sim signoff/lonchop.toml mux_select --corner ss_cold --samples 0` printed no wrong selection in either part and an off level of 4.9e-9 V, as the five-frame bench did (4.87e-9 V). The pass gate read 27 mV high 1.55 us after its load (0.990 V against 0.963 V), where the five-frame bench had read it 13.5 mV low, because ATEST now rises from 0 V. Both are within the row's 50 mV. The two runs shared the machine with a whole CI run, so their times (17 minutes each, at a lower priority) say nothing of their cost, which the clean-clone run gives (`doc/ci_profile.md`). Six frames cost about a fifth more CPU time than five.
