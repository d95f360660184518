Design review
=============

The plan was reviewed twice before and during the first cut: once for ordinary operation,
limits and budgets (R1 to R8), and once more for the combiner's conduction, the outer pair's
timing and the DC level at IOUT (C1 to C3). Each finding below names its failing case as the
reviewers worked it by hand, the fix we made, and the run or test that covers it today. A
figure names its run; every figure here is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 10 pF of decap against the 1 nH supply feed resonates at 1.6 GHz, so VDD carries
       50 to 180 mV of ripple at f, which reaches RFOUT through the buffer's PMOS.
     - serious
     - Two decap shares of 80 pF each (161 pF), 3 ohm in series with part of it; one share
       sits at R1's VDD end.
     - ``decap_impedance`` prints max |Z_VDD| from 1.9 to 4.8 GHz (0.71 to 0.84 ohm over the
       five corners). ``main`` prints ``vdd_ripple_f_mv`` and ``vdd_ripple_2f_mv`` at every
       corner and sample; the fundamental rows judge the effect.
   * - R2
     - At sf_hot (67 ohm termination, C1 at cap bcs, 0.45 pF at V1) the return loss lands
       at 9.5 to 10.4 dB.
     - serious
     - C1 is 21.6 pF drawn with its plate parasitic on the RFIN side, and the V1 load is
       kept near 0.3 pF.
     - Rows ``input_return_loss`` and ``input_return_loss_driven`` at every corner.
       The last whole run gives 10.6 dB at ff_cold and sf_hot and 12.1 dB at tt, under the
       12 dB budget at three corners; the core's V1 load is 0.36 pF at code 8.
   * - R3
     - sg13_lv has 0.04 V (n) and 0.02 V (p) of overdrive at VDD/2 at ss_cold, so a gate
       biased at VDD/2 loses its current.
     - serious
     - Split gate bias from the replica block: the outer pair and the buffer's PMOS are
       AC-coupled and biased by replicas; the inner fingers are driven rail to rail.
     - ``device_tables`` at every corner (see the device tables note); rows ``function``
       and ``h3_out`` at ss_cold.
   * - R4
     - An H3 gate in the procedure leaves no code at a corner that reads -11.2 dBm, or
       picks a code 1.5 dB from the best.
     - serious
     - The procedure picks the greatest H3-H1 alone; ties within 0.05 dB go to the code
       nearer 8, then the lower.
     - ``tests/test_trim.py``: best code at the lowest H3, exact ties, ties within 0.05 dB,
       a spread just over it. Row ``trim_loss`` at every corner.
   * - R5
     - Codes captured 5 ns after a switch with time constants up to 5 ns leave 37% of the
       step, 2 dB of error.
     - serious
     - One continuous run, 25 ns at code 8, then 5 ns per code before its capture; the
       extractor refuses a capture whose halves differ by more than 0.2 dB.
     - ``tests/test_harmonics.py`` (drifting capture refused). Row ``trim_loss`` at every
       corner. ``buffer_settle`` gives BIN's time constant, 0.62 to 0.87 ns over the corners.
   * - R6
     - The driver delay (35 to 80 ps with a sine input) moves by tens of ps across
       corners, while the trim moves only the cut depth.
     - serious
     - The drivers take V1 directly (one gate delay) and the outer gates are AC-coupled
       from V1 with no delay element. The skew that gave the best suppression at tt was
       found by simulation (see the failure notes).
     - ``main`` prints ``skew_deg_2g4``, the phase of the outer gate against the inverse
       of V2 at 2.4 GHz: 56 degrees at tt, against a 15 degree budget. Still open and
       listed; the budget's definition and the skew at the crossings are not settled yet.
   * - R7
     - A static I(V1, V2) model averages away 0.4 mA of capacitive current at 3f, about
       2.3 dB of H3 error.
     - serious
     - The model takes I(V1, V2, V_IOUT) + ddt(Q) per code.
     - Not yet covered: the model is not built. Row ``model_agreement`` is pending.
   * - R8
     - 40 mV times 8 dB is -10 dBm, not -9, and V1 moves -1.6 dB at ff_cold, so the corner
       margin did not follow.
     - serious
     - Budget of 45 mV at BIN and 9 dB of buffer gain, with a per-corner table.
     - Row ``h3_out`` at every corner (-10.3 dBm at sf_hot, 1.9 GHz, the worst); the
       README's per-corner table. The filter and buffer budgets are missed and listed.
   * - C1
     - With V2 near mid-rail and 0.45 V at the outer gates against 0.15 V of overdrive,
       each branch conducts for 19 degrees at ss_cold and the 3f current falls to 0.04 of
       the quiescent current.
     - serious
     - The inner fingers are driven rail to rail, so they are fully on across each
       crossing, and the outer gates see V1 through 300 fF against about 0.3 pF of gate,
       so their swing (0.25 to 0.3 V at tt) sits near their overdrive.
     - Rows ``function`` and ``h3_out`` at ss_cold. ``core_current`` (the core between its real
       neighbours, current into the real filter, code 8, 2.2 GHz) gives 0.54 mA of 3f
       current at ss_cold and 0.65 mA at tt. The 3f current at 0 and 15 degrees of added skew has not been run.
   * - C2
     - A passive delay path to the outer pair cannot follow a 45 ps spread of driver delay,
       and the locked corners pair slow transistors with slow passives, which can hide it.
     - serious
     - No passive delay path: the outer gates take V1 directly. A series rppd in that path
       lowered the suppression at every value tried (see the failure notes).
     - ``skew_deg_2g4`` at every corner: 46 to 78 degrees. ``main`` run once outside CI at
       two crossings: ss, 1.08 V, -20 C with bcs passives gave 87 degrees, H3 -11.0 dBm,
       suppression 11.2 dB (worst of 10 samples), return loss 11.6 dB; ff, 1.08 V, 85 C with
       wcs passives gave 46 degrees, H3 -7.9 dBm, suppression 14.9 dB, return loss 10.4 dB.
       The skew moves by 41 degrees while every row holds; the budget stays listed.
   * - C3
     - Nothing sets IOUT's DC level: a 10% mismatch of the P and N currents leaves 0.1 mA
       that drives IOUT until a stack leaves saturation.
     - serious
     - An rppd divider inside the core, 2 kohm to each rail (1 kohm to mid-supply,
       0.3 mA), inside the filter's load.
     - ``main`` prints ``iout_dc_min_frac`` and ``iout_dc_max_frac`` at every corner and
       sample; 0.49 to 0.50 of VDD at tt.
