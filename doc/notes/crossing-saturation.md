# Output cascode out of saturation at ff_hot_low

## What was seen

The corner-crossing run of commit 08fc182 (`doc/crossings.md`, error amplifier extracted from its layout, no mismatch) missed two rows at ff_hot_low (ff, VIN = 1.6 V, 105 C, passives low). `headroom` printed an output-branch saturation margin of -23.5 mV with no load (`load_saturation`), and `atest_leak` printed -9.9 mV at 0.1 mA (`atest_leak_saturation`). Both static chopper phases give the same figure. At 1 and 10 mA the same corner keeps 47.7 and 39.1 mV, both on the NMOS mirror. The crossings of commit b3e52b6 printed a least margin of 59.0 mV at ff_hot_low.

The run's logs give only each device's margin. The `headroom` and `atest_leak` decks of ff_hot_low were rerun by hand with the probes' V_DS and V_DSsat, the bias nodes and the pass gate printed, and they reproduce the run's figures. The negative margin is on the output cascode on the EO side (XMCB, probe XPC in `benches/branch.inc`):

| Load | XMCB V_SD | XMCB V_DSsat | Margin | EO | Pass gate |
|---|---|---|---|---|---|
| None | 75.3 mV | 98.8 mV | -23.5 mV | 1.175 V (VIN - 0.425 V) | 1.547 V (VIN - 53 mV) |
| 0.1 mA | 87.0 mV | 96.9 mV | -9.9 mV | 1.160 V (VIN - 0.440 V) | 1.518 V (VIN - 82 mV) |

With no load the folding sources keep 217 and 230 mV (V_SD of 324 and 338 mV against a V_DSsat of 108 mV), the NMOS cascode 792 mV and the mirror 51 mV. XMCB runs at a V_SG of 1.001 V against a threshold of 0.999 V, which the 0.35 V of source-to-well bias raises, and each 12 um finger has a gm/gds of about 2. The static error at no load stays at 3.35 mV. The same device also has the least margin with no load at ss_hot (20.4 mV) and ff_hot_res_high (30.3 mV).

## Cause

The driver sets EO to (PG + VIN/2)/2, so VIN - EO = (VIN - PG)/2 + VIN/4. With no load the pass gate sits within about 50 mV of VIN, and the room left for the output branch is close to VIN/4, 0.425 V at 1.6 V against 0.507 V at 1.95 V. The folding source, the output chopper switch and XMCB share it. XRPB decides the split, because the folding sources see VIN - V(EA_PB) - V_SG of XMCB and the cascode gets the rest. Its drop, I_PB times R_PB, is PTAT and 0.40 V at this corner, so the folding sources take the largest share when hot.

Commit 796b6eb lengthened XRPB from 40 to 60 um, which lowers EA_PB by 120 mV at ff_hot_low, and widened the cascodes from 24 to 96 um, which lowers their V_SG. Its comment says that XMCB stays saturated at ff_hot with no load. That holds at 1.95 V, but at 1.6 V the room is 82 mV smaller. Commit 41d6dd1 changed only comments, and the EO capacitor of 796b6eb does not move the operating point.

The changes of 796b6eb were backed out, alone and together, in copies of the ff_hot_low no-load deck outside the repository, and the project's circuits were left as they are. The cascodes were cut to two or four of their eight 12 um fingers, XRPB's two extracted segments were shortened, and the tail reference was widened in `lonchop_bias`:

| Change to the run's deck | XMCB V_SD (mV) | XMCB V_DSsat (mV) | XMCB margin (mV) | Least margin (mV) |
|---|---|---|---|---|
| None | 75.3 | 98.8 | -23.5 | -23.5 (XMCB) |
| Tail back to its former size (about 20 uA at tt) | 64.3 | 93.3 | -29.0 | -29.0 (XMCB) |
| Cascodes 48 um | 112.1 | 120.5 | -8.4 | -8.4 (XMCB) |
| Cascodes 24 um | 157.0 | 153.5 | 3.5 | 3.5 (XMCB) |
| XRPB 50 um | 116.5 | 95.2 | 21.2 | 21.2 (XMCB) |
| XRPB 40 um | 164.4 | 94.4 | 69.9 | 44.2 (mirror) |
| All three backed out | 234.1 | 137.8 | 96.3 | 65.8 (folding source) |

The longer XRPB took about 93 mV from the cascode's margin and the wider cascodes about 27 mV. Their V_SG fell by 82 mV, but their V_DSsat fell by 55 mV with it. The smaller tail gave back 6 mV. With all three backed out the least margin is 65.8 mV on a folding source, near the 59.0 mV of b3e52b6, so the cascode was most likely not the limiting device then. The copies keep the new layout's wiring, so that row only approximates b3e52b6.

## What a fix must do

A fix must give XMCB at least 25 mV more V_SD at ff, 1.6 V, 105 C and no load, and more to cover mismatch and the thin margins at ss_hot and ff_hot_res_high. It must also keep the folding sources' V_DS at ss_cold, which the 60 um resistor was added for, because the ss_cold gain, the chopped 10 mA error and the dropout depend on it. A shorter XRPB does the first but gives back part of the second. At 50 um, XMCB has 116.5 mV of V_SD and 21.2 mV of margin at this corner, and the folding sources keep 176 mV. A bias drop that grows less with temperature than I_PB times R_PB, or a driver that sets EO lower at light load, would avoid that trade. Narrower cascodes gain little and bring back the folding-node charge at each chopper swap. After a change you must rerun the crossings, `headroom` at the signed-off corners, `ea_gain`, the chopped 10 mA error and the dropout at ss_cold, and follow the change in the layout.

## Status

Fixed by the driver's VIN divider of twelve units over eight (m = 0.4, PG = 2.04 EO - 0.417 VIN), taken for the loop's rework (design note "Loop crossing over the whole range"), which sets EO lower at light load. The corner-crossing run of commit 3a4ba28 (`make crossings`' benches, schematic with the error amplifier extracted, no mismatch) printed a least `load_saturation` margin of 60.9 mV at ff_hot_low with no load (XMCB) and 75.7 mV for `atest_leak_saturation` there, against -23.5 and -9.9 mV before.
