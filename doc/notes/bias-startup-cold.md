# Constant-gm core held in its start-up state when cold

## What was seen

The first `dropout` run at tt printed 808 mV at -40 C. An operating point of that deck at VIN = 1.6 V and 10 mA showed VOUT at 0.80 V, the start-up node SUP at 1.58 V, and PCORE pulled down to NCORE (0.42 V), so the core and every mirror from it ran far above their design currents.

## Cause

The start-up sense device XMS2 was a 4/1 lvt NMOS against a 0.25 uA pull-up. At -40 C and NCORE of 0.42 V it could not pull SUP low, so XMS3 stayed on and tied PCORE to NCORE. That is a second stable state of the core.

## Fix

XMS2 is now 20/0.5, four times the W/L of the core diode, and the pull-up XMS1 is a 0.42/8 copy of the flat reference (about 50 nA). XMS3 is a weak 0.42/2 device. The rerun of `dropout` at tt printed 152, 142 and 157 mV at -40, 27 and 105 C.
