# Cost of the gate-level controller in ngspice

## What was seen

The routed controller (68 cells, 23 of them flip-flops) costs about 10 ms of analysis a timepoint even when it is static. Alone at tt, 2 us of a held reset took 20 s for 2009 timepoints (ngspice `rusage`). The whole analog regulator costs about 5 ms a timepoint (the `regulation` bench, 20 us in 197 s at tt). A scratch copy of `regulation` with a static gate load of 25 flip-flops and 75 small gates took more than four times as long as the plain bench.

## Consequence

The benches that use the test mode, and `startup_pins`, simulate the whole IP (`lonchop`, in `spice/lonchop.sp`) with the controller at gate level, and drive it through TSCK, TSDI and RST_N. The mission-mode benches simulate `lonchop_core` with its four command nets tied to VSS, which is where the controller in reset holds them. At gate level they would take about three times as long, and CI would no longer fit its time.

The tie is checked at gate level by `startup_pins`. It runs the whole IP through the 10 us VIN ramp and 5 us after it, with RST_N, TSCK and TSDI open, and row `startup_command_low` holds the highest level on MUX_EN, SEL1, SEL0 and CHOP_DIS to 10% of the lowest VIN.

## Start-up

The `startup` bench was first run on the whole IP with the pins open, to 60 us with a 10 ns step limit. In the clean-clone run of commit c2cd3f1, which shared the 8 cores with other runs, it had used 38 minutes of CPU at each corner after 49 minutes and had not finished. The first 2 us alone, with VIN still low, took 30 s for 812 timepoints when run by hand. `startup` therefore stays on `lonchop_core`, as in mission mode, and holds the start-up rows over its 40 us, while `startup_pins` covers the pins over the ramp.

## Step limit

A larger step limit does not shorten the gate-level runs. At tt, `dc_error_unchopped` (2 us, one frame) ran in 2 min 50 s with a 1 ns limit, 4 min 15 s with 2 ns, more than 5 min with 0.5 ns and more than 14 min with 20 ns, because longer steps across the controller's edges are rejected and retried. The bench ends 150 ns after the clock starts. With Gear integration it now uses a 2 ns limit and trtol 10 (`bench-cost-gate-level.md`). At ss_cold a mismatch sample of the 2 us version took more than 16 minutes with the 1 ns limit, about six times as long as at tt.

## Slow mismatch samples

CI printed no spread for the unchopped mismatch run, whose slowest samples run close to or past the 30-minute limit of a run. A run of all 30 samples of the 1.85 us bench at ss_cold (`signoff sim signoff/lonchop.toml dc_error_unchopped --corner ss_cold`) showed that most samples take 2 to 3 minutes with about 3200 timepoints, but a few take much longer. Sample 2 took 28 minutes for 11204 timepoints, samples 6, 7 and 16 took about 20, 12 and 10 minutes, and sample 1 was stopped after 40 minutes. A copy of sample 2 that saved every node spent 5577 of its first 6162 timepoints between 350 and 393 ns, after a TSCK edge, while no node swung back and forth by more than 0.1 uV. The step was cut for convergence, not for accuracy. Raising `itl4` to 50 did not help, as the slowest sample of the pull-down resistor version still ran after 26 minutes.

With `method=gear` the slowest sample of the pull-down resistor version ran in 3 min 20 s instead of more than 18 minutes. The trapezoidal rule's point-to-point ringing on the static circuit is the likely cause. `dc_error_unchopped` uses Gear integration, which damps it and does not bear on a DC error. The other samples printed the same offsets with either method, to six digits.

The same happened in `atest_read` and `mux_select` after the pull-downs became resistors. `atest_read` reading VOUT at tt took 1007 s for 10318 timepoints, against 337 s for 6632 timepoints before, and `mux_select` at tt passed 21 minutes. Both benches use Gear integration as well.
