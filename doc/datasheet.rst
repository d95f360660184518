alrey-tripler datasheet
=======================

alrey-tripler is a hard-macro CMOS frequency tripler on IHP SG13G2 (sg13_lv devices, 1.2 V)
for a 5.7 to 7.2 GHz synthesizer. It takes a 1.9 to 2.4 GHz LO tone of +3 dBm from a 50 ohm
source and delivers its third harmonic into a 50 ohm load. A third-harmonic enhanced combiner
(You Zheng and Carlos E. Saavedra, "A Broadband CMOS Frequency Tripler Using a
Third-Harmonic Enhanced Technique", IEEE Journal of Solid-State Circuits, 2007, sections II
and III) cuts the fundamental on chip, and a T high-pass filter cuts it further. A 4-bit
static trim sets the depth of the combiner's cuts, and a Python procedure picks its code. The
block has no logic and no clock.

Features
--------

- Third harmonic of -12 dBm or more into 50 ohm for 1.9, 2.2 and 2.4 GHz input, at every
  corner.
- Fundamental at least 10 dB and second harmonic at least 8 dB below the third harmonic,
  after trim.
- 50 ohm input termination on chip, input and output AC-coupled.
- Phase-modulation sidebands grow by 9 to 10 dB from input to output (20log10(3) is
  9.54 dB).
- 4-bit static trim of the cut depth. Open trim pins read code 8, the design centre.
- One 1.2 V supply (1.08 to 1.32 V), at most 24 mW at the typical corner, 161 pF of
  decoupling on chip.
- Every device is an sg13_lv transistor or a kit passive, except the filter's inductor, a
  lumped model with Q = 8, since the kit has none.

Block diagram
-------------

::

                       VDD
                        |
                        R1  rppd 110 ohm
                        |
   RFIN ---| C1 |------ V1 ---+--> base inverter, NAND/NOR per trim bit (T0..T3) --> V2[k]
           21.6 pF      |     |
                        R2    +--> 300 fF --> MP3 gate (from VBP)
                        |     +--> 300 fF --> MN6 gate (from VBN)
                       VSS
                                        VDD - MP3 - MP4[k] - IOUT - MN5[k] - MN6 - VSS
                                                  (V2[k])    |   (V2[k])
                                                             |
   IOUT ---| C2 2.17 pF |---+---| C3 1.26 pF |--- BIN ---> tripler_buffer ---| C4 6.9 pF |---> RFOUT
                            |                              MN7 self-biased through Rfb,
                            L 1.2 nH, Q 8                  MP8 biased from VBPB
                            |
                           VSS

   tripler_bias: VBN and VBP for the outer pair, VBPB for the buffer's PMOS
   tripler_decap: two instances of 80 pF of MOS, 30 pF of each behind 6 ohm of damping

The input block terminates RFIN and biases V1 at VDD/2. The core (tripler_core) holds the
input drivers, which make the inverted copy V2 of V1, and the combiner: two inverters
stacked in series, V1 on the outer pair through 300 fF, V2 on the wider inner pair. The
outer pair cuts notches into the current peaks, which raises the third harmonic of IOUT
against its fundamental. The filter (tripler_hpf) passes 3f to the self-biased inverter
buffer (tripler_buffer), which drives RFOUT.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 50

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - LO sine, +3 dBm available from 50 ohm (0.89 V peak open circuit); DC-blocked
     - LO input. C1 (21.6 pF cap_cmim) couples it to V1, which R1 and R2 (rppd, 110 ohm
       each) bias at VDD/2 and terminate in 55 ohm typical (49.8 to 60.5 ohm over the
       corners).
   * - RFOUT
     - output
     - third harmonic, 5.7 to 7.2 GHz, into 50 ohm; DC-blocked
     - Buffer output through C4 (6.9 pF cap_cmim). Every row is judged into 50 ohm to
       ground.
   * - T0..T3
     - input
     - static, 0 or VDD
     - Trim code, T0 the LSB. Each pin drives gates only, its bit's enable inverter and
       the NAND and NOR of its fingers. A 50 kohm rhigh tie holds an open pin (T3 to VDD,
       T0 to T2 to VSS), so open pins read code 8. A driven pin sinks or sources 24 uA at
       1.2 V through its tie.
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of every block, 161 pF of MOS decoupling on chip.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate.

Operating conditions
--------------------

============================  ======  ======  ======  ======
Parameter                     Min     Typ     Max     Unit
============================  ======  ======  ======  ======
Supply, VDD                   1.08    1.20    1.32    V
Temperature                   -20     27      85      C
LO frequency                  1.9             2.4     GHz
LO power available at RFIN            +3              dBm
Source impedance at RFIN              50              ohm
Load at RFOUT                         50              ohm
Trim pins T0..T3              0               VDD     V
============================  ======  ======  ======  ======

Every row is judged at +3 dBm only. The benches feed VDD through 1 nH in series with
0.5 ohm and drive the trim pins with 20 ps edges. The code steps only while the trim
procedure and the trim bench run, and is held otherwise. The corners are the
specification's:

=========  ===  =======  ========  ====================================
corner     MOS  VDD (V)  temp (C)  passives
=========  ===  =======  ========  ====================================
tt         tt   1.20     27        typical
ss_cold    ss   1.08     -20       wcs
ff_cold    ff   1.32     -20       bcs
sf_hot     sf   1.08     85        res wcs, cap bcs, hbt wcs
fs_hot     fs   1.32     85        res bcs, cap wcs, hbt bcs
=========  ===  =======  ========  ====================================

The mismatch rows run 10 fixed-seed samples at tt. One row of the project's own holds the
third harmonic at ss_cold taken to 85 C, which gave less third harmonic than any locked
corner in the first cut.

Absolute limits
---------------

None are characterised. No bench takes the supply above 1.32 V, the temperature outside
-20 to 85 C, the LO above +3 dBm or a trim pin beyond the rails, and the macro contains no
ESD devices. Protection belongs to the pads of the chip that places it.

Electrical characteristics
--------------------------

Each row is judged at +3 dBm from 50 ohm into 50 ohm and at the code that the trim
procedure picks on the corner's nominal part, unless its text says otherwise. Rows marked
stretch gate nothing.

.. electrical: begin

Generated by doc/datasheet_records.py from the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23, verdict PASS). The core (drivers, combiner and trim fingers) is simulated from its extracted layout, with its fingers merged back, and the other blocks are schematics with estimated wiring. signoff's own table calls every row 'on the schematic' for that reason. Typ is the value at tt, and Min and Max run over the cases named under Over. Of the 19 rows, 17 are met, 1 is missed and 1 is reported with no limit.

=====================================================================================================================  ========================  ======================  =======  ========  =======  ======  =========================  ===========================  ==================================
Parameter                                                                                                              Row                       Limit                   Min      Typ (tt)  Max      Unit    Over                       Status                       Source
=====================================================================================================================  ========================  ======================  =======  ========  =======  ======  =========================  ===========================  ==================================
Third harmonic leads all other output tones, typical                                                                   function_tt               at least 0                       15.77              dB      tt                         met                          extracted core, 07f2208
Third harmonic leads all other output tones, every corner                                                              function                  at least 0              14.06    15.77     17.45    dB      the 5 corners              met                          extracted core, 07f2208
Third-harmonic output into 50 ohm, least of 1.9, 2.2 and 2.4 GHz input                                                 h3_out                    at least -12            -7.86    -2.80     -0.35    dBm     the 5 corners              met                          extracted core, 07f2208
Fundamental below the third harmonic, least of the three input frequencies                                             fund_sup                  at least 10             10.93    12.48     12.90    dB      the 5 corners              met                          extracted core, 07f2208
Fundamental below the third harmonic, mismatch run at the code the procedure picked for the typical corner             fund_sup_mismatch         at least 10             12.18              12.72    dB      10 mismatch samples at tt  met                          extracted core, 07f2208
Second harmonic below the third harmonic, least of the three input frequencies                                         h2_sup                    at least 8              15.25    16.64     16.98    dB      the 5 corners              met                          extracted core, 07f2208
Second harmonic below the third harmonic, mismatch run                                                                 h2_sup_mismatch           at least 8              15.98              17.23    dB      10 mismatch samples at tt  met                          extracted core, 07f2208
Input return loss, small signal, 1.9 to 2.4 GHz                                                                        input_return_loss         at least 10             12.76    13.47     13.50    dB      the 5 corners              met                          extracted core, 07f2208
Input return loss at +3 dBm drive, at 1.9, 2.2 and 2.4 GHz                                                             input_return_loss_driven  at least 10             12.85    13.38     13.50    dB      the 5 corners              met                          extracted core, 07f2208
Sideband growth, input to output, 20 MHz phase modulation at 2.2 GHz                                                   sideband_growth           at least 9, at most 10  9.53     9.57      9.65     dB      the 5 corners              met                          extracted core, 07f2208
Supply power with +3 dBm drive, greatest of the three input frequencies                                                supply_power              at most 24                       17.07              mW      tt                         met                          extracted core, 07f2208
Fundamental suppression of the best of 16 codes less that of the code the procedure picked                             trim_loss                 at most 1               0        0         0.018    dB      the 5 corners              met                          extracted core, 07f2208
Phase margin of the self-biased output buffer's loop, with its real source and load                                    buffer_stability          at least 60             79.10    82.60     86.75    deg     the 5 corners              met                          extracted core, 07f2208
From the supply at 90% to the output third harmonic within 1 dB of its final level                                     startup                   at most 200             9.06     19.99     39.99    ns      the 5 corners              met                          extracted core, 07f2208
Verilog-A model against transistors, third-harmonic output at 2.2 GHz, worst of codes 0, 8 and 15                      model_agreement           at most 1.5             0.27     0.39      0.55     dB      the 5 corners              met                          model against transistors, 07f2208
Additive output noise floor near 6.6 GHz, an estimate from .noise at the operating point                               noise_floor               no limit                -156.96  -156.07   -153.39  dBc/Hz  the 5 corners              reported, no limit, stretch  extracted core, 07f2208
Fundamental suppression after trim, typical (stretch)                                                                  fund_sup_trimmed_tt       at least 14                      12.48              dB      tt                         missed, stretch              extracted core, 07f2208
Fundamental suppression before trim, code 8 at 2.2 GHz, typical (stretch)                                              fund_sup_untrimmed_tt     at least 12                      15.77              dB      tt                         met, stretch                 extracted core, 07f2208
Third-harmonic output into 50 ohm, least of 1.9, 2.2 and 2.4 GHz input, slow MOS at 1.08 V and 85 C with wcs passives  h3_out_slow_hot           at least -12            -8.13              -8.13    dBm     ss_cold at 85 C            met                          extracted core, 07f2208
=====================================================================================================================  ========================  ======================  =======  ========  =======  ======  =========================  ===========================  ==================================

- ``fund_sup_trimmed_tt`` (stretch) is missed: 12.48 dB against at least 14 dB. On the pending list: stretch row, 12.48 dB at tt with the core extracted against 14 dB; it gates nothing. Of three filter attempts (failure notes, Trimmed suppression under the stretch row) L at 1.05 nH met it (14.89 dB) but took H3 at sf_hot, 1.9 GHz, from -7.86 to -9.91 dBm, so it was not kept.

.. electrical: end

Trim
----

The code sets the width of the combiner's inner pair, and so the depth of its cuts. Code 0
to 15 on T3..T0 enables binary-weighted fingers of 1, 2, 4 and 8 units beside a base of 4
units, so the inner pair is 4 units wide at code 0, 12 at code 8 (the design centre) and 19
at code 15. A unit is 2 um of PMOS (MP4[k]) and 1 um of NMOS (MN5[k]), each drawn as two
fingers. Each bit's fingers have their own drivers from V1, a NAND for the P fingers and a
NOR for the N fingers, so a cleared bit holds its fingers off with no switch in V2's path.
The filter, the buffer and the band do not change with the code.

Procedure
~~~~~~~~~

The procedure (tripler/trim.py) needs the LO on at 2.2 GHz, +3 dBm. In one continuous run it
holds code 8 for 25 ns, then steps codes 0 to 15, each held 5 ns and then captured at RFOUT
for 4 input periods. The coherent extractor (tripler/harmonics.py) gives H1 and H3 of each
capture, and the procedure picks the code with the greatest H3-H1. Scores within 0.05 dB tie,
and a tie goes to the code nearer 8, then to the lower code. The picked code is then held on
T0..T3.

On a part under test the procedure is called from Python: ``run_procedure(capture, f0)``
calls ``capture(windows, stop, f0)`` once, which applies the code schedule to the pins and
returns RFOUT's samples over each code's window as ``{code: (t, v)}``, or raises. The package
holds no tester back end.

On a simulated part, ``python3 -m tripler.trim`` runs the procedure with ngspice as its
capture, from the project's root::

    python3 -m tripler.trim [--f0 2.2e9] [--pin-dbm 3.0] [--workdir FOLDER]

It takes the input frequency (Hz) and available power (dBm), and a run folder, by default
``$SIGNOFF_DIR``. The deck includes the corner's model header from ``$SIGNOFF_HEADER`` and
the cells' netlist from ``$SIGNOFF_NETLIST``, which signoff sets for a bench of kind
command. Outside signoff they can name the ``header.spice`` and ``cells.spice`` that a
bench's run folder holds, and ngspice must load the kit's OSDI models (the kit's
``.spiceinit`` in the run folder, with ``PDK=ihp-sg13g2``). It writes its deck, log and
capture into the run folder. On success it prints ``code = N`` and ``score_cK = ...``, H3-H1
in dB at each code K, and exits 0. Run this way with the tt header and cells of the whole
run at commit c6d4a72, it printed ``code = 12``, as the main and trim benches did at tt.

It refuses, printing ``error: ...`` on stderr and exiting 1, and never returns a default
code, when:

- a variable that it needs is not set, or ngspice fails, leaves no capture or stops short;
- a capture is not a whole number of periods, holds under two periods, too few points, a
  gap, NaN or inf, or is truncated;
- H1 or H3 differs by more than 0.2 dB between the halves of a capture (unsettled);
- the scores do not cover codes 0 to 15 exactly, or one is not finite.

Best code over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. trim codes: begin

Generated by doc/datasheet_records.py from the benches main and trim of the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23, verdict PASS), core extracted. H3-H1 is at RFOUT with 2.2 GHz, +3 dBm in, each code settled 25 ns. The best of the 16 codes is 12 at tt, ff_cold and fs_hot, and 15 at ss_cold and sf_hot. Code 8 lies 0.00 to 0.56 dB under the best. The main and trim benches each run the procedure, and they picked the same code at every corner.

=======  ===========  ===========  ==========  ==============  ====================  ======================  ======================
corner   code (main)  code (trim)  best of 16  trim loss (dB)  H3-H1 at code 8 (dB)  H3-H1 at the pick (dB)  H3-H1 at the best (dB)
=======  ===========  ===========  ==========  ==============  ====================  ======================  ======================
tt       12           12           12          0.000           15.77                 15.88                   15.88
ss_cold  15           15           15          0.000           14.29                 14.85                   14.85
ff_cold  8            8            12          0.003           17.45                 17.45                   17.46
sf_hot   12           12           15          0.018           15.13                 15.33                   15.34
fs_hot   12           12           12          0.000           14.06                 14.14                   14.14
=======  ===========  ===========  ==========  ==============  ====================  ======================  ======================

.. trim codes: end

With the core extracted the sweep climbs from code 0 to a plateau from code 8 up, so the
best code sits above the centre. Over the 10 mismatch samples at tt the best code is 8, 12,
14 or 15, with code 8 at most 0.17 dB under the best. At the slow crossings ss_bcs_cold and
ss_wcs_hot the best code is 15, the top of the range, and code 0 gives 7.75 dB at
ss_bcs_cold, so there the pick matters (Trim record, Findings). The architecture places the
best code within 2 to 13 at every corner and crossing, and this stands open (see Open
items).

Behavioural model
-----------------

``veriloga/tripler.va`` models the tripler from RFIN to RFOUT against VSS, for system
simulation in ngspice: the input network and the core's load on V1, the drivers (a lag of
V1, an inverting tanh and a lag), the core's current into IOUT as a surface in V1 and V2
with the currents carried by their slopes and IOUT's own conductance and capacitance, the
filter's C2, L, R and C3, and the buffer's input C and G, limiting transconductance, output
R-C and C4. Supply and trim pins are not ports: a card holds one corner and one code.

``make model`` compiles it with OpenVAF into ``build/osdi/tripler.osdi``. The model bench,
``signoff sim signoff/tripler.toml model --corner CORNER``, fits the cards of codes 0, 8 and
15 at that corner from block simulations of the transistors (core extracted), writes them
to ``tripler_cards.spice`` in its run folder, and compares the model with the whole tripler
(row ``model_agreement`` above). The sweep bench ``model_sweeps`` fits all 16 codes the same
way. A card is used as::

    .include tripler_cards.spice
    N1 rfin rfout 0 tripler_c8
    .control
    pre_osdi build/osdi/tripler.osdi
    ...

with RFIN fed from 50 ohm and RFOUT loaded by 50 ohm, as the cards were fitted. The fit
covers -5 to +10 dBm at 2.2 GHz and +3 dBm at 1.8 and 2.5 GHz; outside that range the
polynomial surfaces are not fitted and the model's figures are not characterised. At tt it
reads 0.96 dB less third harmonic than the transistors at 0 dBm, and 0.26 and 0.13 dB less at
+3 and +6 dBm, against the whole tripler with its core extracted (the model sweeps made at
commit 67654a2).

Main curves
-----------

The curves are drawn by ``doc/datasheet_plots.py`` from the records in ``doc/datasheet/``,
which ``doc/datasheet_records.py RUN_FOLDER`` writes from a whole run's folder, and from
the model's sweeps in ``doc/sweeps/``. Each caption names the run and says whether its
curves come from the model or from transistors, and which blocks were extracted.

.. figures: begin

Generated by doc/datasheet_plots.py from doc/datasheet/ and doc/sweeps/.

.. figure:: img/ds_spectrum_tt.png

   **Figure 1. Output spectrum at tt.** Output spectrum at RFOUT (H1 to H5) at tt with 2.2 GHz at +3 dBm in, code 8, untrimmed. From transistors, tripler_core extracted, the other blocks schematic: the function bench of the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23).

.. figure:: img/ds_h3_band.png

   **Figure 2. Third harmonic over the band.** Third harmonic at RFOUT over the band, at the code that the procedure picked for each corner (+3 dBm in). Points: transistors, tripler_core extracted, the other blocks schematic, the main bench of the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23). Lines: the model's code-by-frequency sweep at the same code, from doc/sweeps/code_frequency.csv as committed at 71ab446 (2026-12-23) (the record's own note: Generated by doc/model_sweeps.py: model sweeps made on 2026-12-23 at commit 67654a2 by signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 3 --out build/sweeps/model).

.. figure:: img/ds_trim_codes.png

   **Figure 3. Fundamental suppression against trim code.** Fundamental suppression (H3-H1 at RFOUT) at each trim code, 2.2 GHz at +3 dBm in, each code settled 25 ns and captured for 16 periods. The ring marks the code that the procedure picked. From transistors, tripler_core extracted, the other blocks schematic: the trim bench of the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23).

.. figure:: img/ds_h3_power.png

   **Figure 4. Third harmonic against input power.** Third harmonic at RFOUT against available input power, from doc/sweeps/power.csv as committed at 71ab446 (2026-12-23) (the record's own note: Generated by doc/model_sweeps.py: model sweeps made on 2026-12-23 at commit 67654a2 by signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 3 --out build/sweeps/model). Lines: the model at each corner. Points: transistors at tt, as that record gives them. The dotted line marks +3 dBm, where every row is judged.

.. figure:: img/ds_return_loss.png

   **Figure 5. Input return loss over the band.** Input return loss at RFIN (-S11, small signal, .ac) from 1.9 to 2.4 GHz at the code that the procedure picked for each corner. From transistors, tripler_core extracted, the other blocks schematic: the main bench of the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23).

.. figures: end

Layout
------

Only the core is drawn: the input drivers, the combiner and its trim fingers, 54 sg13_lv
transistors from the kit's PCells, placed and wired by layout/tripler_core.py. Its
couplings, DC feeds, IOUT divider and pin ties, and every other block, are schematics with
estimated wiring, so the macro has no outline yet and RFIN and RFOUT have no drawn place.
The P stack lies above IOUT and the N stack below, mirror-symmetric about it. Each trim
bit's fingers are split in two halves about the centre line, with dummies at the row ends,
and V1 reaches every driver along one Metal3 spine. The core is DRC clean and matches its
schematic in LVS (Core layout).

.. layout: begin

Generated by doc/datasheet_records.py from the layout that the whole run ``signoff run signoff/tripler.toml`` at commit 07f2208 (2026-12-23, verdict PASS) extracted. The cell is 69.8 by 30.7 um. Places are the port labels, in um from the cell's lower left corner.

====  ======  ======  ======
port  layer   x (um)  y (um)
====  ======  ======  ======
V1    Metal3  37.59   15.17
IOUT  Metal1  37.59   15.17
T0    Metal3  6.50    15.17
T1    Metal3  4.60    15.17
T2    Metal3  2.70    15.17
T3    Metal3  0.80    15.17
GN    Metal2  37.59   12.84
GP    Metal2  37.59   18.00
VDD   Metal1  34.89   24.76
VDD   Metal1  34.89   1.20
VSS   Metal1  34.89   30.03
VSS   Metal1  34.89   6.19
====  ======  ======  ======

.. layout: end

V1 and IOUT sit on the centre of the cell, with GP just above and GN just below. T0 to T3
enter on Metal3 verticals at the left edge. Each half of the cell has two Metal1 rails. In
the upper half VDD runs between the P stack and its driver rows and VSS along the top edge,
and the lower half mirrors it, with VSS between the N stack and its drivers and VDD along
the bottom edge. The rails of each net are joined on Metal3 at the right edge.

.. figure:: img/tripler_core_layout.png

   The drawn core, as ``make layout-png`` draws it with KLayout's viewer from
   layout/tripler_core.py. A picture of the drawing, not a simulation, committed with the
   drawn core at f93373d.

Open items
----------

The whole run at commit 07f2208 ended SIGNOFF PASS for both configurations: every binding
row of the specification is met, model_agreement among them, and the three planted faults
are caught. What stays open is on the pending list (signoff/pending), and none of it is a
binding row:

- The stretch row ``fund_sup_trimmed_tt`` is missed: 12.48 dB at tt with the core extracted,
  against 14 dB, and it gates nothing. Of three filter attempts, a 1.05 nH inductor met it
  (14.89 dB) but took the third harmonic at sf_hot, 1.9 GHz, from -7.86 to -9.91 dBm, so
  it was not kept (Design failures, Output chain).
- The trim's centre (``trim_centre``): with the core extracted the best code is 12 at tt and
  15, the top of the range, at ss_cold and at both slow crossings. Doubling the base pair
  moved the pick to code 0 and cost 1.1 to 1.5 dB of suppression, so it was reverted
  (Design failures, Drawn core).
- Budgets of the architecture, which are design targets rather than limits, stand missed:
  the filter's impedance ratios (``hpf_ratio_budget``), the margins set for the drawn core
  (``margin_h3`` on the schematic, ``margin_fund_sup`` at 10.9 dB against 12 dB at fs_hot
  with the core extracted, ``margin_return_loss`` on the schematic) and the budgets stated
  at tt that the crossings miss (``crossing_budgets``). Every locked row holds where they are
  missed.
