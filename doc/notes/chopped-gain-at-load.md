# Chopped gain at 10 mA and near dropout

## What was seen

Once the pass-gate driver and the chopper's input network were in, the static phases met every load, but chopping still pulled VOUT away from them wherever the amplifier had to drive EO far from V_R. At 10 mA the `ripple` bench's mean VOUT was 19.2 mV low at tt, 14.7 mV at ff_hot and 32.4 mV at ss_cold, against about 6 mV in a static phase. The dropout bench, once it took a chopped figure, printed 317 mV at tt and 27 C against 113 mV from the static sweep. At no load, chopping lifted VOUT by about 4 mV over the static phase.

## Cause

A transient at 10 mA and tt, averaged over the last 20 clock periods, split the 11.5 mV chopped error (after the input-network fix) into three parts:

| Part | Seen | At VOUT |
|---|---|---|
| Input difference REF - FB | 4.09 mV chopped against 2.97 mV static | 8.2 mV |
| Current pushed into FB by the chopper | FB 1.33 mV above VOUT / 2 | 2.7 mV |
| Current drawn from REF | REF 0.33 mV below 0.6 V | 0.7 mV |

Two mechanisms lower the chopped gain. The input chopper moves each gate's capacitance between REF and FB, which acts as a switched-capacitor resistor between the pins and carries a current that grows with the input difference. The output chopper moves the folding nodes between the two cascode sources, and those sat 11 mV apart at tt and 15 mV apart at ss_cold at 10 mA, because the cascodes carried only 2 uA (12 uA of folding current against 10 uA in each half of the pair), so their gm was low. Each swap then recharged the folding nodes from the signal current.

## Attempts

Each attempt was run with `signoff sim` on a copy of the project. The figure is the chopped mean VOUT error at 10 mA from the `ripple` bench without mismatch, and dropout from the `dropout` bench at ss_cold and -40 C.

| Attempt | Change | 10 mA error tt / ss_cold / ff_hot | Dropout, ss_cold, -40 C |
|---|---|---|---|
| Before | driver in, first-cut chopper | 19.2 / 32.4 / 14.7 mV | 404 mV (five chopped points, first-cut driver) |
| 1 | REF and divider capacitors, gate equalizer, cascodes 24/1.5 | 11.5 / 16.4 / 9.9 mV (extracted amplifier) | 300 mV (ramp) |
| 2 | input pair L 0.75 to 0.35 um, halving the gate capacitance | 9.3 / 12.2 / not run (schematic) | not run |
| 3 | cascodes 48/3 on top of 2 | not run / 15.0 / not run | 271 mV |
| 4 | folding current 15 uA on top of 2 | 8.2 / 10.2 / 7.3 mV (schematic) | 235 mV |
| 5 | folding current 16 uA | not run / 9.85 / not run (schematic) | not run |
| 6 | input pair W 70 um with 15 uA of folding current | not run / 9.95 / not run (schematic) | not run |

Attempt 3 showed that drain-induced shifts in the cascodes were not the cause, and attempt 6 lost static gain in moderate inversion, so neither was kept.

## Fix

The input pair is 140/0.35 (49 um^2 a side), the folding sources carry 16 uA (EA_PB of 5.33 uA from `lonchop_bias`), and R_EA is three 50 um segments, which raises the amplifier's gain by about 10 %. The NMOS cascode bias resistor went from 100 to 120 um to keep the mirror saturated at ff_hot with the larger folding current. The smaller pair is below the plan's 100 um^2 for the chopped offset, so the ripple row, which runs 10 mismatch samples at every corner, is what holds it.

After the fix, `signoff sim` of `ripple` without mismatch printed 7.5, 9.2 and 6.8 mV at tt, ss_cold and ff_hot, and `loop_ac` printed a unity gain of 0.96 MHz at worst (tt, 10 mA, 200 mOhm) against the 1 MHz limit. The whole-run figures are in the datasheet.

## The folding nodes at each swap

A later review found the chopped gain still a third below the static one at 10 mA. In a static phase the two cascode sources SA and SB sit apart by the signal current over the cascodes' gm, because XMCA carries the mirror's current and XMCB that current less the output current into R_EA. Each chopper swap connects each folding node to the other source, so the node's capacitance (the pair's drains, six folding sources and the wiring, about 175 fF on the schematic) recharges by SA - SB, and that charge reaches EO as a current that opposes the signal.

A design deck of the whole core at ss_cold, 10 mA and 200 mOhm (a 10 us chopped transient from the phase-0 operating point, averaged over its last 4 us, schematic amplifier) gave the split. The gain is (V_R - EO) / (REF - FB), static from the phase-0 operating point and chopped from the transient means.

| Case | SA - SB (mV) | Static gain | Chopped gain | Chopped / static | VOUT error (mV) |
|---|---|---|---|---|---|
| Before | 5.6 | 29.4 | 22.7 | 0.77 | 8.89 |
| Ideal gain boost on XMCB (controlled source holding SB at SA) | 0.07 | 33.0 | 29.0 | 0.88 | 6.77 |

An ideal booster thus recovers about half of the loss, which fits the charge estimate (4 f_ch C / gm_c, about 10 %). The other half is on the input side: the gates are equalized through the dead time, and the mean of |GA - GB| over a period is 92 % of REF - FB at ss_cold. Halving the dead time did not lower the error (attempt 9 of `margin.md`).

A real booster could not be fitted here. Its input sits 0.1 V below VIN and its output must drive the cascode gates, which are only 0.26 V above VSS at ss_cold because pfet_01v8 needs about 1.2 V of V_SG there. An NMOS pair with its gates at SA and SB then has no room for its tail, and a PMOS pair has no room for its own V_SG. The booster's offset would also return as a chopping residual at 1 mA.

The kept fix is a cascode nearer weak inversion (96/1.5 in place of 24/1.5) and a 60 um folding bias resistor, together with the other changes listed in `margin.md`. The same deck, run on commit 2761e2c (before) and on the kept design (after), at ss_cold with the schematic amplifier, printed the figures below. DA - DB is taken in static phase 0, where the folding nodes sit at the two cascode sources. At 1 mA EO sits within 1.6 mV of V_R, so the gain is given as the ratio at 10 mA and as the increment from 1 to 10 mA.

| Figure | Before | After |
|---|---|---|
| SA - SB at 1 / 10 mA (mV) | -0.07 / 5.61 | -0.10 / 4.29 |
| DA - DB, phase 0, at 1 / 10 mA (mV) | 0.04 / -6.87 | 0.06 / -5.84 |
| Static gain at 10 mA / from 1 to 10 mA | 29.4 / 29.3 | 30.7 / 30.6 |
| Chopped gain at 10 mA / from 1 to 10 mA | 22.7 / 22.6 | 25.0 / 25.0 |
| Chopped / static | 0.77 | 0.82 |
| EO ripple at 10 mA (mVpp) | 51 | 15 |
| Chopped VOUT error at 1 / 10 mA (mV) | 0.32 / 8.89 | 0.32 / 8.01 |

The extracted amplifier in `signoff sim signoff/lonchop.toml ripple --samples 0` gives a chopped 10 mA error of 8.41 mV at ss_cold, against 9.23 mV before. The chopped gain is still about a fifth below the static one, and closing the rest needs a gain-boosted cascode with a bias scheme of its own, or pfet_01v8_lvt cascodes with a separate gate bias, which is left open.
