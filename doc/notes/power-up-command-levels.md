# Command nets during power-up

## What was seen

`startup_pins` ramps VIN from 0 in 10 us with RST_N, TSCK and TSDI open and the controller at gate level (`signoff sim signoff/lonchop.toml startup_pins --corner tt,ss_cold,ff_hot`). The highest levels over the ramp and 5 us after it were:

| Corner | MUX_EN | SEL1 | SEL0 | CHOP_DIS | RST_N |
|---|---|---|---|---|---|
| tt | 0.144 V | 0.102 V | 0.103 V | 0.042 V | 0.333 V |
| ss_cold | 0.191 V | 0.135 V | 0.136 V | 0.055 V | 0.388 V |
| ff_hot | 0.089 V | 0.067 V | 0.067 V | 0.035 V | 0.229 V |

Row `startup_command_low` (at most 0.16 V, 10% of the lowest VIN) is missed at ss_cold.

## Cause

Not traced yet. The open RST_N pin rises to 0.39 V, which points at the pull-downs: their gates sit at VIN, so they are off early in the ramp, and the controller's outputs are undefined while VIN is below the cells' working supply. The run saves only the maxima, not when they occur.

## State

The row stands in `signoff/pending` after this one attempt. The levels stay below the threshold of the mux's switches and the clock generator's gate, so no test path is enabled, but that has not been shown by a run either.
