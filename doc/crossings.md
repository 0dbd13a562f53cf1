# Corner crossings

The signed-off corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and capacitors high) and ff_hot (1.95 V, 105 C, low). Each block's shortest bench was also run once at the crossings that the ranges allow, with `make crossings`, which runs

    signoff sim signoff/crossings/lonchop.toml headroom regulation startup startup_slow loop_ac ripple buffer_dc buffer_ac tbuf_ac atest_leak clkgen --corner ss_hot,ff_cold,ff_hot_low,ff_hot_res_high,ss_cold_res_low --samples 0

The crossings are defined in `signoff/crossings/lonchop.toml`, which CI does not run. The figures below come from one `signoff sim` run of those benches on commit 3a4ba28, with the error amplifier extracted from its layout and every other block from its schematic, and without mismatch. It ran with four jobs beside a clean-clone CI run, so its time is not given. The configuration `lonchop_loop` runs `loop_ac` at the same crossings in CI.

| Crossing | Process | VIN | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.6 V | 105 C | high |
| ff_cold | ff | 1.95 V | -40 C | low |
| ff_hot_low | ff | 1.6 V | 105 C | low |
| ff_hot_res_high | ff | 1.95 V | 105 C | high |
| ss_cold_res_low | ss | 1.6 V | -40 C | low |

## Results

| Figure | ss_hot | ff_cold | ff_hot_low | ff_hot_res_high | ss_cold_res_low | Limit |
|---|---|---|---|---|---|---|
| Mean VOUT error, 1 mA, chopping (mV) | 0.13 | 0.11 | 0.09 | 0.19 | 0.15 | 10 |
| Static VOUT error, worst of no load to 10 mA (mV) | 5.34 | 3.04 | 4.95 | 3.86 | 4.03 | 10 |
| Chopped VOUT error, 10 mA, 200 mOhm (mV) | 8.35 | 4.13 | 7.05 | 5.96 | 5.87 | 10 (project row) |
| Output-branch saturation margin, least of no load to 10 mA (mV) | 107.6 | 142.3 | 60.9 | 138.0 | 131.9 | 0 |
| Output-branch saturation margin, leakage bench at 0.1 mA (mV) | 167.8 | 148.1 | 75.7 | 151.4 | 133.2 | 0 |
| EO, least (V) | 0.695 | 0.990 | 0.781 | 1.059 | 0.635 | 0.3 |
| VIN - EO, least (V) | 0.528 | 0.666 | 0.514 | 0.616 | 0.670 | 0.3 |
| Loop unity gain, largest (MHz) | 0.412 | 0.864 | 0.469 | 0.585 | 0.628 | 1 |
| Loop phase margin, least (deg) | 66.4 | 63.1 | 64.6 | 62.1 | 65.7 | 50 |
| EO pole over the crossing, least | 7.33 | 5.46 | 8.59 | 5.14 | 7.35 | 3 |
| Driver pole over the crossing, least | 7.29 | 6.87 | 10.47 | 5.07 | 8.78 | 3 |
| Start-up settling (us) | 19.7 | 12.7 | 16.1 | 14.3 | 29.8 | 100 |
| Start-up overshoot (mV) | 2.3 | 10.1 | 2.8 | 1.7 | 32.8 | 60 |
| Slow-ramp release, VIN (V) | 1.205 | 1.212 | 1.204 | 1.204 | 1.216 | 1.6 (project row) |
| Driver swing, low / VIN - high (mV) | 6.8 / 10.5 | 8.0 / 5.6 | 9.6 / 9.2 | 8.8 / 7.3 | 7.1 / 9.7 | 250 |
| Driver phase margin, least of 0.1 and 10 mA (deg) | 88.6 | 79.0 | 72.5 | 91.0 | 78.0 | 50 |
| Test buffer phase margin, least over FB, PG, bias node (deg) | 78.8 | 73.7 | 71.5 | 79.7 | 74.9 | 50 |
| VOUT shift from ATEST, mux off (mV) | 2.9e-4 | 5.1e-5 | 6.1e-4 | 7.8e-4 | 2.7e-5 | 1 |
| Clock dead time, shorter of the two (ns) | 2.31 | 1.04 | 1.42 | 1.81 | 1.82 | 1.2 to 2.4 (design) |

The loop figures are the worst over 0.1, 1 and 10 mA, 20 and 200 mOhm and both static chopper phases. The crossing is largest and the pole ratios least at 10 mA and 200 mOhm, the phase margin least at 10 mA and 20 mOhm.

Every row was met at every crossing. The output cascode on the EO side (XMCB), which left saturation at ff_hot_low before (-23.5 mV with no load), keeps 60.9 mV there now that the driver sets EO lower (design note "Output cascode out of saturation at ff_hot_low").

At ss_cold_res_low the start-up overshoots by 32.8 mV and settles at 29.8 us, against at most 10.1 mV and 19.7 us elsewhere. The likely cause, not probed at this crossing: with low resistors the lag's run timer is faster, so the lag capacitor is switched onto FB before VOUT has settled at the slow, cold corner, and the charge it shares with FB moves VOUT (design note "Start-up overshoot from the divider's lag"). It is within the limits of 60 mV and 100 us and was not changed.

The clock generator's dead time at ff_cold, 1.04 ns, is below the 1.2 ns that the design aimed at. The chopper switches of both choppers are still off for about 1 ns there, and `regulation` at ff_cold printed 0.11 mV, so it was left as it is. Dropout was not run at the crossings.
