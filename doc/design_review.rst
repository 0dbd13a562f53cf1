Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, against the specification and the locked limits. Each finding below was worked through a concrete failing case and the plan was fixed. The last column names the bench that covers the finding and the result that it printed on the first-cut schematic, in the whole ``signoff run`` of commit 6ab65ed unless it names a ``signoff sim`` run. The controller's rows (L3 and L4) were run once it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - O1
     - A diode-connected replica as the amplifier load makes A gm_pass constant, so at 0.1 mA and tt the phase margin falls to about 27 deg at 20 mOhm.
     - blocking
     - EO is loaded by R_EA (res_high_po) to V_R, the source-gate voltage of a replica at the pass device's 1 mA density.
     - ``loop_ac`` at 0.1, 1 and 10 mA, printing ea_gain, eo_pole_mhz, ugb_mhz and pm_deg: at tt, 200 mOhm, A = 61.8, 77.6 and 76.7, EO pole 4.2, 6.4 and 8.3 MHz, unity gain 0.018, 0.13 and 0.53 MHz, phase margin 90.1, 90.6 and 93.4 deg at 0.1, 1 and 10 mA. The least margin over every corner, load, ESR and phase is 77.0 deg (ss_cold, 10 mA, 20 mOhm). Holds.
   * - O2
     - The replica's unchopped V_T spread gave 1.2 to 2.0 mV sigma at VOUT, about 8.4 mV worst of 30.
     - major
     - The gain no longer rests on the replica, the replica is two 1 um fingers, and the error budget was redone.
     - ``dc_error`` at tt, printing phase0_mv, phase1_mv and pg_minus_vr_mv: ``signoff sim`` at tt over 30 samples: phase errors of -1.7 to 5.2 mV and -3.1 to 5.3 mV, mean of the phases within 2.9 mV (sigma 0.80 mV), and V_PG - V_R from 10 to 45 mV. At ss_cold the worst of 30 is 1.9 mV. Holds.
   * - O3
     - Within the 12 mV criterion the replica-loaded amplifier moved the gate only 40 to 60 mV, so dropout was near 0.27 V.
     - major
     - With R_EA, EO moves A times the input; W_pass and A are settled together.
     - ``dropout`` printing pg_drop and eo_drop at the dropout point: at the dropout point the pass gate sits at 0.13 to 0.33 V over every corner and temperature, and dropout is 139 to 169 mV. Holds.
   * - O4
     - At ff_hot the pass gate must reach VIN - 0.25 V at 0.1 mA, above the amplifier's planned top of VIN - 0.35 V.
     - major
     - EO and the buffer output reach VIN - 0.2 V at ff_hot, with the output branch's PMOS in weak inversion.
     - First cut: ``loop_ac`` at ff_hot, 0.1 mA, printed VIN - V(EO) = 69 mV with the output branch 48 and 190 mV out of saturation, so the plan's headroom did not hold. Now covered by C1: the pass-gate driver keeps EO within VIN/4 to 3 VIN/4, and rows ``eo_floor``, ``eo_ceiling``, ``load_saturation`` and ``regulation`` hold at every corner and load. In the clean-clone run of commit ea21f51, EO stays at least 0.715 V above VSS and 0.501 V below VIN, the branch at least 19.5 mV into saturation, and regulation within 1.11 mV (ff_hot). Holds.
   * - L1
     - At ff_hot the pass device passes 51 uA at V_SG = 0.25 V while only 10 uA is drawn at no load, so VOUT rises.
     - blocking
     - The pass-gate top is budgeted from the minimum load at ff_hot, and the no-load case is run.
     - The pass device leaks about 180 uA at ff_hot with its gate at VIN, more than the plan's 51 uA, so a leakage bleeder was added to ``lonchop_pass``. The first cut still rose to 1.270 V at no load at ff_hot. Now covered by C1 and by rows ``load_band`` and ``iq_band``, which include no load: in the clean-clone run of commit ea21f51 VOUT stays within 5.43 mV of 1.2 V at every load and corner in the static phases, and within 6.88 mV at the end of the chopped no-load ``iq`` window at tt. Holds.
   * - L2
     - Reading FB or PG straight into 1 MOhm and 50 pF adds a pole near 100 kHz and shifts VOUT by 36 mV.
     - major
     - FB, PG and the bias node are read through a second ``lonchop_buf``, enabled only while one of them is selected.
     - ``loop_ac`` with the mux enabled on each select: ``signoff sim`` of ``loop_ac`` at tt, 1 mA, 20 mOhm with the mux on each of the four selects: phase margin 86.5 to 86.6 deg against 86.6 deg with the mux off, and VOUT within 0.1 mV. Holds.
   * - L3
     - With the key first, a glitch on TSCK could apply a wrong command in 25 of 256 cases.
     - major
     - The command comes first and the key last, and the register loads only at the frame end.
     - ``controller_sim`` on the RTL and on the routed netlist: 4786 checks, every command with one extra and one missing TSCK edge at each of the 16 positions among them, and no failure (``signoff sim`` at tt). Holds.
   * - L4
     - With RST_N floating or tied high, the command register powers up at random.
     - major
     - Weak pull-downs on RST_N, TSCK and TSDI hold the controller in reset in mission mode, and weak pull-downs on the command nets hold them low while VIN is below the controller's working supply (T5).
     - ``controller_reset`` on both levels: no unknown output after reset (``signoff sim`` at tt). ``startup_pins`` runs the whole IP through the 10 us VIN ramp and 5 us after it with RST_N, TSCK and TSDI open (``signoff sim`` at every corner): the command nets stay below 1.8 mV, row ``startup_command_low`` (0.16 V). Holds.
   * - B1
     - Aiming the unity gain at 0.5 to 0.6 MHz at tt puts it at 1.02 to 1.34 MHz at ss_cold with 200 mOhm.
     - major
     - The loop is sized at ss_cold, 10 mA and 200 mOhm, with A gm_pass at most 4.5 S.
     - ``loop_ac`` at ss_cold, 10 mA, 200 mOhm: ``loop_ac`` at ss_cold, 10 mA, 200 mOhm: unity gain 0.48 MHz, and above the 1.69 MHz ESR zero the loop gain is 0.32 at 2 MHz and 0.24 at 3 MHz, below 0.5. Holds.
   * - B2
     - With a flat tail current, A falls to about 42 at ff_hot and dropout rises to 255 to 270 mV.
     - major
     - The amplifier tail comes from a constant-gm core in ``lonchop_bias``.
     - ``dropout`` at ff_hot and ss_cold, and ``startup`` at every corner: A is 66 at ss_cold and 77 at tt at 10 mA, and dropout is 169 mV at worst. The core starts at every corner in ``startup`` at tt and ss_cold. Holds.
   * - B3
     - With small weak-inversion folding sources the chopped offset gives about 4.6 mVpp of ripple.
     - major
     - Input pair of at least 100 um^2 and folding sources of at least 400 um^2 each.
     - ``ripple`` at ss_cold over 10 samples: worst of 10 samples 1.47 mVpp. Holds.
   * - B4
     - The divider's mismatch coefficient was taken as 2.06 % um instead of the kit's 3.55 % um.
     - minor
     - Strings of 2000 um^2 at 2.85 um width.
     - ``dc_error`` at ss_cold over 30 samples: worst of 30 samples 1.9 mV. Holds.
   * - B5
     - A 2 um replica is not a kit size at L = 0.35.
     - minor
     - The replica uses two of the pass device's own 1 um fingers.
     - ``dc_error`` printing pg_minus_vr_mv at tt: V_PG - V_R from 10 to 45 mV over 30 samples. Holds.

Budget figures
--------------

The review's budget figures against what the benches print on the first-cut schematic, in the whole ``signoff run`` of commit 6ab65ed.

.. list-table::
   :header-rows: 1

   * - Budget
     - Case
     - Plan
     - Printed
   * - Quiescent current
     - tt, no load, chopping on
     - about 65 uA
     - 73.6 uA (ground current)
   * - Unity gain
     - ss_cold, 10 mA, 200 mOhm
     - about 0.74 MHz
     - 0.48 MHz
   * - Loop gain above the ESR zero
     - ss_cold, 10 mA, 200 mOhm
     - about 0.4
     - 0.32 at 2 MHz
   * - Phase margin
     - ss_cold, 10 mA, 20 mOhm
     - about 77 deg
     - 77.0 deg
   * - Dropout
     - every corner, 10 mA
     - about 200 mV
     - 139 to 169 mV
   * - DC error
     - ss_cold, 1 mA, worst of 30
     - about 3 mV
     - 1.9 mV
   * - Ripple
     - ss_cold, 10 mA, 200 mOhm, worst of 10
     - about 2.5 mVpp
     - 1.47 mVpp
   * - Noise
     - 10 mA, 10 Hz to 100 kHz
     - about 26 uVrms
     - 38.2 uVrms at tt, an estimate from the model once it was built (``signoff sim`` of ``noise_model``). The NMOS mirror's flicker gives most of it
   * - CI time
     - whole ``signoff run``
     - about 175 CPU minutes, 22 minutes on 8 cores
     - about 82 CPU minutes for the rows and 21 minutes for the whole of CI on 8 cores

Review of the first cut
-----------------------

The whole regulator, as first-cut transistors, was reviewed netlist by netlist with one bench at one corner at a time. These findings closed the corners. The covering runs below are the whole ``signoff run`` of commit ae7b35a, with the error amplifier extracted from its layout and every other block simulated from its schematic, unless a row names a ``signoff sim`` run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - The amplifier's output branch needs about 0.25 V below VIN, but the pass gate must reach VIN - 0.04 V at ff_hot and 0.1 mA and VIN - 0.10 V at tt with no load. Regulation missed by 25.5 mV at ff_hot and start-up never settled there.
     - blocking
     - ``lonchop_drv`` drives the pass gate with a gain of two about VIN/2, so EO stays within VIN/4 to 3 VIN/4. V_R is taken from the replica through a copy of the driver's network, and R_EA was rescaled.
     - ``headroom`` at no load, 0.1, 1 and 10 mA and ``regulation``, ``startup`` at every corner: VOUT within 5.6 mV of 1.2 V in the static phases at every load and corner (worst ss_cold, 10 mA), EO at least 0.72 V from VSS and 0.50 V from VIN, and the output branch at least 38.5 mV into saturation. ``regulation`` 0.43 mV at tt and 0.91 mV at worst (ff_hot), ``startup`` settles in 21.2 us at worst (ss_cold). Holds.
   * - C2
     - With no mismatch, chopping moved the mean VOUT by 3.7 mV at tt and about 20 mV at ff_hot, growing with the reference's source impedance.
     - major
     - 3.6 pF across each divider string and at REF, a gate equalizer on P1B and P2B that shorts the pair's gates through the dead time, and longer cascodes.
     - ``chop_residual`` at every corner, row ``chopping_residual``: |shift| 0.20 mV at worst (ss_cold), REF current under 1 nA, and with a 39 kOhm source the shift stays near the 10 kOhm figure (``signoff sim`` at tt: 0.07 mV). Holds.
   * - C3
     - Loop, ATEST and quiescent-current figures were quoted at points where the loop was railed.
     - major
     - Every bench that takes a loop figure prints |VOUT - 1.2 V| and the output branch's least saturation margin, read through probe copies of the branch's devices driven at the amplifier's node voltages, and project rows hold both.
     - Rows ``loop_band``, ``loop_saturation``, ``ripple_band``, ``ripple_saturation``, ``atest_leak_band``, ``atest_leak_saturation``, ``iq_band`` and ``iq_saturation``: every row met. The loop points are within 5.6 mV with at least 38.5 mV of margin, the chopped ripple points within 9.2 mV without mismatch and at least 16.4 mV of margin over every sample, the ATEST points within 2.7 mV, and the no-load point within 6.8 mV. Holds.
   * - C4
     - The quiescent-current figure came from a state that never settled, with 154 of 228 uA charging the load.
     - major
     - The ``iq`` transient starts from the VOUT at which the chopped loop takes no current from the load capacitor, found by four short trials, and averages 5 us. The capacitor's current and the VOUT slope are printed, and row ``iq_settled`` holds the capacitor's current under 5 uA.
     - ``iq`` at tt: 93.5 uA of VIN current including the 1 uA bias, with 1.4 uA still charging the load, when the transient ran 100 us from the static point. From the settled start it prints 92.1 uA with 0.005 uA into the capacitor (design note "Cost of the regulator benches"). Holds.
   * - C5, P3
     - The test buffer drives 50 pF and 1 MOhm through the mux with 41.6 to 52.7 deg of margin, and no bench covered it.
     - major
     - The buffered path has its own 1.7 kOhm series resistor, outside the VOUT path.
     - ``tbuf_ac`` at every corner reading FB, the pass gate and the bias node, row ``test_buffer_stability``: 72.2 deg at worst (ff_hot, bias node). ``atest_read`` reads all three (row ``atest_read_buffered``, stretch): 20.3 mV at worst, reading the pass gate at tt, against the stretch row's 2 mV, so a buffered reading must be taken as an estimate. Holds.
   * - C6, P2
     - The ATEST leakage reference already had the tester on ATEST, so a standing leak from FB cancelled out.
     - major
     - The reference is a second regulator in the same deck whose mux is detached from VOUT and FB and whose ATEST is open, in both chopper phases.
     - ``atest_leak`` at ff_hot: 5.9e-4 mV. A copy of the bench with 17 nA drawn from FB printed 1.167 mV (``signoff sim`` at ff_hot, before the driver change), so the bench sees such a leak. Leaving out the FB switch's shunt moved the figure by 0.07 uV only, so it is not planted as a fault. Holds.
   * - C7
     - The clock lines had no wire load in the core, and the bleeder's current at ff_hot was not stated.
     - minor
     - 30 fF on each of P1, P1B, P2 and P2B in ``lonchop_core``. The datasheet states the bleeder's current.
     - A scratch operating-point bench (``signoff sim`` at each corner) read the bleeder's sink current: 298 uA at ff_hot, 2.4 uA at tt and under 1 nA at ss_cold, at every load. Holds.
   * - P1
     - Dropout was taken with the chopper static, while chopping lowers the amplifier's gain.
     - major
     - ``dropout`` also ramps VIN down at 8.75 mV/us with chopping, averages VOUT over whole clock periods, reads it against the chopped VOUT held at 1.6 V, and the row takes the larger of the two figures. The chopped figure first came to 300 to 404 mV. The input pair was shortened to 0.35 um, the folding current raised to 16 uA and R_EA lengthened (design note "Chopped gain at 10 mA and near dropout").
     - ``dropout`` at every corner and temperature: 233.7 mV at worst (ss_cold, -40 C, the chopped figure), against 99 to 137 mV from the static sweep. Holds.

Review of the test mode
-----------------------

The test mode was reviewed once the controller was routed and its netlist was simulated in the whole IP. The covering runs are ``signoff sim`` runs at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - T1
     - The routed controller costs about 10 ms of analysis a timepoint in ngspice, twice the whole analog regulator. Every mission-mode bench at gate level would take about three times as long, and CI would not fit its time.
     - major
     - The benches that use the test mode, and ``startup_pins``, simulate the whole IP (``lonchop``) with the controller at gate level. The mission-mode benches simulate ``lonchop_core`` with the four command nets tied to VSS, where the controller in reset holds them (design note "Cost of the gate-level controller in ngspice").
     - ``startup_pins`` with RST_N, TSCK and TSDI open, row ``startup_command_low`` at every corner: met (see L4). A gate-level ``startup`` over 60 us did not finish within 49 minutes at any corner, so ``startup`` stays on ``lonchop_core``.
   * - T2
     - With each pin pull-down a single 0.42/20 um NMOS, the first gate-level ``dc_error_unchopped`` run took 19 minutes for 3.2 us. Devices of 8 um and more stalled the run once a pin went high.
     - major
     - Each pull-down became four 0.42/2 um devices in series (design note "Test pin pull-downs and gate-level run time"), and later a poly resistor (T5).
     - ``dc_error_unchopped``: 2 us with a whole frame in 4 min 7 s, CHOP_DIS at 1.8 V after the frame and the clock phases held to 73 nV of swing. Holds.
   * - T3
     - With ngspice's default reltol of 1e-3 and a 0.5 or 1 ns step, the gate-level controller missed the 16th TSCK edge and did not load the command.
     - major
     - Every run uses reltol = 1e-4 (``[spice]`` of ``signoff/lonchop.toml``), and every gate-level bench prints the state that the frame should have set.
     - ``dc_error_unchopped`` (``chop_dis_v``, row ``unchopped_clock_held``) and ``mux_select`` (rows ``mux_selection`` and ``mux_off_after_wrong_key``).
   * - T4
     - The test buffer sinks only its bias current, so a reading on ATEST falls at about 0.2 V/us into the tester's 50 pF, and at ss_cold it also rises slowly. The first ``mux_select`` sequence read FB and BT 168 and 481 mV high 2.35 us after each frame at tt, and a later one read the pass gate 230 mV low 1.55 us after its frame at ss_cold.
     - minor
     - ``mux_select`` reads BT, FB, the pass gate and then VOUT, and takes a selection as right when the command nets carry the frame's bits and ATEST is within 50 mV of the selected node or has moved at least 50 mV towards it since the load. The datasheet gives the falling rate, so a tester allows for it.
     - ``mux_select`` at every corner, rows ``mux_selection`` and ``mux_off_after_wrong_key``.
   * - T5
     - With NMOS pull-downs on the pins, whose gates sit at VIN, the open RST_N rose to 0.39 V during the VIN ramp at ss_cold. With poly resistors there instead, RST_N stayed at VSS, but MUX_EN still rose to 0.19 V, because the flip-flops' outputs only leak while VIN is below the cells' working supply.
     - major
     - Each pin has a poly resistor of about 150 kOhm to VSS, and each command net one of about 500 kOhm (design note "Command nets during power-up").
     - ``startup_pins`` at every corner: the command nets stay below 1.8 mV and RST_N below 0.07 mV, row ``startup_command_low``.
   * - T6
     - With the trapezoidal rule, a few of the 30 gate-level mismatch samples of ``dc_error_unchopped`` at ss_cold cut the step to picoseconds while the circuit was static. One ran for 28 minutes and another was stopped after 40, against a 30-minute limit a run, and CI printed no spread.
     - major
     - The bench integrates with Gear's method (design note "Cost of the gate-level controller in ngspice").
     - ``dc_error_unchopped`` at ss_cold with 30 samples: every sample in 1.5 to 3 minutes, the whole run in 10.5 minutes on 7 cores, and the same offsets as with the trapezoidal rule to six digits in the samples that finished with both.

Review of the built specification
---------------------------------

The design was reviewed again once every row of the specification but the reference filter was met, from a clean-clone CI run, the netlists and held-out decks at tt, ss_cold and ff_hot. The covering runs below are the clean-clone ``.ci/run`` of commit ea21f51 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - D1
     - The spec group of ``lonchop`` took about 417 CPU minutes and the whole CI run 53.5 minutes on 8 cores. The longest run (``iq``) took 18.7 minutes, and on a 2-core machine CI would take about 3.5 hours.
     - major
     - Cheaper benches with the same corners, samples, loads and figures: settled starting states (``iq``), transients cut to where the loop has settled (``regulation``, ``ripple``, ``chop_residual``, ``startup``), a dropout ramp read against a short chopped hold and stopped past its figure, and KLU and a looser step control in the gate-level benches (design notes "Cost of the regulator benches" and "Cost of the gate-level benches"). ``make ci_profile`` prints the CPU time of each bench.
     - The clean-clone run of commit ea21f51: 40.4 minutes of wall time and 245 CPU minutes on 8 cores, against 53.5 minutes and about 417 CPU minutes for the spec group before, and no simulation over 8.4 minutes, against 18.7 (``doc/ci_profile.md``). Every row kept its corners, samples and loads, and every figure that was rerun printed the same before and after to its resolution but the quiescent current, which lost the 1.44 uA that the old window still charged into the load. That run missed the budget of 30 minutes and 200 CPU minutes, because the gate-level benches took 121 of the 245 minutes. With the controller as logic (E2) and three shorter runs at the run's end, the clean-clone run of commit 4d52581 took 22.4 minutes and 139.3 CPU minutes, with no simulation over 5.1 minutes, and every figure as in the run of commit 81c48e8 (design note "CI time after the controller became logic"). Closed.
   * - D2
     - A 447-line Verilog reader converted the routed controller to SPICE, while OpenROAD's ``write_cdl`` writes the routed block with its power pins.
     - minor
     - ``flow/write_cdl.tcl`` and the short ``flow/cdl_spice.py`` (supply names, bus bits, port order) replace the reader.
     - ``make tctl`` and ``dc_error_unchopped``, ``startup_pins``, ``mux_select`` and ``atest_read`` at tt printed the same figures from both netlists (design note "Test controller"). Holds.
   * - D3
     - Unity gain, quiescent current, dropout and the chopped 10 mA error held by only 4 to 8 %.
     - major
     - Wider cascodes (96/1.5), a longer folding bias resistor, a smaller tail from a 6:1 mirror, and 0.13 pF at EO, aiming at 10 % on each (design note "Margin on the binding rows", nine attempts).
     - Worst over the corners and loads: unity gain 0.859 MHz (14 % under 1 MHz, tt, 10 mA, 200 mOhm), quiescent current 86.7 uA (13 % under 100 uA, tt), dropout 225.9 mV (9.7 % under 250 mV, ss_cold, -40 C) and the chopped 10 mA error 8.41 mV (ss_cold) against the aim of 8 mV. Phase margin fell from 68.3 to 53.6 deg (ss_cold, 10 mA, 20 mOhm) and the ripple bench's least saturation margin to 3.5 mV (ff_hot, sample 6). Met for unity gain and quiescent current; dropout and the 10 mA error stay just short of the aim after nine recorded attempts, and the datasheet gives their best figures.
   * - D4
     - Rows O4 and L1 of this table still described the first cut.
     - minor
     - Every row names what covers it now.
     - This table.
   * - D5
     - The buffered ATEST reading of the pass gate was 184 mV low at ss_cold.
     - minor
     - The cause was the test buffer's output T-switch, whose standard PMOS and NMOS both conduct poorly between about 0.8 and 1.0 V at 1.6 V and -40 C. Its PMOS are now ``pfet_01v8_lvt`` (design note "Test buffer slewing on ATEST").
     - ``tbuf_settle`` and ``atest_read`` (``signoff sim`` at tt, ss_cold and ff_hot): the pass-gate reading at ss_cold is 5.2 mV low, against 184.1 mV before, and every buffered reading is within 6.3 mV at every corner. The 5 to 6 mV left at the pass gate is the drop of the tester's current across about 2.1 kOhm of series resistance and switch, so the stretch row ``atest_read_buffered`` (2 mV) stays missed. ``tbuf_ac`` and ``atest_leak`` are unchanged. Holds.
   * - D6
     - Chopping cost a third of the amplifier's gain at 10 mA, because the two folding nodes sat 10 mV apart and each swap recharged them.
     - major
     - The cascodes went from 24/1.5 to 96/1.5, which cut the difference of their sources at 10 mA from 5.6 to 4.3 mV. An ideal gain boost showed that the swap charge is only about half of the loss, and the other half is on the input side, and a real booster has no headroom at ss_cold (design note "Chopped gain at 10 mA and near dropout").
     - A design deck of the core at ss_cold, 10 mA and 200 mOhm on the schematic: DA - DB from -6.87 to -5.84 mV, the chopped gain from 22.7 to 25.0 against a static 29.4 and 30.7, and the chopped error from 8.89 to 8.01 mV. In the clean-clone run of commit ea21f51, ``ripple`` prints a chopped 10 mA error of 8.41 mV at ss_cold, against 9.23 mV before, and ``dropout`` 225.9 mV against 233.7 mV. The chopped gain is still about a fifth below the static one, and the finding stays partly open.

Review of the margin and CI work
--------------------------------

The margin and CI work was reviewed on commit 1ccb247, from a clean-clone CI run, the changed netlists and a deck of the review that measured the loop's poles at every load and ESR. Rows E1, E3, E5 and E6 belonged to later work; E1, E5 and E6 are closed by the runs given, and E3 stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - E1
     - The 0.13 pF capacitor at EO lowered the crossing at 200 mOhm by moving the EO pole next to it: 2.007 MHz against 0.819 MHz at ss_cold, 10 mA (2.45 times), and the phase margin at ss_cold, 10 mA, 20 mOhm fell from 68.3 to 53.6 deg.
     - blocking
     - Rows ``amplifier_pole`` and ``driver_pole`` hold each pole at least three times above the crossing. XCEO goes, and A gm_pass sets the crossing.
     - The clean-clone CI run of commit 3a4ba28, XCEO removed and the crossing set by a lag in the divider's ratio (design note "Loop crossing over the whole range"): ``amplifier_pole`` least 5.38 and ``driver_pole`` least 5.32 (ss_cold, 10 mA, 200 mOhm) at the three corners, and 5.14 and 5.07 (ff_hot_res_high, 10 mA, 200 mOhm) in ``lonchop_loop``; phase margin least 63.8 deg at the corners (ff_hot, 10 mA, 20 mOhm) and 62.1 deg at the crossings (ff_hot_res_high). Closed.
   * - E2
     - Half of CI was spent solving the controller's cells in transistors at every TSCK edge: the four benches with the controller took 121 of the 245 CPU minutes of the clean-clone run of commit ea21f51.
     - major
     - ``dc_error_unchopped``, ``mux_select`` and ``atest_read`` run the routed netlist as logic through ``d_cosim`` with Icarus, and drive the command nets through transistor copies of its own output cells. A flag in the logic fails each of them if a pin or a command driver was ever x or z. ``startup_pins`` keeps the controller in transistors (design note "Controller as logic in the analog benches").
     - ``signoff sim`` of the three benches at ss_cold on the same circuits, controller in transistors and as logic: the 30-sample unchopped spread is 2.881301 mV in both, every sample's offset is equal to six digits, the mux selection rows and the ATEST readings print the same figures, and the three benches took 7.7, 1.0 and 2.3 run minutes against 94.8, 17.2 and 14.5. ``tctl_forms`` at tt: both forms' command nets within 7.1e-17 V, 45 ns after each of the 32 TSCK edges. The clean-clone CI run of commit 4d52581 passed every row of the three benches with their logic flags at 0 in every run, and took 22.4 minutes and 139.3 CPU minutes on 8 cores, against 40.4 and 245 for commit ea21f51; the three benches took 6.5 CPU minutes there against 98.4 (``doc/ci_profile.md``).
   * - E3
     - Chopping removes less than half of the spread: 1.63 mV sigma chopped against 2.88 mV held over 30 samples at ss_cold, and the worst untrimmed error rose to 3.87 mV.
     - major
     - Break the spread down by source, then chop or enlarge what leads (the mirror's bottom devices, by the review's estimate).
     - Open.
   * - E4
     - The lvt T-switch PMOS XMPAT and XMPBT in ``lonchop_mux`` (16 um in two fingers) carried the junctions of one finger.
     - minor
     - The drains are one 8 um strip and the sources two (ad 2.32, as 4.64, pd 16.58, ps 33.16).
     - ``regulation`` at tt before and after: 0.4048 and 0.4037 mV. The ATEST readings at ss_cold above were run with the change.
   * - E5
     - At ff_cold, 10 mA, the loop crosses at 1.21 MHz at 200 mOhm and 1.014 MHz at 20 mOhm, over the 1 MHz limit, and ff_hot_res_high has 51.5 deg with its EO pole at 2.30 times the crossing.
     - blocking
     - Configuration ``lonchop_loop`` runs ``loop_ac`` at the five crossings, and the loop is designed to the whole spread of A gm_pass.
     - The clean-clone CI run of commit 3a4ba28 signs ``lonchop_loop`` off: the largest crossing is 0.864 MHz (ff_cold, 10 mA, 200 mOhm) and the least 10 mA crossing 0.412 MHz (ss_hot), the least phase margin 62.1 deg and the least pole ratios 5.14 and 5.07 (ff_hot_res_high). The chopped 10 mA error of ``ripple`` is 6.23 mV at ss_cold in that run and 8.35 mV at ss_hot in the corner-crossing run of the same commit. Closed.
   * - E6
     - On a 500 us VIN ramp the bias core is released only at 1.59 V at ss_cold and 1.596 V at ss_cold_res_low, because its start-up waits for NCORE to pass an lvt threshold.
     - blocking
     - A start-up release that senses the core's current, and PMOS diodes with less overdrive.
     - Bench ``startup_slow`` (VIN and the bias ramped over 4 ms, chopper static) with the project rows ``startup_release`` and ``startup_release_samples``. In the clean-clone CI run of commit 3a4ba28 VOUT enters its band at 1.211 V at ss_cold (1.220 V at worst over 10 samples), and in the corner-crossing run of the same commit at 1.216 V at ss_cold_res_low (design note "Bias core released late on a slow supply ramp"). Closed.

Review of the reference filter and drawn-core plan
--------------------------------------------------

These findings were made on the plan of the reference filter and of the drawn core. The filter is built and simulated alone, and not yet placed in the core; the drawn core is not built. Each stays open until its covering run is made.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - The gate-end chopper ties REF to FB through about 275 kOhm at ss_cold and carries the amplifier's DC input across it, so a hold capacitor that fed the chopper directly would multiply the load-regulation error by R_avg / R_tr (15 nA at 10 mA, VOUT about 57 mV low, dropout 324 mV at ss_cold).
     - blocking
     - The hold capacitor drives the chopper through a unity-gain buffer whose input is never switched.
     - Open: the hold-capacitor current with chopping at 0.1, 1 and 10 mA and at the dropout point, every corner and the ss_cold samples, and a long transient outside CI.
   * - R2
     - The start-up track cannot charge the hold capacitor through a PMOS switch and R_F at ss_cold, so VOUT would stay 240 mV low for hundreds of us.
     - major
     - A transmission gate whose NMOS carries the sample, in an isolated p-well, and a bypass across R_F in track.
     - Open: ``startup`` at every corner with the filter in, printing V(C_S) - V(VREF) when the track ends.
   * - R3
     - The operating point cannot find the sampling switch closed, so the hold capacitor floats near VIN/2 in every static bench.
     - major
     - The block is in track at DC, at power-up and with a stopped clock, set by a clock-present detector.
     - Partly covered: ``reff_block``, the block alone in the clean-clone CI run of commit 929f6be, finds it in track at the operating point with C_S within 0.0064 uV of VREF (ff_hot), and back in track 0.19 to 0.83 us after a 30 us stop of CLK with C_S within 0.018 mV. Open: the core's operating point at every corner and the 30 ss_cold samples, with the filter in the core.
   * - R4
     - A buffer holding the far side of the switch would drive the reference through R_F, so the pin would follow its offset.
     - major
     - A T-switch whose middle node the buffer holds, and R_F of at least 100 kOhm.
     - Partly covered: ``reff_block``, the block alone with 100 pF behind 10 kOhm at VREF in the clean-clone CI run of commit 929f6be, prints a net charge of 0.17 to 0.24 fC into C_S a sample, a shift of at most 0.2 mV at VOUT by the model (design note "Sample charge of the T-switch"). Open: the buffer's worst mismatch sample.
   * - R5
     - Extracting the pass device would put 640 BSIM4 instances into every regulator bench, 5.3 times slower than one device of m = 640.
     - major
     - The regulator benches simulate a merged extraction of ``lonchop_pass`` with one kit device a slice, and the full extraction stays in its own configuration.
     - Open: ``startup`` and ``ripple`` timed with the merged netlist, and ``dropout`` and ``loop_ac`` compared once between the merged and the full netlist.
