# Loop crossing over the whole range

## What was seen

With the 0.13 pF capacitor at EO (XCEO in `lonchop_drv`), the loop's crossing at 10 mA and 200 mOhm ran from 0.555 MHz at ss_hot to 1.21 MHz at ff_cold, and the EO pole sat 2.30 times above it at ff_hot_res_high (the corner-crossing run of `loop_ac` on commit 63c9a17, schematic with the error amplifier extracted from its layout, no mismatch). The capacitor lowered the crossing by putting the EO pole next to it, which is what the specification's three-times spacing forbids. The chopped 10 mA error of the `ripple` bench was 8.41 mV at ss_cold and 11.08 mV at ss_hot on the same commit.

The crossing is β A gm_pass / (2 pi C_out) while the loop is one-pole, and the 10 mA error goes as 1 / (β A gm_pass). Over the eight corners and crossings their product stayed between 6.2 and 6.9 mV MHz. The spread of the crossing, 2.2 to 2.3, is the spread of A (60 to 74, 1.23) times the spread of gm_pass at 10 mA (1.7 to 1.8). With that spread no single A puts ff_cold under 1 MHz and ss_hot under 10 mV.

## Choices, on paper first

Crossing over gm_pass below comes from `ugb_mhz / ea_gain` of the final run's 10 mA, 200 mOhm points: 5.13e-3 at ss_hot to 8.73e-3 at ff_cold, a spread of 1.70 from the pass device alone.

| Choice | Spread of the 10 mA crossing it leaves | Cost | Taken |
|---|---|---|---|
| Nothing (XCEO removed) | 2.30 (0.577 to 1.325 MHz) | ff_cold over 1 MHz | no |
| Gain from a replica of the pass device, A proportional to 1 / gm_rep at a fixed density | about 1.4: the crossing at 10 mA over that at 1 mA runs from 2.45 (ff_hot_low) to 3.51 (ff_cold), because at 1.6 V and 10 mA the pass device leaves saturation and its gm falls, which a replica at a fixed density cannot follow | a new load for the amplifier, which is drawn and extracted; the gain at 10 mA then falls at fast and cold corners with the crossing | no |
| R_B in res_xhigh_po instead of res_high_po, so that gm_in and A fall cold and rise hot | 1.58: A times 0.875 at -40 C and 1.16 at 105 C from the kit's first-order temperature coefficients (+514 and -1470 ppm/K) | the core's current rises 16 % at 105 C, and with it the drop on the folding bias resistor, which takes about 64 mV from the output cascode at ff_hot_low, the margin it has (design note "Output cascode out of saturation at ff_hot_low") | no |
| Win back the chopped gain lost at the folding nodes (finding D6) | unchanged | none on the crossing; the chopped 10 mA error falls by up to 1.56 at ss_hot (chopped 8.34 mV against 5.34 mV static). It needs the folding nodes' 20 ns swap time constant cut inside the drawn amplifier | no |
| A lag in the divider ratio, β from 0.5 at DC to 0.25 above the crossing | unchanged (2.09 in the final run) | the loop's DC gain is kept while the crossing halves, so A can double at a fixed crossing; 43.7 pF of MIM, and about 6 deg of phase at the 10 mA crossing | yes |

The lag does not cut the spread: it moves the product of the crossing and the error by its ratio, so that both rows fit inside the spread that is left. A replica or the temperature trick would cut the spread, but each costs a drawn block or the hot headroom that was just won back, and the lag meets the rows with margin without them.

## Attempts

Each is the corner-crossing run of `loop_ac` (and `ripple` where given) over tt, ss_cold, ff_hot and the five crossings, schematic with the error amplifier extracted from its layout, no mismatch, on the working tree at that step. The driver's VIN divider is twelve units over eight (m = 0.4) in attempts 2 to 5 (design note "Output cascode out of saturation at ff_hot_low").

| Attempt | Change | Largest crossing (MHz) | Least phase margin (deg) | Least amplifier / driver pole ratio | Chopped 10 mA error, ss_hot / ss_cold (mV) |
|---|---|---|---|---|---|
| 0 (63c9a17) | XCEO in | 1.21 (ff_cold) | 51.5 | 2.30 / 4.09 | 11.08 / 8.41 |
| 1 | XCEO removed | 1.325 (ff_cold) | 63.7 | 4.77 / 3.74 | not run |
| 2 | lag of ratio 1.5 (4 units over 8), V_R network units 1.5 times longer | 1.099 (ff_cold) | 59.8 | 4.69 / 4.20 | not run (static 5.82 at ss_hot) |
| 3 | lag of ratio 2.0 (6 units over 18) | 0.781 (ff_cold) | 63.9 | 6.30 / 5.64 | 9.07 / 6.78 |
| 4 | V_R network units 2.0 times longer | 0.949 (ff_cold) | 59.0 | 4.28 / 4.75 | 7.71 / 5.75 |
| 5 | V_R network units 1.75 times longer | 0.864 (ff_cold) | 61.6 | 5.16 / 5.15 | 8.34 / 6.22 |
| 5, with the start-up work | C2B switched onto FB after start-up, bias core released by its current, INB 5 uA | 0.864 (ff_cold) | 62.1 | 5.14 / 5.07 | 8.34 / 6.23 |

Attempt 1 missed the 1 MHz limit. Attempt 3 met every loop row but left the chopped error at ss_hot 9 % under its 10 mV; attempt 4 crossed over the 0.9 MHz aim at ff_cold. Attempt 5 is the design: A is 88 at tt (65.7 with XCEO), the crossing runs from 0.412 MHz (ss_hot) to 0.864 MHz (ff_cold), and the least phase margin is at ff_hot_res_high, 10 mA, 20 mOhm. The fixed lag made the start-up overshoot by 83 to 120 mV, so part of C2 is now switched in after start-up (design note "Start-up overshoot from the divider's lag"); the last row is the same corner-crossing run on the working tree with that switch, the bias core's new start-up and the cascode bias at 5 uA (design notes "Bias core released late on a slow supply ramp" and "Amplifier's NMOS mirror at the edge of saturation at ff_hot"). Over the eight corners its least amplifier / driver pole ratios are 5.14 / 5.07, both at ff_hot_res_high, 10 mA, 200 mOhm.

## Status

Fixed by attempt 5. The figures of the signed-off corners are in the datasheet with their runs, and those of the crossings in the corner-crossings page of the documents.
