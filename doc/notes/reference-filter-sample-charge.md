# Sample charge of the T-switch

## What was seen

Each sample leaves a net charge Q_s on C_S, which shifts C_S by Q_s R_eq / T_S against VREF, the same way as a hold current of Q_s / T. For 0.25 mV at C_S with R_eq = 155 kOhm, Q_s must stay below 0.32 fC with a 200 ns window and 0.65 fC with 400 ns. The switch network was first simulated alone with ideal clock edges and an ideal buffer (ngspice decks of the network, with gmin 1e-15, abstol 1e-15 and reltol 1e-5). These were design aids, and their figures are not sign-off figures:

| Attempt | Change | Q_s at tt |
|---|---|---|
| 1 | S2 a 0.42 um NMOS with a 0.42 um PMOS, half or full size dummy on the C_S side, 0.3 ns edges | 0.37 to 0.53 fC whatever the dummy |
| 2 | S1 closed 2 ns after S2 and opened 2 ns before it | 0.18 fC |
| 3 | As 2, with 3 ns gate edges | 0.07 fC at tt, 0.01 at ss_cold, 0.05 at ff_hot |
| 4 | As 3 made with gates (a delayed copy of SW, S1 = SW and SW delayed, S2 = SW or SW delayed, S3 after S2) and a 2 um S1 and bypass | 0.8 to 1.5 fC |
| 5 | As 4 with S1 at 0.42 um and the bypass moved to the middle node | 0.17 to 0.34 fC |

## Cause

S2 draws its whole channel charge from C_S when it closes, since the middle node is small, but returns only part of it when it opens, and the rest leaves through S1 and R_F. A dummy takes back at each edge what it gave, so it cancels the edges and not the net. A wide S1 made it worse: its channel charge also comes from C_S through S2 and half of it goes out to R_F.

## Fix

The gated sequence of attempts 4 and 5 bought nothing over plain gate drive, so S1 and S2 are driven by SW and SWB directly, S3 by HLD, with the clocking's break-before-make, and the dummy is left out. S1 and S2 are 0.42 um. The bypass is 2 um from VREF to the middle node, where it is static in the filter mode. The window is 4 clock periods, which doubles the charge that 0.25 mV allows. The `reff_block` bench, the block alone in the filter mode with C_S started at VREF and a bandgap's 100 pF behind 10 kOhm, prints the net charge of one sample as `sample_charge_fc`.
