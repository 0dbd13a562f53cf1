# Noise of the reference filter's buffer

## What was seen

The buffer B between C_S and REF is a two-stage Miller amplifier in unity gain: a pfet_01v8_lvt pair of 400/20 um a side in weak inversion, an nfet_01v8_lvt mirror, an NMOS output device that copies the mirror diode, and 29 pF with 200 kOhm of compensation, on 1.39 uA at tt with its 0.25 uA bias. Its systematic offset is within 20 uV at every corner from 1.4 to 1.95 V, its random offset 0.36 mV sigma over 30 samples at ss_cold (worst 1.20 mV), and its phase margin 76 to 84 deg with the 3.6 pF at REF and the chopper's 14.7 nA. These figures come from ngspice runs of the buffer alone (DC, AC with the loop broken and a seeded operating point loop), which are not in the repository. The `reff_noise` bench, the whole block in track with REF loaded as in the core, gives 30.1 uVrms at REF from 10 Hz to 100 kHz at tt, 23.8 at ss_cold and 38.1 at ff_hot (`signoff sim` at the three corners), against 10 uVrms; row `reff_ref_noise` stands in `signoff/pending`.

Placed in a copy of the regulator in front of REF, with REF fed from the VREF pin directly, `ripple` at tt printed 1.34 mVpp and 7.64 mV of chopped error at 10 mA, against 0.23 mVpp and 5.63 mV without it. The likely cause, not confirmed: the chopper's 14.7 nA, which starts with the chopping at t = 0, pulls REF down by about 1.2 mV through the buffer's 26 kHz loop and REF recovers over about 10 us, across the bench's window from 2.95 to 4.95 us.

## Cause

Above the loop's 26 kHz crossing the output stage's own noise, about 80 nV/rtHz, reaches REF unfiltered, and the input pair's thermal noise on its 0.75 uA tail is of the same order. At twice that at VOUT, the buffer alone would take the regulator's noise from 44.2 to about 70 uVrms.

## Status

Open, after this one attempt. About 4 to 5 uA in the buffer, or a larger capacitance at REF with a faster loop, are the ways left. The quiescent current row has 13.7 uA to its limit at tt (86.3 uA in the clean-clone CI run of commit 3a4ba28), so 5 uA would still meet it but not the 10 % margin the design keeps.
