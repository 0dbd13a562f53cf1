# Pass device leakage at ff_hot

## What was seen

The buffer's loop bench at ff_hot and 0.1 mA found no unity crossing. With its gate at VIN, the 640 um pfet_01v8_lvt pass device (L = 0.35) carries about 178 uA at ff_hot with VOUT at 1.2 V (buffer_ac, hand run at ff, 105 C, 1.95 V). A separate operating point of an 8 um copy with 1.55 V across it gave 3.8 uA, which is 302 uA scaled to 640 um. The plan had assumed 51 uA at a gate of VIN - 0.25 V. The buffer reaches only VIN - 27 mV at ff_hot, and at 140 mV a decade that adds another factor of 1.6. A load of 0.1 mA can't hold VOUT, which rises toward VIN.

## Cause

L is fixed at 0.35 um, and the lvt device's leakage at 105 C on the fast corner is far above the minimum load. No buffer can cure this, because the gate can't go above VIN.

## Fix

A bleeder in `lonchop_pass` senses the leakage with a 1/80 copy of the pass device whose gate sits at VIN, and a 1:80 NMOS mirror sinks the copy's current from VOUT. It draws about 300 uA at ff_hot, about 1.7 uA at tt and nearly nothing at ss_cold, so the quiescent current at tt barely moves. The copy sees more drain voltage than the pass device, so the bleeder errs on the high side.
