# Corner crossings

The signed-off corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors and capacitors high) and ff_hot (1.95 V, 105 C, low). Each block's shortest bench was also run once at the crossings that the ranges allow, with `make crossings`, which runs

    signoff sim signoff/crossings/lonchop.toml headroom regulation startup buffer_dc buffer_ac tbuf_ac atest_leak clkgen --corner ss_hot,ff_cold,ff_hot_low,ff_hot_res_high,ss_cold_res_low --samples 0

The crossings are defined in `signoff/crossings/lonchop.toml`, which CI does not run. The figures below come from that run on commit 08fc182, with the error amplifier extracted from its layout and every other block from its schematic, and without mismatch. Commit 1b98588 then split the top level for the controller's logic form. A rerun of `make crossings` on the working tree that became commit c899af3 (its circuits and scripts, before its documents were written), whose circuits and crossing benches the later commits keep, printed every figure of the table alike. It took 5 min 55 s of wall time and 31.7 CPU minutes on 8 cores.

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
| Mean VOUT error, 1 mA, chopping (mV) | 0.40 | 0.37 | 0.62 | 0.70 | 0.17 | 10 |
| Static VOUT error, worst of no load to 10 mA (mV) | 7.25 | 4.24 | 6.63 | 5.20 | 5.53 | 10 |
| Output-branch saturation margin, least of no load to 10 mA (mV) | 20.4 | 96.6 | -23.5 (missed) | 30.3 | 90.5 | 0 |
| Output-branch saturation margin, leakage bench at 0.1 mA (mV) | 80.7 | 104.0 | -9.9 (missed) | 43.6 | 99.7 | 0 |
| EO, least (V) | 0.776 | 1.092 | 0.864 | 1.162 | 0.715 | 0.3 |
| VIN - EO, least (V) | 0.439 | 0.558 | 0.425 | 0.507 | 0.583 | 0.3 |
| Start-up settling (us) | 19.1 | 16.5 | 16.0 | 12.5 | 21.1 | 100 |
| Start-up overshoot (mV) | 0.41 | 18.8 | 0.63 | 6.1 | 0 | 60 |
| Driver swing, low / VIN - high (mV) | 8.3 / 12.5 | 10.0 / 6.8 | 11.3 / 10.4 | 10.4 / 8.4 | 8.8 / 12.5 | 250 |
| Driver phase margin, least of 0.1 and 10 mA (deg) | 87.6 | 77.7 | 71.4 | 89.9 | 76.8 | 50 |
| Test buffer phase margin, least over FB, PG, bias node (deg) | 79.6 | 75.2 | 72.1 | 80.5 | 76.3 | 50 |
| VOUT shift from ATEST, mux off (mV) | 2.9e-4 | 5.1e-5 | 6.1e-4 | 7.8e-4 | 2.7e-5 | 1 |
| Clock dead time, shorter of the two (ns) | 2.31 | 1.04 | 1.42 | 1.81 | 1.82 | 1.2 to 2.4 (design) |

Two rows missed at ff_hot_low. With no load the output cascode on the EO side (XMCB) had 75 mV of V_DS against a V_DSsat of 99 mV, so `load_saturation` printed -23.5 mV, and at 0.1 mA `atest_leak_saturation` printed -9.9 mV. The same device has the least margin with no load at ss_hot and ff_hot_res_high. It is not fixed, and the cause is traced in `doc/notes/crossing-saturation.md`.

Every other row was met at every crossing. The clock generator's dead time at ff_cold, 1.04 ns, is below the 1.2 ns that the design aimed at. The chopper switches of both choppers are still off for about 1 ns there, and `regulation` at ff_cold printed 0.37 mV, so it was left as it is. The loop's phase margin and unity gain (`loop_ac`), dropout and ripple were not run at the crossings.
