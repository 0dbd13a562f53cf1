# Lonchop

Lonchop is a 1.2 V, 10 mA low-dropout regulator IP for a SKY130 power-management chip. It regulates VOUT to twice a 0.6 V reference from a 1.6 to 1.95 V input over -40 to 105 C. Its error amplifier is chopped at 10 MHz, with the modulator at the input pair's gates and a current-mode demodulator at the folding nodes, so its untrimmed output error holds under mismatch at 1.6 V. A production tester reaches the regulator through a 4:1 mux onto the ATEST pad.

The design is in progress. The circuits are first-cut transistor schematics, and every figure not yet met stands in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make regulation` | Runs the regulator's main bench at tt (`CORNER=ss_cold` for another corner) |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/` |

The test command is `make test`. CI runs it through `.ci/run`, which installs the Python packages and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, installed on the design machines. It judges every bench against the specification's limits in `signoff/lonchop.limits.toml`, which is a locked copy and is never edited. Only `SIGNOFF PASS`, the last line of a run, is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
