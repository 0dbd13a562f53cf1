Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, against the specification and the locked limits. Each finding below was worked through a concrete failing case and the plan was fixed. The last column names the bench that covers the finding and the result that it printed on the first-cut schematic. A result marked "not run" has not been run yet.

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
     - ``loop_ac`` at 0.1, 1 and 10 mA, printing ea_gain, eo_pole_mhz, ugb_mhz and pm_deg: RESULT_O1
   * - O2
     - The replica's unchopped V_T spread gave 1.2 to 2.0 mV sigma at VOUT, about 8.4 mV worst of 30.
     - major
     - The gain no longer rests on the replica, the replica is two 1 um fingers, and the error budget was redone.
     - ``dc_error`` at tt, printing phase0_mv, phase1_mv and pg_minus_vr_mv: RESULT_O2
   * - O3
     - Within the 12 mV criterion the replica-loaded amplifier moved the gate only 40 to 60 mV, so dropout was near 0.27 V.
     - major
     - With R_EA, EO moves A times the input; W_pass and A are settled together.
     - ``dropout`` printing pg_drop and eo_drop at the dropout point: RESULT_O3
   * - O4
     - At ff_hot the pass gate must reach VIN - 0.25 V at 0.1 mA, above the amplifier's planned top of VIN - 0.35 V.
     - major
     - EO and the buffer output reach VIN - 0.2 V at ff_hot, with the output branch's PMOS in weak inversion.
     - ``regulation`` at ff_hot and 0.1 mA, printing eo_headroom_v: RESULT_O4
   * - L1
     - At ff_hot the pass device passes 51 uA at V_SG = 0.25 V while only 10 uA is drawn at no load, so VOUT rises.
     - blocking
     - The pass-gate top is budgeted from the minimum load at ff_hot, and the no-load case is run.
     - ``regulation`` at ff_hot with the divider as the only load: RESULT_L1
   * - L2
     - Reading FB or PG straight into 1 MOhm and 50 pF adds a pole near 100 kHz and shifts VOUT by 36 mV.
     - major
     - FB, PG and the bias node are read through a second ``lonchop_buf``, enabled only while one of them is selected.
     - ``loop_ac`` with the mux enabled on each select: RESULT_L2
   * - L3
     - With the key first, a glitch on TSCK could apply a wrong command in 25 of 256 cases.
     - major
     - The command comes first and the key last, and the register loads only at the frame end.
     - ``controller_sim``, with the controller: not built yet
   * - L4
     - With RST_N floating or tied high, the command register powers up at random.
     - major
     - Weak pull-downs on RST_N, TSCK and TSDI hold the controller in reset in mission mode.
     - ``startup`` with RST_N open and ``controller_reset``, with the controller: not built yet
   * - B1
     - Aiming the unity gain at 0.5 to 0.6 MHz at tt puts it at 1.02 to 1.34 MHz at ss_cold with 200 mOhm.
     - major
     - The loop is sized at ss_cold, 10 mA and 200 mOhm, with A gm_pass at most 4.5 S.
     - ``loop_ac`` at ss_cold, 10 mA, 200 mOhm: RESULT_B1
   * - B2
     - With a flat tail current, A falls to about 42 at ff_hot and dropout rises to 255 to 270 mV.
     - major
     - The amplifier tail comes from a constant-gm core in ``lonchop_bias``.
     - ``dropout`` at ff_hot and ss_cold, and ``startup`` at every corner: RESULT_B2
   * - B3
     - With small weak-inversion folding sources the chopped offset gives about 4.6 mVpp of ripple.
     - major
     - Input pair of at least 100 um^2 and folding sources of at least 400 um^2 each.
     - ``ripple`` at ss_cold over 10 samples: RESULT_B3
   * - B4
     - The divider's mismatch coefficient was taken as 2.06 % um instead of the kit's 3.55 % um.
     - minor
     - Strings of 2000 um^2 at 2.85 um width.
     - ``dc_error`` at ss_cold over 30 samples: RESULT_B4
   * - B5
     - A 2 um replica is not a kit size at L = 0.35.
     - minor
     - The replica uses two of the pass device's own 1 um fingers.
     - ``dc_error`` printing pg_minus_vr_mv at tt: RESULT_B5
