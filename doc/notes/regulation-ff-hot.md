# Regulation error at ff_hot with chopping

## What was seen

At ff_hot and 1 mA the `regulation` bench printed a mean VOUT 25.5 mV above 1.2 V with chopping on, against 5.3 mV with the chopper held in phase 0 (`signoff sim signoff/lonchop.toml regulation --corner ff_hot --at chop=0,1`, schematic). The amplifier output sat at VIN - 0.22 V with chopping and VIN - 0.19 V without. At tt the same bench printed 4.9 mV, and at ss_cold 1.9 mV. The `startup` bench at ff_hot never settles within 12 mV for the same reason.

## Cause

At ff_hot the pass gate for 1 mA is near VIN - 0.2 V, where the amplifier's output-branch folding source and cascode run at a few kT/q of V_DS. There the gain falls to about 34 (open-loop bench of the amplifier, ff_hot), so the static error grows. The 10 MHz ripple that the chopped offset leaves on EO is clipped at the top of that range, so its mean moves down, the pass device conducts more, and the loop answers by raising VOUT. At 0.1 mA the output sits 69 mV below VIN and the amplifier's gain is 2.6 (`loop_ac` at ff_hot, 0.1 mA).

## Status

Closed by the gain-of-two pass-gate driver in `pass-gate-driver.md`. At ff_hot and 1 mA the `regulation` bench now prints 3.9 mV with chopping, and `startup` settles in 13.3 us.
