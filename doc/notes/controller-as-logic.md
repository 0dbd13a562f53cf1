# Controller as logic in the analog benches

The benches that only need the test mode to act (`dc_error_unchopped`, `mux_select` and `atest_read`) run the routed controller as logic inside ngspice, through XSPICE's `d_cosim` with Icarus. Before, about 800 transistors of sky130_fd_sc_hd cells were solved with the whole IP at every TSCK edge, and these three benches took 98 of the 245 CPU minutes of the clean-clone run of commit ea21f51. `startup_pins` keeps the whole controller in transistors, because the power-up state of real cells is what it checks.

## How it is built

`make flow` (`flow/flow.sh`) writes the logic form after the routed block's CDL:

| File in `build/flow` | Content |
|---|---|
| `lonchop_tctl_logic.v` | A wrapper around the routed `6_final.v` with one input vector (RST_N, TSCK, TSDI) and one output vector (the inputs of the four output cells, then a sticky unknown flag) |
| `lonchop_tctl_logic.vvp` | The wrapper compiled by `iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1` with the kit's `primitives.v` and `sky130_fd_sc_hd.v` |
| `lonchop_tctl_logic.sp` | Subcircuit `lonchop_tctl_logic`: an `adc_bridge` on the three pins, the `d_cosim` instance, a `dac_bridge` on its outputs, and copies of the routed block's own output cells (`sky130_fd_sc_hd__clkdlybuf4s15_1`) from the kit's SPICE on VIN |

`flow/tctl_logic.py` finds, for each command port, the one cell whose output pin drives it (from the pin directions in the platform's CDL masters) and the net into that cell, so that the logic drives the cell's input and a transistor copy of the cell drives the command net, as the routed block does. The flow stops with an error when Icarus, the gate netlist or the compiled logic is missing.

`spice/lonchop.sp` holds `lonchop_pins`, the whole IP but the controller with the command nets as ports, and `lonchop`, which adds the controller in transistors. `benches/harness_logic.inc` instantiates `lonchop_pins` and `lonchop_tctl_logic` side by side, so that these benches probe the command nets at the top level (`v(mux_en)`), and the pins reach the logic through the same pull-downs as before.

## Unknown levels

The pin bridge has in_low equal to in_high at half of VIN, because a level between them reaches Icarus as x and the kit's flop primitives turn an x clock edge into an x state.

`d_cosim` does not pass an x on to ngspice. In a trial with the bridge's thresholds 0.3 and 0.7 of VIN and RST_N held at half of VIN, every command inside Icarus went to x and every command net in ngspice went to VIN. The wrapper therefore watches its own pins and the four drives and sets a flag, at the end of each time step in which any of them changed, if one is x or z. The flag never falls, and it reaches ngspice through the same bridge as a node `unknown`. Each of the three benches prints `logic_unknown` (0 or 1), and the rows `unchopped_logic_known`, `unchopped_logic_known_samples`, `mux_logic_known`, `atest_logic_known` and `atest_buffered_logic_known` hold it at 0 in every run the benches make. The flops start as x in Icarus until RST_N, low from time zero, clears them 1 ns in. No event reaches the wrapper in that time, and ngspice sees the command nets low.

`d_cosim` runs one analysis a deck. An `op` before the `tran` in the same deck left the second analysis with "This VVP simulation has already run and can not be reused", so these decks run the transient alone.

## Both forms alike

`benches/tctl_forms.sp` runs the controller alone, once in transistors and once as logic, from the same pins with the same pull-downs and wire loads, through a reset and one frame (MUX_EN 1, SEL 01, CHOP_DIS 1). `benches/measure.py forms` finds the 32 TSCK edges and compares the four command nets of the two forms 45 ns after each edge and at the end.

| Row | Figure at tt | Limit |
|---|---|---|
| `controller_forms_alike` | 7.1e-17 V | 0.16 V |
| `controller_forms_loaded` | 11.7 mV | 0.16 V |
| `controller_forms_logic_known` | 0 | 0 |

The figures are from the clean-clone CI run of commit 81c48e8 and from `signoff sim signoff/lonchop.toml tctl_forms --corner tt` on the same circuits, which printed the same three figures. The two forms switch at different instants: over the whole run their command nets differ by up to 1.83 V, at 1.653 us, while one form has switched and the other not yet. 45 ns after each edge both have settled, to the same levels within the solver's residue. The bench takes 2.5 minutes at tt, nearly all in the transistor form, with Gear integration and KLU. With the trapezoidal rule it took about twice as long.

## Figures before and after

Both runs were `signoff sim signoff/lonchop.toml dc_error_unchopped mux_select atest_read --corner ss_cold` on the same circuits (commit 08fc182 for the transistor controller, commit 1b98588 for the logic), with every sample and selection that the rows ask for at ss_cold.

| Bench | Figure | Transistors | Logic |
|---|---|---|---|
| `dc_error_unchopped` | offset spread, sigma of 30 samples | 2.881301 mV | 2.881301 mV |
| `dc_error_unchopped` | largest change of one sample's offset | | 0 (to the six printed digits) |
| `dc_error_unchopped` | phase swing of P1 and P2, nominal | 4.4e-8 V | 8.4e-8 V |
| `mux_select` | wrong selections, parts 0 and 1 | 0 and 0 | 0 and 0 |
| `mux_select` | mux off after the wrong key | 4.887e-9 V | 4.887e-9 V |
| `mux_select` | largest reading error, part 1 (not a row) | 27.298 mV | 27.326 mV |
| `atest_read` | VOUT reading | 1.19441 mV | 1.19441 mV |
| `atest_read` | FB, pass gate, bias node readings | 2.874, 5.236, 2.025 mV | 2.874, 5.236, 2.025 mV |

Two figures moved. The phase swing is the solver's residue on P1 and P2 while they are held, under a tenth of a microvolt in both forms, and it follows the command net's edge, which the logic form drives from a bridge and one cell copy instead of a flop and its output cell. The part-1 reading error is taken 1.55 us after the command loads, while the buffered pass-gate reading is still slewing at about 0.2 V/us, and the 0.03 mV is the command's load moving by a fraction of a nanosecond. Neither is a change of what the rows measure.
