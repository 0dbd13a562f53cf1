# Test controller

The test controller `lonchop_tctl` puts the regulator into a test mode from a 16-bit frame shifted in on TSDI with TSCK. It runs on VIN and is built from sky130_fd_sc_hd cells by the stock OpenROAD flow. The RTL is `rtl/lonchop_tctl.sv`.

## Ports

| Port | Direction | Function |
|---|---|---|
| rst_n | input | Asynchronous reset, active low. Clears the bit counter, the shift register and the command register |
| tsck | input | Shift clock, up to 10 MHz |
| tsdi | input | Frame data, sampled on the rising edge of TSCK |
| mux_en | output | Test mux enable |
| sel[1:0] | output | Test mux select |
| chop_dis | output | Holds the chopper in one phase |

In SPICE the ports are `VIN VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS`.

## Frame

A frame is 16 bits, MSB first. The tester changes TSDI on the falling edge of TSCK.

| Bits | Field | Value |
|---|---|---|
| 15 | MUX_EN | command |
| 14:13 | SEL[1:0] | command |
| 12 | CHOP_DIS | command |
| 11:8 | reserved | 0000 |
| 7:0 | key | 0xA5, bit 0 shifted last |

A 4-bit counter marks every 16th rising edge after reset as the frame end. Only there is the command register loaded, with bits 15:12 when the key and the reserved bits match, and with zero (mission mode) for any other frame. Between frame ends the outputs hold their value. On the frame end the 16th bit is taken straight from TSDI, so the shift register has 15 stages.

Because the key comes last, one extra or one missing TSCK edge anywhere in the frame moves the key out of place, and the frame gives mission mode or the command sent. A missing edge leaves the frame open, so the register keeps its old value until the next edge closes the frame. You should therefore pulse RST_N before a frame, which also puts the counter back in step after a glitch.

## Reset

RST_N is held low by a weak pull-down in the analog part, so the controller is in reset from power-up and leaves it only when the tester drives RST_N high. In an RTL simulation a reset that is low from time zero has no falling edge, so the benches start RST_N unknown and drive it low after 1 ns. The gate-level cell models reset on the level.

## Benches

| Bench | Command | What it does |
|---|---|---|
| controller_sim | `tb/run_bench.sh tctl_tb checks failures` | `tb/tctl_tb.sv` in Icarus on the RTL and on the routed netlist with the kit's cell models. A reference model in the testbench decodes the bits sampled since reset. It checks key entry of all 16 commands, single-bit errors in every key bit and six wrong keys, every reserved bit, short and long frames, one extra and one missing edge at every position for every command, and RST_N during a frame |
| controller_reset | `tb/run_bench.sh tctl_reset_tb unknown_outputs wrong_outputs` | `tb/tctl_reset_tb.sv` on both levels. Counts output bits that are x or z from power-up with unknown inputs, through clocking in reset, release, a frame, and a second reset in a frame |
| controller_flow | `python3 tb/controller_flow.py` | Adds the detailed router's violation count to that of the stock KLayout deck on `6_final.gds`, then runs OpenSTA (`tb/flow_sta.tcl`) on `6_final.v` with `6_final.spef`, one corner at a time, with the derate of 0.95 early and 1.05 late |

Both simulation benches need the routed netlist, so run `make flow` first. Each fails when a simulator can't compile or prints no count, and the flow bench fails on a missing file or an unparsed report. To run them at the typical corner, use:

    signoff sim signoff/lonchop.toml controller_sim controller_reset controller_flow --corner tt -j 2 --out build/tctl_sim

The planted fault `tests/faults/key_bit_ignored.patch` makes the key compare ignore bit 0. Applied to a copy of the project with its build, the `controller_sim` bench printed `failures = 63`, all from the RTL, because the fault does not rebuild the netlist.

## Flow

`flow/flow.sh` (or `make flow`) runs the stock flow with `flow/config.mk` and `flow/constraint.sdc` into `build/flow`, including its KLayout DRC, then writes `build/flow/lonchop_tctl.sp` from OpenROAD's `write_cdl` and `flow/cdl_spice.py`. The flow repairs timing at ss_100C_1v60 and ff_n40C_1v95 after the clock tree is built (`flow/post_cts.tcl`), with a hold margin of 0.2 ns.

The constraints take a 100 ns TSCK period, TSDI and RST_N launched from the falling edge with 10 ns of tester skew, 2 ns input edges, and 20 fF on each output with a 20 ns output budget. The 1 ns clock uncertainty applies to setup only. RST_N is timed as if it were released with TSCK low.

These are the figures of the run of `make flow` on the committed configuration, followed by the three benches.

| Figure | Value |
|---|---|
| Cells in the netlist | 68 (23 dfrtp_1, 17 repair buffers, 4 clock buffers, 24 logic) |
| Taps and fillers, left out of `6_final.v` | 30 and 218 |
| Die | 53.8 um x 53.8 um, 991 um^2 of cells, 41 % utilization |
| Flow run time, with the KLayout DRC | 78 s with 2 cores |
| Violations after detailed routing, and in KLayout | 0 and 0 |
| Setup / hold slack, ss_100C_1v60 | 37.93 ns / 0.730 ns |
| Setup / hold slack, ff_n40C_1v95 | 38.41 ns / 0.197 ns |
| controller_sim | 4786 checks (2393 on each level), 0 failures |
| controller_reset | 0 unknown outputs on either level, 42 checks each |

## SPICE netlist

OpenROAD's `write_cdl` (`flow/write_cdl.tcl`) writes the routed database `6_final.odb` with its power pins, taking each cell's pin order from the platform's CDL masters (`$FLOW_HOME/platforms/sky130hd/cdl/sky130hd.cdl`). Those masters list the pins of every cell in the same order as the kit's `sky130_fd_sc_hd.spice`, which was compared once for the whole library. `flow/cdl_spice.py` then makes three changes that ngspice and `lonchop.sp` need: VDD becomes VIN, escaped bus bits and other characters outside `[A-Za-z0-9_]` in instance and net names become underscores (`count_q\[1\]` becomes `count_q_1`, `sel[0]` the port SEL0), and the ports are put in the order that `lonchop.sp` instantiates. It stops with an error on a missing or extra port, a line that is not an instance, or two names that would become one. The tests are in `tests/test_cdl_spice.py`.

The netlist holds the 68 cells of `6_final.v` and the 30 tap cells, whose kit subcircuits are empty. `make tctl` printed the same figures from it as from the earlier netlist, which was converted from `6_final.v`, to within 2e-5 of each figure (the instances come in another order).

The gate-level benches printed the same figures from both netlists, run with `signoff sim signoff/lonchop.toml BENCH --corner tt` on the circuits and benches of commit 2761e2c, once with each netlist (`dc_error_unchopped` with `--samples 3`, the others with `--samples 0`):

| Bench | Figure | Earlier netlist | write_cdl netlist |
|---|---|---|---|
| `dc_error_unchopped`, samples 1 to 3 | offset_mv | 1.27356, 4.27150, 0.676161 | 1.27356, 4.27150, 0.676161 |
| `startup_pins` | command_max_v | 0.00161092 V | 0.00161092 V |
| `mux_select` | wrong_selects, off_level_v | 0, 5.58048e-07 V | 0, 5.58048e-07 V |
| `atest_read`, select 0 to 3 | error_mv | 0.85768, 1.6105, 6.0225, 1.0327 | 0.85768, 1.6105, 6.0225, 1.0327 |

The clock-phase swing of `dc_error_unchopped` (4.7e-8 to 8.6e-8 V) differs between the two in the second digit, which is numerical noise far under its 0.16 V limit.

Tie cells (conb_1) would be kept. Their resistors are `sky130_fd_pr__res_generic_po`, which the kit's combined models (`libs.tech/combined/sky130.lib.spice`) don't define, so such a netlist would not load and every gate-level bench would fail. The routed netlist has no tie cells at present.

The cell SPICE is not copied. A deck that includes `build/flow/lonchop_tctl.sp` must also include the kit's `sky130_fd_sc_hd.spice`.

## Gate-level SPICE check

`tb/tctl_gate.sp` shifts frame 0xB0A5 into the routed netlist at tt, VIN = 1.8 V and 27 C, with 2 ns edges at 10 MHz, and reads the outputs 150 ns after the last edge. Run it from a folder that holds the usual `.spiceinit` (`make tctl` does this in `build/tctl_gate`).

| Figure | Value |
|---|---|
| MUX_EN, SEL1, SEL0, CHOP_DIS 150 ns after the frame | 1.80, 0.00, 1.80, 1.80 V (command 1011) |
| MUX_EN, CHOP_DIS 10 ns before the last edge | 0.00, 0.00 V |
| Last TSCK edge to MUX_EN, at VIN/2 | 0.80 ns |
| Mean VIN current while shifting at 10 MHz | 5.7 uA |
| Run time, 2 us at a 1 ns step, one thread | 75 s |

The deck sets reltol to 1e-4, as the project's `[spice]` options do. With the default of 1e-3, a 1 ns or 0.5 ns step let a whole clock edge inside a cell pass in one step, and the command register did not load at the 16th edge. The same frame loaded at 0.2 ns (169 s) and 0.1 ns (342 s) with the default tolerance. A flow run with a hold margin of 1 ns (130 cells) still failed at 0.5 ns, so the margin was left at 0.2 ns. A deck that shifts a frame into the regulator at gate level needs either setting.

## Failures on the way

The first flow run had 1 ns of clock uncertainty on hold as well as setup. The hold repair then inserted 76 buffers for 26 endpoints, because a flip-flop's clock-to-Q delay at ff_n40C_1v95 is shorter than 1.2 ns. Jitter of the tester clock does not move one edge against itself, so the uncertainty was split into 1 ns for setup and 0.05 ns for hold. The repair then needed 10 buffers.

The gate-level SPICE check first ran with ngspice's default reltol. See the section above for the cause and the fix.

The gate-level reset check in a frame first looked 1 ns after RST_N fell, which is shorter than the reset's path through the input buffer and the reset tree in the unit-delay cell models. It now looks after half a TSCK period.
