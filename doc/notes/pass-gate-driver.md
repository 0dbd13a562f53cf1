# Pass-gate driver with a gain of two

## What was seen

With the unity-gain buffer, EO had to sit where the pass gate sits. At ff_hot that is VIN - 0.19 V at 1 mA and VIN - 0.04 to 0.06 V at 0.1 mA and below, and at tt with no load it is VIN - 0.10 V. The amplifier's output branch (folding source, output chopper, PMOS cascode) needs about 0.25 V below VIN, so it left saturation there. At ff_hot and 1 mA the `regulation` bench printed 25.5 mV, the amplifier's gain fell to 21 at 1 mA and 2.6 at 0.1 mA, and `startup` never settled at ff_hot. No bias current can give back that headroom.

## Fix

`lonchop_drv` replaces the unity-gain buffer between EO and the pass gate. It is a copy of the buffer's two-stage amplifier in a non-inverting stage with a gain of two about VIN/2:

PG = EO + (EO - VIN/2)

so the full pass-gate range from VSS to VIN maps onto EO within VIN/4 to 3 VIN/4. The replica of the pass device has moved into the driver, and V_R is taken through a copy of the same network (V_REP = VR + (VR - VIN/2)). When EO equals VR, the driver puts out the replica's gate voltage and the amplifier sources almost no current into R_EA at 1 mA.

| Part | Value |
|---|---|
| Gain G | 2 |
| Feedback network | arms of ten 0.35 x 60 um res_high_po units to VIN and VSS (0.61 MOhm each at tt), R2 of five units, 0.08 pF across R2 |
| V_R network | a copy of the feedback network from the replica node to VR, 155 kOhm Thevenin |
| R_EA | two units (was six) in series with the V_R network, amplifier gain 49 to 61; later three 50 um segments, see "Chopped gain at 10 mA and near dropout" |
| Replica sink | 2.5 uA in `lonchop_bias`; the V_R network draws 0.3 to 1.3 uA more from the replica node |
| NMOS cascode bias | 4 uA in `lonchop_bias` (was 2 uA) |

The ports of `lonchop_drv` are these. `lonchop_core` ties PG to PGF, and `buffer_ac` opens the driver's own loop between them with a Tian probe.

| Port | Function |
|---|---|
| VIN, VSS | Supply |
| EO | Input, the amplifier output |
| PG | Output stage, to the pass gate |
| PGF | Top of the feedback resistor R2 |
| VR | V_R, the bottom of R_EA in `lonchop_ea` |
| IB | 2 uA bias input, from BUF_IB of `lonchop_bias` |
| IREP | Replica node, sunk by EA_REP of `lonchop_bias` |

The gain times G is 98 to 122, above the old 78. A first sizing near 87 left 8.6 mV of static error at tt with no load and 8.2 mV at ss_cold and 10 mA (hand operating points), because the pass gate moves 0.3 to 0.4 V away from V_R at the ends of the load range. The unity gain of the regulator's loop stays at or below 0.80 MHz. The bias of the amplifier's NMOS mirror was raised because its bottom devices were out of saturation at ff_hot by 70 to 100 mV, with the old buffer as well.

## Results

These figures are from the schematic, each from `signoff sim signoff/lonchop.toml BENCH --corner tt,ss_cold,ff_hot` on the branch `drv`.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Mean VOUT error, 1 mA, chopping (mV) | 2.77 | 0.19 | 3.91 | regulation |
| VOUT error, static phase, no load / 0.1 / 1 / 10 mA (mV) | 6.1 / 3.8 / 0.7 / -6.0 | 5.7 / 2.9 / -0.1 / -6.8 | 3.6 / 3.2 / 1.1 / -5.6 | dc_error, `--samples 0 --at iload=...` |
| VIN - EO, least over no load to 10 mA (V) | 0.50 | 0.58 | 0.51 | loop_ac |
| EO, least (V), at 10 mA | 0.96 | 0.72 | 1.16 | loop_ac |
| Folding-source and cascode margin, least (V) | 0.045 / 0.28 | 0.038 / 0.41 | 0.057 / 0.22 | loop_ac |
| Phase margin, least (deg) | 67.5 | 65.6 | 70.1 | loop_ac |
| Unity-gain frequency, most (MHz) | 0.80 | 0.71 | 0.80 | loop_ac |
| Start-up settling (us) | 16.2 | 24.0 | 13.3 | startup |
| Dropout, worst of -40, 27, 105 C (mV) | 128 | 137 | 126 | dropout |
| Driver swing, low and VIN - high (mV) | 9.3 / 9.2 | 6.5 / 12.1 | 13.7 / 8.7 | buffer_dc |
| Driver phase margin, 0.1 and 10 mA (deg) | 97.4 / 83.1 | 106.5 / 94.8 | 91.6 / 72.9 | buffer_ac |
| Chopping ripple, worst of 10 (mVpp) | 0.72 | 0.68 | 0.64 | ripple |

The quiescent current at tt is 80.9 uA (iq), up from 73.6 uA. The networks draw about 3 uA, the doubled cascode bias 2 uA, and the feedback resistor about 1.3 uA more through the driver's output stage. The untrimmed error at ss_cold is 2.25 mV, worst of 30 (dc_error), and the ATEST shift at ff_hot is 4e-8 mV (atest_leak).

The NMOS mirror and the cascode XMCA are not printed by any bench. Hand operating points at every corner and load (scratch decks, not sign-off figures) give at least 0.089 V of saturation margin for the mirror's bottom devices (ff_hot, 10 mA) and 0.75 V for XMCA.

## Open

At 10 mA, chopping moves VOUT by -13 mV at tt (to -19.2 mV) and -9 mV at ff_hot (to -14.7 mV) from the static phase (`regulation --at iload=1e-2`). The old design showed -27.4 and -19.5 mV there. In a hand transient at tt, FB sat 3.8 mV above VOUT/2 and REF sagged 0.9 mV, so about 95 nA flows from the input chopper into FB. This is the chopping residual of review finding C2, and it grows with the load. The `regulation` rows at 1 mA are met.

The `regulation` bench does not settle at no load or 0.1 mA in its 20 us window with chopping, so those loads are quoted only in a static phase.
