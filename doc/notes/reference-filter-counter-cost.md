# Cost of the filter's counter in the regulator benches

## What was seen

With `lonchop_reff` placed in `lonchop_core` between the VREF pin and the amplifier, `signoff sim` of `regulation` at tt took 188 s, on a working tree of commit 18517ad with the block placed in the core, which was not committed. The figures below are ngspice runs of that deck, with the transient cut to 3 us. The same deck cut to a 3 us transient took 51.1 s of analysis. With the block's clocking (detector, eight-bit counter, window and drives, 145 transistors) replaced by fixed track-mode levels it took 29.8 s, and with the buffer replaced by an ideal follower 46.9 s. The three runs had 6863, 6584 and 6837 accepted time points, so the cost is in evaluating the counter's transistors at every point, not in extra points. The regulator has 328 transistors, and the counter adds 44 % to them. `.option bypass=1` took the full run from 51.1 to 41.9 s.

The CI run of commit 18c8172 took 191.5 CPU minutes against the budget of 200, and about 150 of them are regulator transients, so the counter in transistors in every regulator bench would take CI about 100 CPU minutes over its budget.

## Status

`lonchop_reff` is built and simulated alone (`reff_block`), and it is not yet placed in `lonchop_core`. The way planned is the one the test controller takes: the regulator benches run the counter as logic, with the detector and the output drives in transistors, and one project row compares the two forms of the clocking on the same CLK, while the block's own benches and the start-up run it in transistors.
