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
