# Cost of the gate-level controller in ngspice

## What was seen

The routed controller (68 cells, 23 of them flip-flops) costs about 10 ms of analysis a timepoint even when it is static. Alone at tt, 2 us of a held reset took 20 s for 2009 timepoints (ngspice `rusage`). The whole analog regulator costs about 5 ms a timepoint (the `regulation` bench, 20 us in 197 s at tt). A scratch copy of `regulation` with a static gate load of 25 flip-flops and 75 small gates took more than four times as long as the plain bench.

## Consequence

The benches that use the test mode, and `startup_pins`, simulate the whole IP (`lonchop`, in `spice/lonchop.sp`) with the controller at gate level, and drive it through TSCK, TSDI and RST_N. The mission-mode benches simulate `lonchop_core` with its four command nets tied to VSS, which is where the controller in reset holds them. At gate level they would take about three times as long, and CI would no longer fit its time.

The tie is checked at gate level by `startup_pins`. It runs the whole IP through the 10 us VIN ramp and 5 us after it, with RST_N, TSCK and TSDI open, and row `startup_command_low` holds the highest level on MUX_EN, SEL1, SEL0 and CHOP_DIS to 10% of the lowest VIN.

## Start-up

The `startup` bench was first run on the whole IP with the pins open, to 60 us with a 10 ns step limit. In the clean-clone run of commit c2cd3f1, which shared the 8 cores with other runs, it had used 38 minutes of CPU at each corner after 49 minutes and had not finished. The first 2 us alone, with VIN still low, took 30 s for 812 timepoints when run by hand. `startup` therefore stays on `lonchop_core`, as in mission mode, and holds the start-up rows over its 120 us, while `startup_pins` covers the pins over the ramp.

## Step limit

A larger step limit does not shorten the gate-level runs. At tt, `dc_error_unchopped` (2 us, one frame) ran in 2 min 50 s with a 1 ns limit, 4 min 15 s with 2 ns, more than 5 min with 0.5 ns and more than 14 min with 20 ns, because longer steps across the controller's edges are rejected and retried. The bench uses 1 ns and ends 150 ns after the clock starts. At ss_cold a mismatch sample of the 2 us version took more than 16 minutes with the 1 ns limit, about six times as long as at tt, and this has not been traced.
