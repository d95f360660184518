Design review
=============

The plan was reviewed twice before and during the first cut: once for ordinary operation,
limits and budgets (R1 to R8), and once more for the combiner's conduction, the outer pair's
timing and the DC level at IOUT (C1 to C3). The first cut was reviewed again before the core
was drawn, for margins, layout, extraction and CI time (F1 to F7). The drawn core and the
model were reviewed in turn, with the plan for the next steps (G1 to G13), and then the
combiner work and the plan for the drawn blocks and the differential mode (H1 to H11; the
rows here are those that the drawn blocks, the procedure, the model and the differential mode's first
cut cover). The drawn blocks and the differential mode's first cut were reviewed with the plan
for the macro (J1 to J8, K1 to K7); the rows here are those that the devices' whole
capacitance and the run time cover. Each finding
below names its failing case as the reviewers worked it by hand, the fix made, and the run
or test that covers it today. A
figure names its run and says whether the core was extracted; R and C rows are as they stood
for the first cut, on the schematic.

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
     - ``decap_impedance`` prints max ``|Z_VDD|`` from 1.9 to 4.8 GHz (0.71 to 0.84 ohm over the
       five corners). ``main`` prints ``vdd_ripple_f_mv`` and ``vdd_ripple_2f_mv`` at every
       corner and sample; the fundamental rows judge the effect.
   * - R2
     - At sf_hot (67 ohm termination, C1 at cap bcs, 0.45 pF at V1) the return loss lands
       at 9.5 to 10.4 dB.
     - serious
     - C1 is 21.6 pF drawn with its plate parasitic on the RFIN side, and the V1 load is
       kept near 0.3 pF.
     - Rows ``input_return_loss`` and ``input_return_loss_driven`` at every corner.
       The whole run at 71ab446, core extracted, gives 12.76 dB small-signal and 12.85 dB
       driven at sf_hot, the least of the five corners. The first cut's run, on the
       schematic, gave 10.6 dB at ff_cold and sf_hot, with 0.36 pF of core load on V1 at
       code 8.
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
       of V2 at 2.4 GHz: 56 degrees at tt in the first cut. The architecture now treats the
       skew as a designed angle, printed at every corner, not as a budget.
   * - R7
     - A static I(V1, V2) model averages away 0.4 mA of capacitive current at 3f, about
       2.3 dB of H3 error.
     - serious
     - The model (veriloga/tripler.va) takes the core's current into IOUT as I(V1, V2) plus
       the currents carried by V1's and V2's slopes, less IOUT's own conductance and
       capacitance, one card a code, fitted with IOUT loaded by the real filter and buffer.
       The slope terms generalise ddt(Q): a charge alone left up to 1.0 dB of 3f current
       (failure notes, Model).
     - Row ``model_agreement`` at every corner: 0.27 to 0.55 dB (ff_cold the worst) in the
       whole run at 71ab446, the model fitted at each corner from block runs in that run,
       core extracted. ``tests/test_model_fit.py`` recovers a known combiner, driver, filter
       and input block, and refuses garbled or missing block results.
   * - R8
     - 40 mV times 8 dB is -10 dBm, not -9, and V1 moves -1.6 dB at ff_cold, so the corner
       margin did not follow.
     - serious
     - Budget of 45 mV at BIN and 9 dB of buffer gain, with a per-corner table.
     - Row ``h3_out`` at every corner (-10.3 dBm at sf_hot, 1.9 GHz, the worst); the
       README's per-corner table. The chain is now budgeted as one product.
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
       The skew moves by 41 degrees while every row holds; it is a designed angle now.
   * - C3
     - Nothing sets IOUT's DC level: a 10% mismatch of the P and N currents leaves 0.1 mA
       that drives IOUT until a stack leaves saturation.
     - serious
     - An rppd divider inside the core, 2 kohm to each rail (1 kohm to mid-supply,
       0.3 mA), inside the filter's load.
     - ``main`` prints ``iout_dc_min_frac`` and ``iout_dc_max_frac`` at every corner and
       sample; 0.49 to 0.50 of VDD at tt.
   * - F1
     - Return loss is 10.6 dB at ff_cold and sf_hot; the drivers' Miller capacitance and the
       rsil termination's 36.8 to 67.3 ohm spread spend the margin, and the V1 budgets of the
       input block and the core contradicted each other.
     - serious
     - R1 and R2 are rppd, 110 ohm each (49.8 to 60.5 ohm over the corners, with almost no
       body capacitance at V1). Smaller outer couplings and smaller drivers were tried and
       cost suppression or H3 (failure notes, Margins for the drawn core).
     - Rows ``input_return_loss`` and ``input_return_loss_driven``, core extracted. The
       11.5 dB schematic target at code 15 is missed by 0.3 dB at ff_cold and listed.
   * - F2
     - Each enabled unit adds about 8 fF of Miller at V1, so code 15 is the worst code, and
       only the picked code was measured.
     - serious
     - ``main`` also prints ``rl_c0_db``, ``rl_c15_db``, ``rl_driven_c0_db`` and
       ``rl_driven_c15_db`` at every corner.
     - Those figures in every whole run (not on the mismatch samples).
   * - F3
     - Slow MOS, 1.08 V, 85 C with wcs passives gives -10.9 dBm, below every locked corner.
     - serious
     - 25% more outer current and 18% more buffer current (failure notes). The case is a row
       of the project's own, ``h3_out_slow_hot`` (ss_cold taken to 85 C), judged with the
       core extracted.
     - Row ``h3_out_slow_hot``. The -9 dBm target is met with the core extracted and missed
       by 1.7 dB on the schematic (listed).
   * - F4
     - The LSB steps the suppression the wrong way; a fixed 3 fF per bit on the gate nodes is
       3 fF per unit on bit 0 and 0.4 fF on bit 3, and bit 0 cannot be split.
     - serious
     - Bit 0 is two fingers, every bit k is k units of two fingers with drivers scaled alike,
       and the layout added dummy Metal3 on bits 1 to 3 to bring each to bit 0's 6.1 fF of
       gate wiring per unit. The dummies were dropped for G12, and each cell's driver is now
       sized for its own wiring.
     - ``bit_delay`` in the core's configuration (``make bit-delay``): the spread of the
       bits' delays is at most 3.9 ps at ff_cold and 5.6 ps at ss_cold, except the N fingers'
       turn-off, where bit 0 trails bit 3 by 9.9 and 11.4 ps (Layout, Bit delays). The
       trim bench's 16-code sweep at every corner.
   * - F5
     - The best code is 8 everywhere and the sweep is flat, so the trim has nothing to show.
     - moderate
     - ``make trim-record`` runs the trim bench on the 10 mismatch samples at tt and at the
       two crossings that move the suppression most, into the Trim record.
     - That record. With the core extracted the best code sits at 12 to 15, above the
       design centre (listed as ``trim_centre``).
   * - F6
     - The buffer loop's bench drove IOUT from a 600 ohm, 0.25 pF stand-in.
     - moderate
     - ``stability`` takes the real input, core and its passives and bias, LO off, RFIN
       through 50 ohm.
     - Row ``buffer_stability``, core extracted, at every corner.
   * - F7
     - A finger drawn is a device extracted: about 230 PSP instances and 430 CPU-minutes for
       the whole run, over CI's limit on two cores.
     - serious
     - layout/merge_fingers.py merges each device's fingers back into one instance with the
       wiring kept (the ``extracted`` key). The function bench runs at 0.53 CPU-s per
       simulated ns against 2.66 per finger.
     - The run time of every clean-clone CI run, recorded in the note Run time.
   * - G1
     - The trim scales the combiner's current and does not move its cut: the combiner's own
       H3-H1 is -3.8, -2.7 and -3.5 dB at codes 0, 8 and 15 (tt, schematic core).
     - serious
     - Measured first: ``main`` prints ``combiner_cut_db`` and the trim bench the cut at
       each code. The note Combiner cut works out that the skew between V2 and the outer
       gates holds the cut under 0 dB at 1.2 V. Three attempts to raise it (a lower outer
       overdrive, the outer gates lagged, a trim of V2's delay) either gave up about 3.3 dB
       of third harmonic, which breaks ``h3_out`` at sf_hot, or lowered it (failure notes,
       Combiner cut and trim). The narrow inner pair and its trim are kept, and the datasheet
       names them as a departure.
     - Row ``combiner_cut`` at every corner, open on the pending list with its figures.
       The trim bench's cut at each code.
   * - G2
     - The layout spends the trim's range: the best code is 12 at tt and 15 at ss_cold with
       the core extracted, against 4 and 5 on the schematic.
     - serious
     - The base is built from the bits' own NAND and NOR cell (8 units, enables tied on), so
       that base and bits switch with one cell and one delay. The padding dummies are gone
       and each cell's driver is sized for its own gate wiring.
     - Row ``trim_centre`` at every corner: codes 6 to 8 except ss_cold (15, open on the
       pending list). ``bit_delay``. The note Layout compares ``main`` and ``trim`` on
       the schematic and extracted at tt and ss_cold: they still differ by 8 and 15 codes.
   * - G3
     - The fundamental keeps under 1 dB over its row at fs_hot (10.93 dB), and the stretch
       row (14 dB at tt) is missed at 12.48 dB.
     - serious
     - The shared driver cell raised the suppression at code 8 and tt from 15.8 to 17.4 dB
       (trim bench, core extracted), and the filter's inductor went from 1.2 to 1.15 nH,
       trading 0.7 dB of third harmonic at sf_hot for 0.9 dB of suppression at fs_hot.
     - Rows ``fund_sup`` and ``fund_sup_mismatch``, and the stretch row, now met.
   * - G4
     - The datasheet called the inner pair wider and the trim a cut-depth control, and did
       not name the rppd termination as a departure.
     - serious
     - The datasheet and README describe the circuit as built, and the datasheet's section
       Departures names each departure from the specification's description with its
       measured reason.
     - The datasheet, section Departures.
   * - G5
     - The model is shown at 2.2 GHz only, while the datasheet's band curves are the model's.
     - moderate
     - ``make sweeps`` runs the whole tripler at 1.9 and 2.4 GHz, +3 dBm, at each corner's
       picked code beside the model, and the datasheet gives the worst difference beside
       its band curves.
     - doc/sweeps/model_check.csv and the Model sweeps record (H2): at 1.9 and 2.4 GHz,
       +3 dBm, -0.68 dB at worst (ff_cold, 1.9 GHz), in the sweeps made at commit e52021d.
   * - G6
     - The two stretch rows read different frequencies.
     - moderate
     - ``main`` also prints ``fund_sup_code8_min_db``, the band's least suppression at code 8.
     - ``main`` at every corner; the datasheet gives both figures.
   * - G7
     - ``make tripler`` on a new machine imports gdstk and klayout, which only ``.ci/run``
       installed.
     - moderate
     - requirements.txt; ``make tripler`` and ``make test`` install from it first, and
       ``.ci/run`` calls ``make test``.
     - Every clean-clone run of ``.ci/run`` with an empty HOME.
   * - G8
     - Each drawn block adds CPU time to a run already near 134 of its 150 CPU-minutes.
     - moderate
     - Measured in every clean-clone run, per configuration: every block drawn, the whole
       run took 159.7 and 166.7 CPU-minutes at 1a4e0fe and d868384, against the 170 of the
       budget (H9).
     - The note Run time.
   * - G9
     - At 1.2 V the inner pair cannot be on with both outer devices saturated, so its width
       cannot move the cut as in the technique paper.
     - serious
     - Confirmed by the note Combiner cut: the inner pair commutates, and because it is
       narrower than the outer pair it clips the combiner's pulse. The two trims tried on
       what sets the cut had no optimum inside the code range, so the trim stays on the inner
       pair's width, now with one driver cell for the base and the bits.
     - The note Combiner cut; the trim bench's cut at each code.
   * - G10
     - A wider inner pair widens the drivers, whose Miller load on V1 breaks the return loss.
     - serious
     - The inner pair is bounded by V1: a base of 8 units and 15 units of bits, 23 units at
       code 15.
     - Rows ``input_return_loss`` and ``input_return_loss_driven``; ``main`` gives both at
       codes 0 and 15 at every corner (the 12 dB target is missed at code 15, listed as
       ``margin_return_loss``).
   * - G11
     - With the outer pair setting the current, two unrelated replicas move IOUT's DC level
       by 0.09 V at 1.08 V.
     - serious
     - The kept design does not let the outer pair set the current (the inner pair clips
       it), and IOUT's DC level stays within the 0.05 VDD target. The single reference is
       not built.
     - ``main``'s ``iout_dc_min_frac`` and ``iout_dc_max_frac`` at every corner and sample.
       Listed as ``outer_reference``.
   * - G12
     - The drawn schematic, the LVS reference, carries no wire capacitors, and padding the
       gate wiring to 6.1 fF per unit ran the drivers near fanout 3.7.
     - serious
     - No padding. The drivers are sized for their wiring instead, which is 3.2 to 7.2 fF
       per unit for bits 3 to 0 and 3.7 fF for the base, not the 2 fF aimed at.
     - ``bit_delay``; the trim bench. Listed as ``gate_wiring``.
   * - G13
     - Drawing the buffer removes the zero-volt probe that the stability bench breaks the
       loop at.
     - moderate
     - Rfb's gate end is the buffer's port FEEDBACK, joined to BIN in the top; the
       stability deck puts its own probe between the two.
     - Row ``buffer_stability`` with the buffer extracted: 77.3 to 85.1 degrees over the
       corners in the whole run at 1a4e0fe.
   * - H1
     - The single-ended combiner cannot raise its own third harmonic over its fundamental;
       the review's ideal delay on the outer gates peaked at +0.1 dB (tt) and +1.5 dB
       (ss_cold) with 3.0 and 4.1 dB less third harmonic.
     - serious
     - Accepted as out of reach in this mode: ``combiner_cut`` carries
       ``out_of_reach`` with the records of its three attempts (doc/attempts) and stays
       printed as unmet on the pending list. The deep cut moves to the differential mode.
     - Row ``combiner_cut``: -1.38 dB (fs_hot) to +0.23 dB (tt) with every block extracted,
       whole run at 1a4e0fe. ``trim_centre`` is met there (best code 8 to 12), so it carries
       no ``out_of_reach``.
   * - H2
     - The datasheet's band and power curves are the model's, but the model was checked
       against the transistors only at +3 dBm; held-out points of its grid were 1.5 to
       1.75 dB off inside the band and up to 3.5 dB at its edge.
     - serious
     - The fit's conditions add 0 and +6 dBm at 1.9 and 2.4 GHz to the power sweep's reach
       and the band's ends, the 0 dBm conditions weighted 3. ``make sweeps`` runs the whole
       tripler beside the model at 13 points of the plotted grid at every corner (the power
       sweep's ends and centre, the band at +3 dBm from 1.8 to 2.5 GHz, the band's ends at
       0 and +6 dBm) into doc/sweeps/model_check.csv; the datasheet draws a model curve only
       with its worst difference beside it.
     - doc/sweeps/model_check.csv and the Model sweeps record, made at e52021d: within 1 dB
       in the band from 0 to +6 dBm at tt, ff_cold, sf_hot and fs_hot; at ss_cold, 0 dBm,
       1.34 to 1.47 dB low, after three recorded attempts (failure notes, Model over its
       grid; ``model_grid`` on the pending list). At -5 dBm up to 7.6 dB (sf_hot), stated
       beside the curve. ``model_agreement`` stays met.
   * - H3
     - The trim moves the suppression by 0.5 to 1.2 dB, and the datasheet gave the
       architecture's range for the best code as 2 to 13.
     - moderate
     - None beyond H1 in this mode; the datasheet reads 3 to 12.
     - The datasheet's Trim section; the trim bench's sweep at every corner.
   * - H4
     - The stretch row before trim read 2.2 GHz only.
     - moderate
     - The lock reads ``main.fund_sup_code8_min_db``; the project's copy follows it.
     - ``signoff lock``; the stretch row, 16.26 dB at tt in the whole run at 1a4e0fe.
   * - H5
     - Drawing the input block adds C1's bottom-plate parasitic and V1's wiring against a
       V1 budget already spent at code 15.
     - moderate
     - Bottom plates on RFIN, the top plates taken short toward the core. Magic extracts
       124 fF on RFIN (160 fF had been estimated) and 21 fF on V1 inside the block.
     - ``main``'s ``rl_c15_db`` at ff_cold: 11.43 dB with every block on its schematic
       and 11.48 dB with every block extracted (the layout cost run and the whole run at
       1a4e0fe); the row ``input_return_loss`` is met at 12.13 dB or more. The 12 dB
       target at code 15 stays missed (``margin_return_loss``).
   * - H6
     - An unbalanced LO's common mode, A sin(delta/2) on every gate, passes the combiner
       uncut and in quadrature with the differential products, so no code nulls it.
     - serious
     - The pins' loads evened (a 0.1 pF pad on V1, the V1N termination half at 59 ohm for
       the inner feeds' load: 0.41 and 0.43 pF, 48 ohm each); the outer pair on the VBN
       replica; the common mode worked out in the note Differential combiner.
     - The rows ``fund_sup_imbalance_plus`` and ``_minus`` and ``h2_sup_imbalance_plus``
       and ``_minus`` of signoff/tripler_diff.toml: the benches ``imbalance_plus`` and
       ``imbalance_minus`` at every corner, the pins +10 degrees and +1 dB, and -10 degrees
       and -1 dB, apart, the procedure picking its code with that LO. Their figures are in
       the README (Differential-input mode); the rows they miss stand on the pending list.
   * - H7
     - With AC-coupled inner gates, a bit cleared by moving its gates' bias through a
       20 kohm feed takes 21 to 98 ns against the procedure's 5 ns hold.
     - serious
     - No bias moves: the code sets the inner pair's width, each bit's fingers joined to the
       coupled gate by a transmission gate and waiting at an off level (NOFF, POFF) when
       cleared; feeds of 1.5 kohm and 780 ohm return the charge a joining bit brings. The
       series switches at the fingers' sources were tried first and cost the cut (failure
       notes, Differential combiner).
     - The row ``bias_step`` (bench ``code_step``, steps 7 to 8 and 15 to 0 at ss_cold and
       ff_cold, the inner gates' DC 5 ns after the step, at most 5 mV); the trim bench and
       the procedure at every corner. With the pins -10 degrees and -1 dB apart at ss_cold
       the procedure still refuses a capture (failure notes, A code's settling within the
       hold).
   * - H8
     - In the paper's mode the outer pair sets the current, so a P/N split of the two
       unrelated replicas flows into IOUT's divider.
     - serious
     - The outer PMOS mirrors a PMOS replica fed with a copy of the VBN replica's current, and
       is twice the NMOS, so at rest both carry one current.
     - The row ``iout_dc`` (``main.iout_dc_dev_frac``, IOUT's DC level from VDD/2 under drive,
       at every corner); ``iout_dc_min_frac`` and ``iout_dc_max_frac`` in every sample of the
       mismatch run. Under drive the cut's own P/N asymmetry moves it beyond 0.05 VDD at the
       skewed corners (README; pending list).
   * - H9
     - Six block configurations and the differential mode would take the run to about 194
       CPU-minutes and 33 minutes, one configuration after another.
     - serious
     - The configurations run side by side in ``make signoff``, each timed: the tripler's
       on every core, the drawn blocks' one after another on two cores beside it. Each
       drawn block's configuration costs about 2.2 CPU-minutes. The pm bench keeps the
       procedure, because its row is a binding row after trim. The tripler's configuration
       alone is the critical path; the trim bench's dwell of 10 ns instead of 25 ns brings
       the whole run to 17 min 15 s and 95.8 CPU-minutes (clean clone at e52021d). The
       differential mode's configuration runs beside it on four cores; its main bench
       leaves out the code ends and the untrimmed band, which no row of the mode reads.
       With it the whole run took 22 min 19 s and 161.0 CPU-minutes (clean clone at
       a9c9db9), the mode's configuration 61.1 CPU-minutes against its 50
       (``diff_ci_budget`` on the pending list).
     - The note Run time, per configuration, in every clean-clone run.
   * - H10
     - A drawn leaf's LVS reference cannot carry wire estimates, so the loads of the wires
       between blocks would disappear once every leaf is drawn.
     - minor
     - The estimates moved into the top's file as ``tripler_wires``, each with its length
       and rate; benches that wire the blocks themselves instantiate it too.
     - Every bench that includes the top; the layout cost table in the README.
   * - H11
     - The procedure refused what a tester captures: its extractor asked for about
       220 GS/s, because it resamples ngspice's uneven steps, and the fixed 0.2 dB check
       between the halves of a capture refused 9 or 10 of 10 noisy 8-bit captures.
     - serious
     - An evenly sampled capture over whole periods is transformed directly from 12.5
       samples a period up; ngspice's captures are still resampled, with the same spectra
       as before. The settle check widens the 0.2 dB bound by five standard deviations of
       the change that the capture's own noise makes, its noise taken from the bins that
       hold no harmonic. The periods per code are a setting (``--periods``), 4 in
       simulation; the 5 ns hold is kept.
     - tests/test_tester_captures.py: 8-bit captures with 5 mV rms at 17 dB and 1 mV rms at
       27 dB of suppression, 0.27 V of H3, 99 GS/s at 2.2 GHz and 40 GS/s at 2.0 GHz, 64
       periods a code, 10 seeds each: no capture refused, every code's score within five
       standard deviations of its own, and a sweep falling 0.2 dB a code from its best at
       code 11 picked at 11 in 10 of 10 seeds in every case. A straight sweep of 0.6 dB over
       the codes (0.055 dB a code) picks 11 in only 4 to 6 of 10 seeds, the rest 10 or 9
       within 0.11 dB of the best: three listed misses (strict xfail), because the 0.05 dB
       tie hands a neighbour nearer 8 the pick. A capture whose H1 moves 1 dB between its
       halves is still refused; the old refusal tests pass unchanged
       (tests/test_harmonics.py, tests/test_trim.py).
   * - J1
     - The merged netlists ran every MOS at the kit's ``pre_layout=0``, which shortens its
       overlap and charge length for an extractor that supplies the gate's coupling; Magic
       supplies none inside a device. The same decks at ``pre_layout=1`` gave a fundamental
       of 9.34 dB at fs_hot, under the 10 dB row.
     - serious
     - layout/merge_fingers.py writes ``pre_layout=1`` on every merged device (Magic's
       ``pre_layout=0`` is still required on its input), and every configuration judges
       the blocks so. ``make pre-layout-0`` runs the tripler's rows at the other bound. The
       outer couplings went from 300 to 500 fF, which brings back the outer gates' swing,
       and the coil from 1.15 to 1.10 nH (failure notes, The devices' whole capacitance).
     - The whole run at ``pre_layout=1``: every binding row met (README, Results, with the
       other bound beside each row); tests/test_merge_fingers.py.
   * - J7
     - The run took 22 min 32 s and 163 CPU-minutes on one machine and 27 min 8 s and 196 on
       another, with up to 14 simulations at once on 8 cores.
     - moderate
     - At most eight simulations at once: ``make signoff`` runs the tripler's configuration
       and then the blocks' on five cores, the differential mode's on three, each timed.
     - The note Run time, per configuration: the clean-clone runs at 5a732d6 and 09445c5 took
       22 min 12 s and 142.9 CPU-minutes, and 21 min 15 s and 134.5.
   * - K2
     - The filter alone cannot buy both margins back at ``pre_layout=1``: each dB of
       fundamental at 2.4 GHz costs about 0.85 dB of H3 at 1.9 GHz.
     - serious
     - The binding rows first, from a lever off the filter's skirt (the outer couplings at
       500 fF, +1.4 dB at fs_hot) and 0.05 nH less coil. The margin targets of 13 dB of
       fundamental and 12 dB of return loss stay missed after three recorded attempts each
       (``margin_fundamental`` at 11.6 dB, ``margin_return_loss`` at 10.7 dB); the buffer's
       current bought 0.08 dB of H3, and the coil at 1.05 nH put H3 under its own target.
     - ``main`` at every corner and slow-hot; the pending list with the best figures.
   * - K5
     - The CI budget breaks: a longer differential hold and the macro's extraction come on
       top of 163 CPU-minutes, and 25 minutes on one machine is 30 on another. On this
       machine the same work took 290 CPU-minutes and 46 minutes once every merged device
       had the whole model.
     - serious
     - Bought back without fewer rows, corners or samples (the note Run time): the captures
       step at most 3 ps (the harmonics' leads read 0.05 to 0.08 dB low against 2 ps, on the
       safe side of every row); the procedure's own capture, the trim bench's reference and
       the sideband and start-up benches, which compare tones of one capture, 4 ps; the
       procedure at 2 periods a code, and in the single-ended top 15 ns of lead and a 3 ns
       hold (the same picks within 0.05 dB at four corners); 10 ns of lead and 8 periods
       for the single-ended main captures; a 5 ns dwell for the trim bench's reference;
       100 ns of start-up; 20 periods of lead in the function deck; a mismatch sample that
       computes its spectrum alone; the model's driver fit filtered in one pass (83 s to
       3 s of CPU a corner, the same cards).
     - The clean-clone runs at 5a732d6 and 09445c5: 22 min 12 s and 142.9 CPU-minutes, and
       21 min 15 s and 134.5; the tripler's configuration 70.1 and 63.3, the differential
       mode's 62.7 and 60.5 (``diff_ci_budget`` against its own 50 on the pending list).
