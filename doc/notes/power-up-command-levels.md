# Command nets during power-up

## What was seen

`startup_pins` ramps VIN from 0 in 10 us with RST_N, TSCK and TSDI open and the controller at gate level. With NMOS pull-downs on the pins (four 0.42/2 um devices in series, gates at VIN), the highest levels over the ramp and 5 us after it were (`signoff sim signoff/lonchop.toml startup_pins --corner tt,ss_cold,ff_hot`):

| Corner | MUX_EN | SEL1 | SEL0 | CHOP_DIS | RST_N |
|---|---|---|---|---|---|
| tt | 0.144 V | 0.102 V | 0.103 V | 0.042 V | 0.333 V |
| ss_cold | 0.191 V | 0.135 V | 0.136 V | 0.055 V | 0.388 V |
| ff_hot | 0.089 V | 0.067 V | 0.067 V | 0.035 V | 0.229 V |

Row `startup_command_low` (at most 0.16 V, 10% of the lowest VIN) was missed at ss_cold.

## Attempts

All three were run at ss_cold with `signoff sim signoff/lonchop.toml startup_pins --corner ss_cold`.

| Attempt | Change | MUX_EN | RST_N |
|---|---|---|---|
| 1 | NMOS pull-downs on the pins, as above | 0.191 V | 0.388 V |
| 2 | Each pin pull-down a 0.35/26 um xhigh poly resistor (about 150 kOhm) | 0.191 V | 0.06 mV |
| 3 | As 2, and a 0.35/87 um xhigh poly resistor (about 500 kOhm) from each command net to VSS | 1.6 mV | 0.06 mV |

## Cause

Two separate effects. An NMOS pull-down with its gate at VIN is off until VIN passes its threshold, so the open RST_N followed the ramp through coupling to about 0.39 V, half the supply at that moment, and the reset was not clearly asserted. Attempt 2 shows that this was not what raised the command nets, though. While VIN is below the cells' working supply, the flip-flops' outputs are set only by the leakage of their output stages, reset or not, and sit at a fraction of VIN.

## Fix

Poly resistors hold the pins low from the first millivolts of VIN. A 500 kOhm resistor on each command net sinks far more than the output stage's leakage at low VIN, and loads a set bit in test mode with only 4 uA. At ss_cold the command nets stay below 1.7 mV (attempt 3). Both resistors draw nothing in mission mode, where the pins and the command nets are low.
