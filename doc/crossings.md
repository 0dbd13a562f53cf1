# Corner crossings

The signed-off corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and capacitors high) and ff_hot (1.95 V, 105 C, low). Each block's shortest bench was also run once at the crossings that the ranges allow, with `make crossings`, which runs

    signoff sim signoff/crossings/lonchop.toml headroom regulation startup buffer_dc buffer_ac tbuf_ac atest_leak clkgen --corner ss_hot,ff_cold,ff_hot_low,ff_hot_res_high,ss_cold_res_low --samples 0

The crossings are defined in `signoff/crossings/lonchop.toml`, which CI does not run. The figures below come from that run on commit b3e52b6, with the error amplifier extracted from its layout and every other block from its schematic, and without mismatch.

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
| Mean VOUT error, 1 mA, chopping (mV) | 0.41 | 0.40 | 0.43 | 0.53 | 0.19 | 10 |
| Static VOUT error, worst of no load to 10 mA (mV) | 6.96 | 4.15 | 6.36 | 4.83 | 5.87 | 10 |
| Output-branch saturation margin, least (mV) | 53.6 | 58.1 | 59.0 | 88.1 | 28.5 | 0 |
| EO, least (V) | 0.776 | 1.092 | 0.864 | 1.162 | 0.715 | 0.3 |
| VIN - EO, least (V) | 0.439 | 0.558 | 0.425 | 0.507 | 0.583 | 0.3 |
| Start-up settling (us) | 19.2 | 13.3 | 16.0 | 12.5 | 21.0 | 100 |
| Start-up overshoot (mV) | 0.42 | 11.4 | 0.44 | 0.55 | 0 | 60 |
| Driver swing, low / VIN - high (mV) | within 12.5 in every crossing | | | | | 250 |
| Driver phase margin, least (deg) | 71.4 at ff_hot_low, 10 mA, over every crossing | | | | | 50 |
| Test buffer phase margin, least over FB, PG, bias node (deg) | 79.6 | 75.2 | 72.4 | 80.6 | 77.7 | 50 |
| VOUT shift from ATEST, mux off (mV) | 2.9e-4 | 5.1e-5 | 6.1e-4 | 7.8e-4 | 2.7e-5 | 1 |
| Clock dead time (ns) | 2.32 | 1.05 | 1.43 | 1.82 | 1.82 | 1.2 to 2.4 (design) |

Every row that these benches feed was met at every crossing, so no case was added to `signoff/pending`. The clock generator's dead time at ff_cold, 1.05 ns, is below the 1.2 ns that the design aimed at. The chopper switches of both choppers are still off for about 1 ns there, and `regulation` at ff_cold printed 0.40 mV, so it was left as it is. The loop's phase margin and unity gain (`loop_ac`), dropout and ripple were not run at the crossings.
