# Reference filter's clocking inside the block

## What was seen

The clocking was first designed and simulated alone with the kit's binned models. Placed in `lonchop_reff` and run by `signoff`, which loads the kit's continuous models, three things went wrong:

- ngspice stopped with "could not find a valid modelname" for the detector's leak, a single pfet_01v8 0.42 um wide and 99 um long. The continuous models that `signoff` loads have no device that long.
- The clocking's window latch had a node named `hold`, and the switch network's hold capacitor node is `HOLD`. ngspice names are case-insensitive, so the two would have been one node. This was found by reading the assembled netlist, before it was simulated.
- With an earlier revision of the clocking, `reff_block` at ss_cold never opened a sample window: bit 7 never wrapped, and bit 2 sat at 1.31 V of a 1.6 V supply. The same revision worked at tt and ff_hot.

## Cause

The first two were differences between the block alone and the block in the project: another model set, and names shared across the block's parts. The third was a master-slave stage too weak to write a 1 at ss_cold, with keepers sized at tt.

## Fix

- The leak is five pfet_01v8 in series, four 20 um and one 19 um long, 99 um in all.
- The window latch's nodes are renamed `window_n`, `window`, `window_set` and `window_clear`.
- The next revision of the clocking has a 4 um keeper NMOS on each master, which lets the transmission gate write a 1 at ss_cold, and a 100 kOhm keeper on each slave. With it, `reff_block` opens windows of 397 to 399 ns every 25.6 us at tt, ss_cold and ff_hot (clean-clone CI run of commit 929f6be).
- The window was widened from 2 to 4 clock periods: the request is cleared when bit 2 rises rather than bit 1 (design note "Reference noise folding in the sampled filter").
