# Amplifier's NMOS mirror at the edge of saturation at ff_hot

## What was seen

Once the bias core's new start-up and the split PMOS diodes (design note "Bias core released late on a slow supply ramp") joined the loop's rework, `ripple` over its 10 mismatch samples at ff_hot printed a least saturation margin of -18.7 mV (sample 4), where the CI run of commit 4d52581 had 3.5 mV. Without mismatch `headroom` and `loop_ac` kept 7.96 mV at ff_hot and 10 mA, against 23.18 mV without the bias change. These were `signoff sim` runs of the working tree at tt, ss_cold and ff_hot, schematic with the error amplifier extracted.

## Cause

The amplifier's NMOS cascode gate is set by INB through a resistor above a diode, so the mirror's V_DS goes with INB. The split diodes lowered the flat mirrors' current by about 3.8 % at ff_hot (INB 3.446 to 3.315 uA at the operating point), and the mirror's V_DS with it, while the mirror's own current is highest at ff_hot.

## Fix

INB's copies XMP1A and XMP1B went from 16 to 20 um, so INB is 5 uA at tt, for about 1 uA more quiescent current. The same `ripple` run at ff_hot over 10 samples then printed a least margin of 63.9 mV (sample 10), and the corner-crossing run of `loop_ac` a least `loop_saturation` margin of 75.7 mV (ff_hot_low, no load).

## Status

Fixed. The signed-off figures are those of the datasheet's run.
