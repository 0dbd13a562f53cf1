# Bias core released late on a slow supply ramp

## What was seen

On a slow VIN ramp the bias core's start-up let go of the core only near the lowest supply. The `startup_slow` bench (VIN and the 1 uA bias ramped from 0 to the corner's supply in 4 ms, 1 mA as 1.2 kOhm, chopper static), run on commit 63c9a17 with the bench added, printed a release at VIN = 1.5785 V at ss_cold, 1.5799 V at ss_cold_res_low and 1.3127 V at tt (schematic with the error amplifier extracted from its layout, no mismatch). The 10 us ramp of `startup` does not show it.

## Cause

The former start-up tied PCORE to NCORE through XMS3 until an lvt sense device on NCORE pulled SUP low. At -40 C that device needed NCORE above its threshold, which the core reached only with VIN near 1.58 V, so the core ran below its current, the amplifier had no tail, EO sat at VR and VOUT at 0.34 V with VIN at 1.5 V. The PMOS diodes of the flat reference and of the core needed V_SG of 1.28 and 1.25 V there.

## Fix

- The start-up is released by the core's current. XMS1 copies the core's PMOS current at about 0.2 into SUP, and XMS2 sinks about 0.16 of IBIAS from it, so SUP rises once the core carries 0.8 uA at tt (0.66 uA at ss_cold, 0.91 uA at ff_hot), 33 to 45 % of its own current. Below that SUP is low and the weak PMOS XMS3 feeds NCORE from VIN. Running, the start-up draws only XMS2's 0.17 uA.
- The flat reference's PMOS diode and each of its copies are two equal units, which takes about 35 mV from the diode's V_SG at ss_cold and keeps every ratio.

## Result

| Run | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_hot_low | ff_hot_res_high | ss_cold_res_low |
|---|---|---|---|---|---|---|---|---|
| Release, commit 63c9a17 (V) | 1.3127 | 1.5785 | | | | | | 1.5799 |
| Release, commit 3a4ba28 (V) | 1.2037 | 1.2111 | 1.2047 | 1.2055 | 1.2116 | 1.2043 | 1.2041 | 1.2165 |

The corners' figures of commit 3a4ba28 come from its clean-clone CI run and the crossings' from its corner-crossing run, schematic with the error amplifier extracted, no mismatch. Over 10 mismatch samples at ss_cold the CI run gives 1.2037 to 1.2197 V. The release is now set by the output itself: VOUT enters 1.2 V - 12 mV as soon as VIN passes it by the pass device's drop at 1 mA, so the bias and the loop are running before that. `startup` settles within 20.0 us at the three corners and within 29.8 us at the crossings, and the quiescent current at tt is 86.3 uA, in the same runs.

## Status

Fixed. The project rows `startup_release` (every corner) and `startup_release_samples` (10 samples at ss_cold) hold the release at 1.6 V, the specification's lowest supply.
