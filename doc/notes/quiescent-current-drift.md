# Quiescent current and the no-load drift of VOUT

## What was seen

The first `iq` run at tt averaged 228 uA of VIN current at no load, against a 72 uA operating point of the same circuit. VOUT rose by about 0.3 mV/us through the averaging window.

## Cause

At no load the loop crosses unity near 2 kHz, so it settles over milliseconds, and the bench starts from the operating point in a static chopper phase. Once chopping starts, the ripple on the pass gate near the top of its range lifts the mean pass current. The difference charges the 470 nF load, and 154 uA of the 228 uA was that charging current.

## Fix

The `iq` bench measures ground current: the VIN current less the current into the load capacitor, through an ammeter in series with it. It also prints the raw VIN current (`vin_current_ua`), the capacitor's share and the VOUT drift. At tt it printed 73.6 uA against the 100 uA limit. The rise of VOUT at no load is a real effect of the regulator, and the datasheet states it.

## Later fix

The ground-current definition was dropped once the pass-gate driver and the chopper's input network were in, because the specification's row is the VIN current with the 1 uA bias. The no-load loop crosses unity near 10 kHz, so the `iq` transient now runs 100 us from the static operating point and averages the last 10 us. In the whole `signoff run` of commit ae7b35a it printed 93.5 uA at tt, with 1.4 uA still charging the load capacitor (row `iq_settled`, at most 5 uA) and VOUT 6.8 mV above 1.2 V.
