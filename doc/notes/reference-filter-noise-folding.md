# Reference noise folding in the sampled filter

## What was seen

The first plan of the reference filter took its noise as a first-order low-pass at the pole f_p = D / (2 pi R_eq C_S). A model of the sampled network (`model/reference_filter.py`, `sampled_density`) gives more. Each sample integrates the reference through R_eq for T_S, so the reference's white noise up to about 1 / T_S folds into the band, and the variance held on C_S is that of a continuous RC with tau = R_eq C_S, 1 / D times more than the low-pass at f_p. With R_eq = 165 kOhm, C_S = 100 pF and D = 2/256, the model (`python3 model/reference_filter.py --r-eq 165e3 --window 200e-9 --current-pa 0 --rest-uvrms 44.2`) gave 47.4 uVrms of reference noise at VOUT against 7.1 uVrms for the low-pass, and a total of 66.0 uVrms with 44.2 uVrms for the rest of the regulator, over the 60 uVrms limit. A time-domain simulation of the switched RC driven by 200 nV/rtHz of white noise, a scratch script that was not kept, gave 25.5 uVrms on C_S against 25.8 from the sampled model.

## Fix

A continuous pole ahead of the sampling switch limits the reference's bandwidth: R_A (100 kOhm) into C_P (29 pF of MIM) at about 50 kHz, then R_F (150 kOhm) to the T-switch. C_P moves by less than 3 % of its difference to C_S during a 400 ns sample and recovers through R_A in about 3 us, so R_eq stays about R_F plus the switches. The window was also made 4 clock periods (D = 1/64), which halves the fold and the shift from the sample charge for a given pole. `python3 model/reference_filter.py --r-eq 160e3 --bandwidth 49.7e3 --charge-fc 0.17 --current-pa 0 --rest-uvrms 44.2` prints a pole of 155 Hz and 13.7 uVrms of sampled reference noise, 12.6 uVrms of kT/C and 48.0 uVrms in all at VOUT. The 44.2 uVrms is the regulator's noise at tt from the clean-clone CI run of commit 3a4ba28, without the filter's buffer.
