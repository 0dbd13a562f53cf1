# Lonchop

Lonchop is a 1.2 V, 10 mA low-dropout regulator IP for a SKY130 power-management chip. It regulates VOUT to twice a 0.6 V reference from a 1.6 to 1.95 V input over -40 to 105 C, into 470 nF with 20 to 200 mOhm of ESR. Its error amplifier is chopped at 10 MHz, with the modulator at the input pair's gates and a current-mode demodulator at the low-impedance folding nodes, so no switch sits on the amplifier's output and the untrimmed output error holds under mismatch at 1.6 V. A production tester reaches the regulator through a 4:1 mux onto the ATEST pad.

Every analog block is a transistor schematic on the SKY130 PDK, and the error amplifier is also laid out and simulated from its extracted netlist in every regulator bench. The test controller is SystemVerilog, taken through the stock OpenROAD flow to a routed sky130_fd_sc_hd block, and simulated from its routed netlist in two forms: in transistors from the kit's cell SPICE in the power-up bench of the test pins, and as logic in Icarus, inside ngspice through `d_cosim`, in the other benches that use the test mode. A Python model of error and noise takes its parameters from block simulations at each corner. Every figure not yet met stands in `signoff/pending`.

The project needs the `signoff` command, which is installed on the design machines and is not part of this repository. Only `SIGNOFF PASS`, the last line of a run, is signed off.

```
            +------------------------------ lonchop_ea -------------------------------+
VREF --Rs-->| CH1 (gates, equalized in the dead time) -> nfet_01v8_lvt pair ->       |
FB -------->| folding nodes -> CH2 -> PMOS cascodes -> NMOS mirror -> EO, R_EA to VR |
            +--------------------------------------+----------------------------------+
                                                   | EO                 ^ VR
                  lonchop_drv: PG = 2.04 EO - 0.417 VIN, and VR from a pass-device replica
                                    at its 1 mA density through a scaled copy of that network
                                                   | PG
VIN --------------------------------- lonchop_pass (640 um pfet_01v8_lvt, L 0.35) --- VOUT
                                                                                    |
FB <------ lonchop_div (res_high_po 1:1, MIM lag) <---- SENSE <---------------------+
CLK -Rs-> lonchop_clkgen -> P1/P2 and complements to CH1 and CH2; CHOP_DIS holds P1
IBIAS --> lonchop_bias -> constant-gm core for the EA, flat mirrors, bias test node BT
VOUT ------------------------------- T-switch ---------+
FB, PG, BT -> T-switches -> lonchop_buf (test) --------+-> series resistor -> clamps -> ATEST
                                 ^ MUX_EN, SEL1, SEL0
TSCK, TSDI, RST_N -> lonchop_pulldown -> lonchop_tctl (key 0xA5) -> MUX_EN, SEL, CHOP_DIS
```

## Blocks

| Block | File | Content |
|---|---|---|
| Error amplifier | `spice/lonchop_ea.sp` | Input chopper with a gate equalizer, lvt pair in weak inversion, PMOS folding sources, current-mode demodulator, PMOS cascodes, NMOS cascode mirror, R_EA to VR |
| Pass-gate driver | `spice/lonchop_drv.sp` | Two-stage amplifier with a gain of 2.04 about 0.2 VIN, the pass-device replica and the VR network |
| Clock generator | `spice/lonchop_clkgen.sp` | Input gate, cross-coupled NORs with RC-delayed pull-ups for 1.2 to 2.4 ns of dead time, CHOP_DIS holds P1 |
| Test buffer | `spice/lonchop_buf.sp` | Two-stage Miller amplifier with complementary lvt input pairs, EN powers it down |
| Pass device | `spice/lonchop_pass.sp` | 640 um pfet_01v8_lvt in 1 um fingers, and a leakage bleeder for ff_hot |
| Divider | `spice/lonchop_div.sp` | Two strings of ten 2.85 x 70 um res_high_po segments, 10.9 pF across each, and 21.8 pF more on FB for a lag in the ratio, held at REF through the start-up and switched onto FB by an RC timer on VIN |
| Bias | `spice/lonchop_bias.sp` | Flat mirrors from the 1 uA input, constant-gm core with a start-up released by the core's current, bias test node |
| Test mux | `spice/lonchop_mux.sp` | Decoder, break-before-make drivers, T-switches shunted when off, series res_high_po (and 1.7 kOhm more on the buffered path), MOS clamps |
| Pull-downs | `spice/lonchop_pulldown.sp` | Poly resistors to VSS on RST_N, TSCK, TSDI and the four command nets |
| Reference filter | `spice/lonchop_reff.sp` | Pre-filter, R_F and a T-switch onto a 100 pF hold capacitor sampled for 4 of every 256 clock periods, a unity-gain buffer to REF, a clock-present detector and an eight-bit counter in transistors. Simulated alone (`reff_block`), and not yet placed in the core |
| Test controller | `rtl/lonchop_tctl.sv` | Frame shift register, bit counter, key compare and command register, routed by `flow/flow.sh`; its SPICE is written to `build/flow/lonchop_tctl.sp`, and its logic form for `d_cosim` (`flow/tctl_logic.py`) to `build/flow/lonchop_tctl_logic.sp` and `.vvp` |
| Core | `spice/lonchop_core.sp` | The analog blocks wired, 3.6 pF at VREF, with the controller's four command nets as ports |
| Top | `spice/lonchop.sp` | `lonchop_core`, the pull-downs and the controller, with the pins of the datasheet |
| Model | `model/` | Output error and noise from block simulations (`model/equations.py`, `model/bench.py`) |

The datasheet is `doc/datasheet.md`, the design review table `doc/design_review.rst`, the corner crossings `doc/crossings.md`, and the design failures met so far are in `doc/notes/`.

## Results

Every figure below is from the clean-clone CI run of commit 929f6be (`.ci/run`, which runs `signoff run` on the three configurations), and is the worst over the tt, ss_cold and ff_hot corners that the row runs at, or over those and the five corner crossings where the row says eight corners. The error amplifier is simulated from its extracted layout and every other block from its schematic. The noise and model rows come from the model, and the controller rows from its logic simulation and timing, but the comparison of its two forms, which is an ngspice run. The datasheet gives the conditions and the margin of each row.

| Row | Condition | Figure | Limit | Status |
|---|---|---|---|---|
| Mean VOUT error | 1 mA, chopping, every corner | 0.38 mV (ff_hot) | 10 mV | met |
| Untrimmed error | 1 mA, ss_cold, worst of 30 samples | 3.47 mV | 10 mV | met |
| Dropout | 10 mA, every corner and temperature, larger of static and chopped | 217.1 mV (ss_cold, -40 C, chopped) | 250 mV | met |
| Phase margin | 0.1 to 10 mA, 20 and 200 mOhm, both phases, eight corners | 62.1 deg (ff_hot_res_high, 10 mA, 20 mOhm) | 50 deg | met |
| Unity-gain frequency | the same | 0.864 MHz (ff_cold, 10 mA) | 1 MHz | met |
| EO and driver poles over the crossing | the same | 5.14 and 5.07 (ff_hot_res_high, 10 mA) | 3 | met |
| Chopping ripple | 10 mA, 200 mOhm, worst of 10 samples | 1.18 mVpp (ss_cold) | 3 mVpp | met |
| Chopped VOUT error at 10 mA (project row) | 200 mOhm, no mismatch | 6.23 mV (ss_cold) | 10 mV | met |
| ATEST leakage | ff_hot, mux off, ATEST at either rail | 5.9e-4 mV | 1 mV | met |
| Quiescent current | tt, no load, chopping, VIN current | 86.3 uA | 100 uA | met |
| Start-up settling | 10 us VIN ramp | 20.0 us (ss_cold) | 100 us | met |
| Slow-ramp release (project row) | 4 ms ramp, chopper static, ss_cold also over 10 samples | 1.221 V (ss_cold sample 3) | 1.6 V | met |
| Driver swing, low and high | pass gate as load | 0.011 V and 0.009 V | 0.25 V | met |
| Driver phase margin | 0.1 and 10 mA | 74.2 deg | 50 deg | met |
| Amplifier gain, extracted | static phases, alone, `lonchop_ea.toml` | 38.45 dB (ss_cold) | 34 dB | met |
| Spread, chopped and held | ss_cold, sigma of 30, held through the test mode | 1.65 and 2.85 mV | ratio above 1 | met (1.73) |
| Undershoot (stretch) | 0.1 to 10 mA, 1 us edge | 11.9 mV (ss_cold) | 50 mV | met |
| ATEST reading of VOUT (stretch) | 20 us, 1 MOhm and 50 pF | 1.19 mV (ss_cold) | 2 mV | met |
| Buffered ATEST reading (stretch) | FB, pass gate, bias node, tt | 5.11 mV (pass gate) | 2 mV | missed |
| Reference filter alone (project rows) | filter mode, CLK stopped for 30 us; operating point with CLK static | back in track 0.83 us after the stop (ss_cold), C_S within 0.018 mV of VREF (ff_hot), 0.0064 uV at the operating point; 0.17 to 0.24 fC a sample | 5 us, 0.25 mV, 10 uV | met |
| Noise (model, estimate) | 10 mA, 10 Hz to 100 kHz, chopper static, pair flicker removed | 44.2 uVrms (tt) | 60 uVrms | met |
| Model agreement | 1 mA, model against transistors | 0.00063 mV (ff_hot) | 1 mV | met |
| Controller bench | RTL and routed netlist, 4786 checks | 0 failures | 0 | met |
| Controller reset | RTL and routed netlist in Icarus | 0 unknown outputs | 0 | met |
| Controller flow | routed, slow and fast corners, 5% derate | 0 violations, least slack 0.197 ns (hold, fast) | 0, 0 ns | met |
| Chopper held through the test mode | frame through the controller as logic, clock running after it | 1.0e-7 V of phase swing (ff_hot) | 0.16 V | met |
| Mux selection through the test mode | frames through the controller as logic for BT and FB, and for PG and VOUT, each followed by a wrong key | no wrong selection, mux off to 0.16 mV after the wrong key | 0 | met |
| Command nets at power-up | 10 us VIN ramp, RST_N, TSCK and TSDI open, controller in transistors | 1.8 mV (ff_hot) | 0.16 V | met |
| Controller logic known | every run of the three benches with the controller as logic | no x or z on a pin or command driver | 0 | met |
| Controller in both forms | one frame at tt, command nets 45 ns after each TSCK edge, transistors against logic | 7.1e-17 V | 0.16 V | met |

## Commands

| Command | What it does |
|---|---|
| `make regulation` | Runs the regulator's main bench at tt (`CORNER=ss_cold` for another corner) |
| `make ea_open` | Runs the error amplifier's own open-loop bench by hand |
| `make layout` | Draws the error amplifier's layout into `build/layout/lonchop_ea.gds` |
| `make layout_png` | Redraws `doc/lonchop_ea_layout.png` from that GDS |
| `make flow` | Runs the controller through the stock flow into `build/flow`, writes its SPICE netlist and compiles its logic form for `d_cosim` |
| `make controller_sim` | Runs the controller's bench, reset test and timing bench at tt |
| `make tctl` | Shifts one frame into the routed controller alone in ngspice |
| `make crossings` | Runs each block's shortest bench at the corner crossings, outside CI |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make ci_profile` | Prints the CPU time of each bench, check and fault from `build/signoff` after a run |

The test command is `make test`. CI runs it through `.ci/run`, which installs the Python packages (pytest, numpy, scipy, matplotlib), checks that the tools are on the path and prints `signoff/pending`. `make test` builds the amplifier's layout and the routed controller before `signoff run`. The clean-clone CI run of commit 929f6be, with an empty HOME and the machine to itself, ended with SIGNOFF PASS for `lonchop`, `lonchop_ea` and `lonchop_loop` and exited with 0. It took 27.6 minutes of wall time and 178.7 CPU minutes on 8 cores, and its longest simulation 6.8 minutes (`startup_pins` at ff_hot), within CI's budget of 30 minutes, 200 CPU minutes and 10 minutes a simulation. The run of commit dde35b5, which adds the reference filter's noise bench, took 25.2 minutes and 164.6 CPU minutes and ended with SIGNOFF OPEN for `lonchop`, whose one failing row, the filter's noise at REF, stands in `signoff/pending`, and SIGNOFF PASS for the other two. The profile, and the CPU time that the work still to come may take, are in `doc/ci_profile.md`. The three benches that shift frames into the controller run it as logic, and only the power-up bench of the test pins solves its cells in transistors.

## Layout

The error amplifier's layout is drawn by `layout/lonchop_ea.tcl`, a Magic script that places the kit's device generators in rows, joins each row's columns and gates to metal 2 straps, and joins the rows with vertical metal 3 trunks. Each group of devices is one short `row` or `resistor` call, so you can follow a change to `spice/lonchop_ea.sp` by editing its nets, fingers or segment count.

The NMOS devices and the resistors sit in one VSS guard ring, and the PMOS devices in one VIN ring over a single n-well, with tap strips between the tall rows. The input pair is drawn in two cross-coupled rows of 14 fingers (ABBA over BAAB) with VSS dummies, and the folding sources and bias units as two-finger units, A B A P B A B over B A B P A B A, with VIN dummies. Both choppers are mirrored about the pair's axis. The gate equalizer sits beside the input chopper. Some devices are drawn in narrower fingers than the schematic gives, with the same total width: the tail mirror (5 um), the mirror's bottom devices (2 um) and the PMOS cascodes (12 um).

The estimated wire loads are removed from the schematic, because the extracted netlist carries the real ones. Its wiring on the folding nodes DA and DB is about 68 fF each, against the 10 fF that was estimated, and most of it lies beside the folding sources' gates.

| Check | Result |
|---|---|
| DRC, KLayout and Magic's full rules | no violation |
| LVS | 45 devices and 13 ports match |
| Extraction | 770.5 fF of wiring |
| Area | 7492 um^2 |

You can run the checks with `make layout` and then `signoff run signoff/lonchop_ea.toml --only drc,lvs,pex`, and write the extracted netlist to `build/extracted/lonchop_ea.spice` with `signoff extract signoff/lonchop_ea.toml lonchop_ea`. `signoff/lonchop_ea.toml` holds the amplifier's gain bench (`ea_gain`) on the extracted netlist, and `signoff/lonchop.toml` simulates the extracted amplifier in every regulator bench.

![Error amplifier layout](doc/lonchop_ea_layout.png)

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and is not part of this repository. It runs the benches in `benches/` at the tt, ss_cold and ff_hot corners, with fixed-seed mismatch where a row asks for it, and judges every figure against the specification's limits in `signoff/lonchop.limits.toml`. That file is a locked copy and is never edited. Only `SIGNOFF PASS`, the last line of a run, is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
