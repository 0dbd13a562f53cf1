# ATEST leakage reference

## What was seen

The first `atest_leak` bench took its reference point with the tester's 1 MOhm still on ATEST, which is the same state as its "ATEST low" point. Any standing leak from FB through the mux was in all three points and cancelled in the differences, so the bench could not see the leak that the row exists for.

## Fix

The reference is now a second regulator in the same deck, `lonchop_core_detached`, whose mux has its VOUT and FB pins on nets of their own and whose ATEST is left open. It is generated from `spice/lonchop_core.sp` by `benches/detach_mux.py` into `benches/core_detached.inc`, and a unit test fails when the committed copy is out of date. The bench compares VOUT of the two regulators with ATEST forced to VSS and to VIN, in both static chopper phases, and the row takes the largest of the four differences.

## Does the bench see a leak into FB

The shunt on the FB T-switch's middle node left out gave 0.07 uV at ff_hot, and the FB T-switch drawn at the VOUT switch's width and 0.15 um length gave 3.5 uV. Neither is a fault that moves the row past 1 mV, so neither is planted. A run with 17 nA drawn from FB by a current source in a copy of the bench (nothing of it kept in the project) printed 1.167 mV at ff_hot, so the bench sees such a leak in full. These runs were made with `signoff sim` on the schematic before the pass-gate driver was changed, with the loop at ff_hot and 0.1 mA still short of regulation.
