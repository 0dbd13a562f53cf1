# Chopping residual and the chopper's input current

## What was seen

With no mismatch and 1 mA, starting the chopper moved the mean VOUT away from the mean of the two static phases by 3.70 mV at tt and 1.56 mV at ss_cold, and by 9.43 mV at tt with a 39 kOhm reference source. REF carried an average of 26 nA out of the pin, and EO carried 46 mVpp of chopping ripple. These figures come from the `chop_residual` bench on the schematic of commit 3b204a6 (`signoff sim signoff/lonchop.toml chop_residual --corner tt`, and `--corner ss_cold`).

## Cause

The input chopper moves each gate of the pair (about 0.4 pF) between REF and FB every half period. This acts as a switched-capacitor resistor of about 70 kOhm between FB and REF. The amplifier holds FB about 0.6 mV above REF even in a static phase, mostly because EO sits 30 mV above V_R at 1 mA and the gain is 78. The resulting DC current flows from the divider through the chopper and out of REF, and the divider's 39 kOhm and the reference's 10 kOhm turn it into a VOUT error that the static phases do not have.

Three effects made it worse:

- REF and FB had only wire capacitance, so after each swap the gate charge settled through 10 kOhm and 39 kOhm with time constants of 5 to 30 ns. The input error then changed across each half period, and this is why the shift grew with the reference's source impedance.
- Each swap recharges the folding nodes (about 0.3 pF behind a 2.6 uA cascode). This costs about 30% of the amplifier's gain while chopping, so the standing input difference, and the current it drives, is larger than in the static phases.
- The cascode sources sat 4.7 mV apart at tt, because XMCA drives X at 0.66 V and XMCB drives EO near VIN - 0.4 V. Every swap therefore moved charge between the folding nodes in the same direction, and the folding source that feeds XMCB always sat at the higher drain voltage.

## Fix

| Change | Where | Effect |
|---|---|---|
| 3.6 pF MIM across each divider string | `lonchop_div` | FB is held through every swap, and the ratio stays flat well past the loop's unity gain |
| 3.6 pF MIM from REF to VSS | `lonchop_core` | REF is held through every swap |
| Gate equalizer XMQ1 and XMQ2 in series, gated by P1B and P2B | `lonchop_ea` | The gates are shorted during the dead time, so each swap draws half the gate charge from the pins |
| Cascodes 24/1.5 in place of 12/0.75 | `lonchop_ea` | The cascode sources sit 2.9 mV apart at tt in place of 4.7 mV |
| XRPB 40 um in place of 32 um | `lonchop_ea` | The folding sources keep 55 mV of V_DS margin with the longer cascodes, and the static input offset falls from 0.58 to 0.50 mV at tt |

In a scratch run of the same deck, half-size dummy switches on P1B and P2B at REF, FB and both gates made no difference (3.63 mV at tt), because charge injection was not the cause. Longer folding sources (16/5 units) cut the folding-node capacitance by a third but took too much of the output branch's headroom.

## Results

Every figure below is from `chop_residual` on the schematic, run with `signoff sim signoff/lonchop.toml chop_residual --corner tt` and `--corner ss_cold` on the fixed netlists.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| `shift_mv` (10 kOhm) | 3.70 | 0.52 | 1.56 | 0.36 |
| `shift_39k_mv` | 9.43 | 0.56 | 5.21 | 0.41 |
| `ref_current_na` (into REF) | -25.9 | -1.45 | -9.6 | -1.49 |
| `eo_ripple_mvpp` | 45.9 | 17.1 | 14.2 | 6.7 |

The later reference filter must accept about 1.5 nA flowing out of REF.

The whole regulator is not judged at ff_hot here, because its loop is broken there by the output branch's headroom (see `regulation-ff-hot.md`). On the amplifier alone, `ea_open.sp` adapted to ff_hot (ff models, 1.95 V, 105 C, the core's bias currents, the core's REF and FB capacitance) gave a chopping residual of 0.15 mV at the input and 7.8 mVpp on EO, against 0.53 mV and 15.3 mVpp for the old amplifier.

The loop is unchanged in practice. `loop_ac` at tt gave a worst phase margin of 80.0 deg (78.4 before) and a highest unity-gain frequency of 0.52 MHz (0.53 before). The longer XMCB lowers the EO pole from 8.3 to 7.7 MHz at 10 mA. At tt, `ripple` gave 0.65 mVpp as the worst of 10 samples (0.75 before), and `regulation` gave 1.5 mV.

## Caveats

The residual scales with the static input difference, which is set by how far EO sits above V_R at 1 mA. You should rerun `chop_residual` after the pass-gate driver or V_R changes.
