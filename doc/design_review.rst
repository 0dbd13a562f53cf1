Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, against the specification and the locked limits. Each finding below was worked through a concrete failing case and the plan was fixed. The last column names the bench that covers the finding and the result that it printed on the first-cut schematic, in the whole ``signoff run`` of commit 6ab65ed unless it names a ``signoff sim`` run. A result marked "not built yet" waits for the test controller.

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
     - ``loop_ac`` at ff_hot, 0.1 mA: VIN - V(EO) = 69 mV, the output branch's folding source and cascode are 48 and 190 mV out of saturation, and A is 2.6. At 1 mA, ``regulation`` at ff_hot prints VIN - V(EO) = 224 mV with chopping. The plan's headroom does not hold at ff_hot, which leaves the ``regulation`` row open there.
   * - L1
     - At ff_hot the pass device passes 51 uA at V_SG = 0.25 V while only 10 uA is drawn at no load, so VOUT rises.
     - blocking
     - The pass-gate top is budgeted from the minimum load at ff_hot, and the no-load case is run.
     - ``loop_ac`` at ff_hot, at 0.1 mA and with the divider as the only load: the pass device leaks about 180 uA at ff_hot with its gate at VIN, more than the plan's 51 uA, so a leakage bleeder was added to ``lonchop_pass``. With it, ``loop_ac`` at ff_hot holds VOUT at 1.246 V at 0.1 mA, and with the divider as the only load (``signoff sim`` of ``loop_ac`` at ff_hot, iload = 0) VOUT rises to 1.270 V in a static phase. The rise stands in ``signoff/pending`` and the datasheet.
   * - L2
     - Reading FB or PG straight into 1 MOhm and 50 pF adds a pole near 100 kHz and shifts VOUT by 36 mV.
     - major
     - FB, PG and the bias node are read through a second ``lonchop_buf``, enabled only while one of them is selected.
     - ``loop_ac`` with the mux enabled on each select: ``signoff sim`` of ``loop_ac`` at tt, 1 mA, 20 mOhm with the mux on each of the four selects: phase margin 86.5 to 86.6 deg against 86.6 deg with the mux off, and VOUT within 0.1 mV. Holds.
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
     - not run, the model is not built
   * - CI time
     - whole ``signoff run``
     - about 175 CPU minutes, 22 minutes on 8 cores
     - about 82 CPU minutes for the rows and 21 minutes for the whole of CI on 8 cores
