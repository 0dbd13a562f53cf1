# Test pin pull-downs and gate-level run time

## What was seen

The first gate-level `dc_error_unchopped` run at tt took 19 minutes for a 3.2 us transient (`signoff sim ... dc_error_unchopped --corner tt`), with each pull-down a single 0.42/20 um NMOS. A 0.3 us piece of the same deck, covering two TSCK edges, did not finish within 150 s.

## Cause

The long pull-down devices. In scratch copies of the deck, run by hand in ngspice with `rusage`:

| Pull-downs | Piece | Run time |
|---|---|---|
| none | 0 to 0.3 us | 19 s (505 timepoints) |
| one 0.42/4 or 0.42/8 um device | 0 to 0.3 us | 24 to 25 s |
| one 0.42/12 or 0.42/20 um device | 0 to 0.3 us | minutes, stopped |
| one 0.42/8 um device | 0 to 0.6 us | more than 160 s, stopped |
| none | 0 to 0.6 us | 56 s (1156 timepoints) |
| four 0.42/2 um devices in series | 0 to 0.6 us | 54 s |

The single 8 um device stalled once TSDI first went high, at 0.4 us. A lone pull-down driven through 1 kOhm behaves normally at every length, so the slowdown comes from the long device inside the whole circuit. It was not traced further.

## Fix

Each pull-down is four 0.42/2 um devices in series. It sinks about 13 uA from a pin held at VIN, which drops 13 mV across the tester's 1 kOhm, and nothing in mission mode, where the pins are low.

## Later change

The NMOS stacks were replaced by xhigh poly resistors, which hold an open pin low from the start of the VIN ramp (note "Command nets during power-up"). A gate-level `startup_pins` run at ss_cold took about 6 minutes with them, as with the stacks.
