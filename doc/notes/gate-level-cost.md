# Cost of the gate-level controller in ngspice

## What was seen

The routed controller (68 cells, 23 of them flip-flops) costs about 10 ms of analysis a timepoint even when it is static. Alone at tt, 2 us of a held reset took 20 s for 2009 timepoints (ngspice `rusage`). The whole analog regulator costs about 5 ms a timepoint (the `regulation` bench, 20 us in 197 s at tt). A scratch copy of `regulation` with a static gate load of 25 flip-flops and 75 small gates took more than four times as long as the plain bench.

## Consequence

The benches that use the test mode, and `startup`, simulate the whole IP (`lonchop`, in `spice/lonchop.sp`) with the controller at gate level, and drive it through TSCK, TSDI and RST_N. The mission-mode benches simulate `lonchop_core` with its four command nets tied to VSS, which is where the controller in reset holds them. At gate level they would take about three times as long, and CI would no longer fit its time.

The tie is checked at gate level. `startup` runs the whole IP with RST_N, TSCK and TSDI open, and row `startup_command_low` holds the highest level on MUX_EN, SEL1, SEL0 and CHOP_DIS during start-up to 10% of the lowest VIN.
