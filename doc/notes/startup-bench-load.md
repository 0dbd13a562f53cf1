# Start-up bench pulled VOUT below ground

## What was seen

The first start-up waveforms began at -0.65 V on VOUT at every corner.

## Cause

The bench loaded VOUT with an ideal 1 mA current sink, which keeps drawing 1 mA while VIN is still near zero and pulls VOUT down until the junctions at VOUT conduct.

## Fix

The `startup` bench loads VOUT with 1.2 kOhm, which draws 1 mA at 1.2 V and nothing at 0 V.
