# Behavioural poly resistors in the run timer and the pull-downs

## What was seen

The lag's run timer in `lonchop_div` (six res_xhigh_po segments into 7.3 pF) and the seven pull-downs in `lonchop_pulldown` used res_xhigh_po. In the kit's ngspice model that resistor is a behavioural element whose value depends on the voltage across it and on its voltage to the substrate, evaluated at every iteration. Two `signoff sim` runs of `ripple` at tt, started side by side on the same machine from the tree of commit 18c8172 and from the same tree with the timer in res_high_po, took 69.8 s and 62.2 s. Their figures agreed within 0.01 mVpp of ripple and 0.002 mV of VOUT error.

## Fix

Both blocks use res_high_po. The timer's six segments are 0.35 x 860 um, which gives 4.88 MOhm at -40 C, the value the res_xhigh_po string had there (ngspice operating points of the two strings at -40, 27 and 105 C). The start-up is slowest at ss_cold, so the lag is switched in at the same time there. At 27 C and 105 C the new string is 13 % and 32 % higher than the old one, so the lag is switched in later at tt and ff_hot. The pull-downs keep their values at 27 C: 0.35 x 155 um for about 150 kOhm on the pins, 0.35 x 530 um for about 510 kOhm on the command nets.

`signoff sim` of `startup` and `startup_slow` at tt, ss_cold and ff_hot on the new tree printed:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Start-up settling (us) | 14.85 | 19.96 | 12.46 |
| Start-up overshoot (mV) | 0.53 | 2.04 | 0.61 |
| Slow-ramp release (V) | 1.2037 | 1.2111 | 1.2047 |

The settling times and the releases are those of the clean-clone CI run of commit 18c8172, and the overshoot is lower at every corner (1.42, 3.59 and 1.66 mV in that run).
