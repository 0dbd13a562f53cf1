# VOUT reading path too resistive at ss_cold

## What was seen

A hand bench of `lonchop_mux` alone at ss, -40 C and 1.6 V, with 1 uA drawn through ATEST and VOUT selected, measured 2.0 kOhm from VOUT to ATEST. The plan allows 1.6 kOhm for the reading to stay within 2 mV into the tester.

## Cause

At 1.6 V the NMOS halves of the two series transmission gates are off with 1.2 V on them, so the 20 um PMOS halves carried the whole reading.

## Fix

The PMOS halves of the VOUT T-switch are 60 um wide. The same bench then measured 0.94 kOhm, and `atest_read` printed 1.19 mV at ss_cold in the whole `signoff run` of commit 6ab65ed.
