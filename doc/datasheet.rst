alrey-tripler datasheet
=======================

alrey-tripler is a hard-macro CMOS frequency tripler on IHP SG13G2 (sg13_lv devices, 1.2 V)
for a 5.7 to 7.2 GHz synthesizer. It takes a 1.9 to 2.4 GHz LO tone of +3 dBm from a 50 ohm
source and delivers its third harmonic into a 50 ohm load. A third-harmonic enhanced combiner
(You Zheng and Carlos E. Saavedra, "A Broadband CMOS Frequency Tripler Using a
Third-Harmonic Enhanced Technique", IEEE Journal of Solid-State Circuits, 2007, sections II
and III) and a T high-pass filter cut the fundamental on chip. A 4-bit static trim sets the
width of the combiner's inner pair, and a Python procedure picks its code. The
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
- 4-bit static trim of the combiner's inner pair. Open trim pins read code 8, the design
  centre.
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
   RFIN ---| C1 |------ V1 ---+--> NAND/NOR cell for the base and per trim bit (T0..T3) --> V2[k]
           21.6 pF      |     |
                        R2    +--> 500 fF --> MP3 gate (from VBP)
                        |     +--> 500 fF --> MN6 gate (from VBN)
                       VSS
                                        VDD - MP3 - MP4[k] - IOUT - MN5[k] - MN6 - VSS
                                                  (V2[k])    |   (V2[k])
                                                             |
   IOUT ---| C2 2.17 pF |---+---| C3 1.26 pF |--- BIN ---> tripler_buffer ---| C4 6.9 pF |---> RFOUT
                            |                              MN7 self-biased through Rfb,
                            L 1.10 nH, Q 8                 MP8 biased from VBPB
                            |
                           VSS

   tripler_bias: VBN and VBP for the outer pair, VBPB for the buffer's PMOS
   tripler_decap: two instances of 80 pF of MOS, 30 pF of each behind 6 ohm of damping

The input block terminates RFIN and biases V1 at VDD/2. The core (tripler_core) holds the
input drivers, which make the inverted copy V2 of V1, and the combiner: two inverters
stacked in series, V1 on the outer pair through 500 fF, V2 on the inner pair. The inner pair
is narrower than the outer pair and commutates the current between the P and N branches,
while the outer gates' swing cuts it back near each peak of V1. The filter (tripler_hpf)
passes 3f to the self-biased inverter buffer (tripler_buffer), which drives RFOUT. The
combiner's own current still holds more fundamental than third harmonic (its cut is 2.6 to
4.1 dB below 0 dB at the picked code), so the filter does most of the fundamental's
suppression (see Departures).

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
stretch gate nothing. The figures come from the clean-clone run of commit 5a732d6; commit edf4ee6,
which the tables name, changed records only, and every input of that run matches it.

.. electrical: begin

Generated by doc/datasheet_records.py from the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24, verdict OPEN). Every drawn block is simulated from its extracted layout (C only), those with transistors with their fingers merged back; the inductor is its lumped model, and the top that wires the blocks a schematic with the wires between blocks estimated. Typ is the value at tt, and Min and Max run over the cases named under Over. Of the 21 rows, 17 are met, 3 are missed and 1 is reported with no limit.

=====================================================================================================================  ========================  ======================  =======  ========  =======  ======  =========================  ===========================  ==================================
Parameter                                                                                                              Row                       Limit                   Min      Typ (tt)  Max      Unit    Over                       Status                       Source
=====================================================================================================================  ========================  ======================  =======  ========  =======  ======  =========================  ===========================  ==================================
Third harmonic leads all other output tones, typical                                                                   function_tt               at least 0                       16.42              dB      tt                         met                          extracted layout, edf4ee6
Third harmonic leads all other output tones, every corner                                                              function                  at least 0              14.82    16.42     17.42    dB      the 5 corners              met                          extracted layout, edf4ee6
Third-harmonic output into 50 ohm, least of 1.9, 2.2 and 2.4 GHz input                                                 h3_out                    at least -12            -8.83    -3.76     -1.69    dBm     the 5 corners              met                          extracted layout, edf4ee6
Fundamental below the third harmonic, least of the three input frequencies                                             fund_sup                  at least 10             11.55    12.92     13.28    dB      the 5 corners              met                          extracted layout, edf4ee6
Fundamental below the third harmonic, mismatch run at the code the procedure picked for the typical corner             fund_sup_mismatch         at least 10             12.77              13.04    dB      10 mismatch samples at tt  met                          extracted layout, edf4ee6
Second harmonic below the third harmonic, least of the three input frequencies                                         h2_sup                    at least 8              13.96    15.45     16.04    dB      the 5 corners              met                          extracted layout, edf4ee6
Second harmonic below the third harmonic, mismatch run                                                                 h2_sup_mismatch           at least 8              14.66              16.20    dB      10 mismatch samples at tt  met                          extracted layout, edf4ee6
Input return loss, small signal, 1.9 to 2.4 GHz                                                                        input_return_loss         at least 10             10.71    11.10     11.10    dB      the 5 corners              met                          extracted layout, edf4ee6
Input return loss at +3 dBm drive, at 1.9, 2.2 and 2.4 GHz                                                             input_return_loss_driven  at least 10             10.77    11.01     11.33    dB      the 5 corners              met                          extracted layout, edf4ee6
Sideband growth, input to output, 20 MHz phase modulation at 2.2 GHz                                                   sideband_growth           at least 9, at most 10  9.52     9.54      9.57     dB      the 5 corners              met                          extracted layout, edf4ee6
Supply power with +3 dBm drive, greatest of the three input frequencies                                                supply_power              at most 24                       17.17              mW      tt                         met                          extracted layout, edf4ee6
Fundamental suppression of the best of 16 codes less that of the code the procedure picked                             trim_loss                 at most 1               0        0.023     0.05     dB      the 5 corners              met                          extracted layout, edf4ee6
Phase margin of the self-biased output buffer's loop, with its real source and load                                    buffer_stability          at least 60             79.82    83.21     87.31    deg     the 5 corners              met                          extracted layout, edf4ee6
From the supply at 90% to the output third harmonic within 1 dB of its final level                                     startup                   at most 200             12.69    25.45     39.99    ns      the 5 corners              met                          extracted layout, edf4ee6
Verilog-A model against transistors, third-harmonic output at 2.2 GHz, worst of codes 0, 8 and 15                      model_agreement           at most 1.5             0.14     0.38      0.57     dB      the 5 corners              met                          model against transistors, edf4ee6
Additive output noise floor near 6.6 GHz, an estimate from .noise at the operating point                               noise_floor               no limit                -156.36  -155.29   -152.76  dBc/Hz  the 5 corners              reported, no limit, stretch  extracted layout, edf4ee6
Fundamental suppression after trim, least of 1.9, 2.2 and 2.4 GHz, typical (stretch)                                   fund_sup_trimmed_tt       at least 14                      12.92              dB      tt                         missed, stretch              extracted layout, edf4ee6
Fundamental suppression before trim, code 8, least of 1.9, 2.2 and 2.4 GHz, typical (stretch)                          fund_sup_untrimmed_tt     at least 12                      12.92              dB      tt                         met, stretch                 extracted layout, edf4ee6
Third-harmonic output into 50 ohm, least of 1.9, 2.2 and 2.4 GHz input, slow MOS at 1.08 V and 85 C with wcs passives  h3_out_slow_hot           at least -12            -7.90              -7.90    dBm     ss_cold at 85 C            met                          extracted layout, edf4ee6
Combiner's own third harmonic against its fundamental, current into the filter, picked code, 2.2 GHz                   combiner_cut              at least 0              -4.15    -2.73     -2.62    dB      the 5 corners              missed                       extracted layout, edf4ee6
Best of the 16 trim codes, fundamental suppression at RFOUT, 2.2 GHz                                                   trim_centre               at least 3, at most 12  3.00     7.00      15.00    code    the 5 corners              missed                       extracted layout, edf4ee6
=====================================================================================================================  ========================  ======================  =======  ========  =======  ======  =========================  ===========================  ==================================

- ``fund_sup_trimmed_tt`` (stretch) is missed: 12.92 dB against at least 14 dB. It stands on no line of the pending list.
- ``combiner_cut`` is missed: -4.15 dB against at least 0 dB. On the pending list: the combiner's own H3-H1 is -4.1 dB (fs_hot) to -2.6 dB (sf_hot) with every block extracted and the devices' whole capacitance (main), against 0 dB at every corner; out of reach in the single-ended mode with its three recorded attempts (a lower outer overdrive, the outer gates lagged behind V2, V2's delay trimmed), each of which traded third harmonic for cut or lowered it; the skew between V2 and the outer gates holds it under 0 dB, the more so with the drivers' whole capacitance (Combiner cut; The devices' whole capacitance).
- ``trim_centre`` is missed: 15.00 code against at least 3, at most 12 code. On the pending list: the trim bench's best code is 15 at ss_cold, 3 at ff_cold and 7 elsewhere with the devices' whole capacitance (trim), against 3 to 12: the slow drivers want about 2.1 times the inner width that the fast ones do, where codes 3 to 12 span 1.8 times; three attempts in the failure notes (The devices' whole capacitance): the 500 fF couplings and the 1.05 nH coil (best code 15 both), and a base of 4 units with bits twice as wide (best code 7, but return loss 9.97 dB at the picked code, under the specification's 10 dB).

.. electrical: end

Trim
----

The code sets the width of the combiner's inner pair. Code 0 to 15 on T3..T0 enables
binary-weighted fingers of 1, 2, 4 and 8 units beside a base of 8 units, so the inner pair
is 8 units wide at code 0, 16 at code 8 (the design centre) and 23 at code 15. A unit is
2 um of PMOS (MP4[k]) and 1 um of NMOS (MN5[k]), each drawn as two fingers. The base and
each bit have their own drivers from V1 in one cell, a NAND for the P fingers and a NOR for
the N fingers. A cleared bit holds its fingers off with no switch in V2's path, and the
base's enables are tied on. The inner pair clips the combiner's current, so the code moves
the fundamental suppression at RFOUT by 0.5 to 1.5 dB over the 16 codes at each corner,
with the third harmonic (trim bench, every block extracted with the devices' whole
capacitance). The filter, the buffer and the band
do not change with the code.

Procedure
~~~~~~~~~

The procedure (tripler/trim.py) needs the LO on at 2.2 GHz, +3 dBm. In one continuous run it
holds code 8 for 15 ns, then steps codes 0 to 15, each held 3 ns and then captured at RFOUT
for 2 input periods in simulation (the differential top holds 25 ns, then 5 ns a code, and
captures 4 periods). The coherent extractor (tripler/harmonics.py) gives H1 and H3 of each
capture, and the procedure picks the code with the greatest H3-H1. Scores within 0.05 dB tie,
and a tie goes to the code nearer 8, then to the lower code. The picked code is then held on
T0..T3.

On a part under test the procedure is called from Python: ``run_procedure(capture, f0,
periods)`` calls ``capture(windows, stop, f0)`` once, which applies the code schedule to the
pins and returns RFOUT's samples over each code's window as ``{code: (t, v)}``, or raises.
The package holds no tester back end. The capture that a tester supplies:

- Sampling. RFOUT sampled evenly from each window's start, coherently with the LO: the
  window of ``periods`` input periods, and each half of it, holds a whole number of
  samples (45 a period is 99 GS/s at 2.2 GHz; 20 a period is 40 GS/s at 2.0 GHz). It needs
  12.5 samples a period or more, 2.5 a period of the fifth harmonic: 23.75, 27.5 and
  30 GS/s at 1.9, 2.2 and 2.4 GHz. Such a capture is transformed directly, with no
  resampling. Tones above half the sample rate fold onto H1 to H5 (at 20 samples a
  period H17 falls on H3), so the front end must stop them. A capture that is not
  coherent is resampled as a simulator's is, and needs 100 samples a period (220 GS/s at
  2.2 GHz) and a sample at or past the window's end.
- Times counted from the procedure's start, to 8 significant digits or more.
- Periods per code: 2 in simulation, 64 on a part. Each code is held 3 ns before its
  capture, and code 8 for 15 ns first, so 64 periods at 2.2 GHz take about 530 ns.
- Noise. Tested with an 8-bit converter over +-0.4 V and 0.27 V of H3 at RFOUT: 5 mV rms
  of white noise at 17 dB of suppression and 1 mV rms at 27 dB, 64 periods a code. Each
  code's H3-H1 then scatters by 0.026 to 0.031 dB rms at 99 GS/s and 0.038 to 0.046 dB
  at 40 GS/s (four times that at 4 periods); codes within about 0.15 dB of each other are
  decided by the noise and the 0.05 dB tie. On a sweep that falls 0.2 dB a code from its
  best at code 11 the procedure picked code 11 in 10 of 10 seeds in each case; on a
  straight sweep of 0.6 dB over the 16 codes (0.055 dB a code) it picked 11 in 4 to 6 of
  10 seeds and otherwise 10 or 9, within 0.11 dB of the best (tests/test_tester_captures.py,
  synthetic captures).
- Settling. A capture whose H1 or H3 changes between its halves by more than 0.2 dB plus
  five standard deviations of the change that its own noise makes is refused; the noise
  is taken from the bins that hold no harmonic. At 64 periods, 99 GS/s, 5 mV rms and 17 dB
  this refuses a change of about 0.48 dB or more. A capture with no noise keeps the 0.2 dB
  bound. By the normal tail and the scatter of the noise's own estimate (a calculation,
  not a count of runs), the 32 checks of a procedure refuse a settled part about once in
  45,000 runs at 64 periods and once in 800 at 4 periods.

On a simulated part, ``python3 -m tripler.trim`` runs the procedure with ngspice as its
capture, from the project's root::

    python3 -m tripler.trim [--f0 2.2e9] [--pin-dbm 3.0] [--periods 2] [--workdir FOLDER]

It takes the input frequency (Hz), the available power (dBm), the periods captured at
each code, and a run folder, by default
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
- H1 or H3 differs between the halves of a capture by more than 0.2 dB and its noise's
  allowance (unsettled);
- the scores do not cover codes 0 to 15 exactly, or one is not finite.

Best code over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. trim codes: begin

Generated by doc/datasheet_records.py from the benches main and trim of the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24, verdict OPEN), every block extracted. H3-H1 is at RFOUT with 2.2 GHz, +3 dBm in, each code settled 5 ns. The best of the 16 codes is 3 at ff_cold, 7 at tt, sf_hot and fs_hot, and 15 at ss_cold. Code 8 lies 0.02 to 0.37 dB under the best. The main and trim benches each run the procedure, and they picked the same code at every corner.

=======  ===========  ===========  ==========  ==============  ====================  ======================  ======================
corner   code (main)  code (trim)  best of 16  trim loss (dB)  H3-H1 at code 8 (dB)  H3-H1 at the pick (dB)  H3-H1 at the best (dB)
=======  ===========  ===========  ==========  ==============  ====================  ======================  ======================
tt       8            8            7           0.023           16.32                 16.32                   16.34
ss_cold  14           14           15          0.040           14.96                 15.29                   15.33
ff_cold  3            3            3           0.000           17.28                 17.46                   17.46
sf_hot   8            8            7           0.050           15.78                 15.78                   15.82
fs_hot   8            8            7           0.032           14.71                 14.71                   14.75
=======  ===========  ===========  ==========  ==============  ====================  ======================  ======================

.. trim codes: end

With every block extracted and the devices' whole capacitance, the sweep peaks at code 7 at
tt, sf_hot and fs_hot, at code 3 at ff_cold, and climbs to code 15 at ss_cold (15.33 dB
there, 15.10 dB at code 7); the procedure picked 8, 8, 8, 3 and 14 (clean-clone run at
commit 5a732d6). The architecture places the best code within 3 to 12 at every corner; ss_cold
misses it (``trim_centre``, on the pending list), because its slow drivers want about twice
the inner width that ff_cold's want, more than the code range spans without loading V1 past
the return-loss row (Design failures, The devices' whole capacitance). The trim record, the
crossings and the mismatch samples' best codes were made before this and have not been
made again.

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
15 at that corner from block simulations of the transistors (every drawn block extracted), writes them
to ``tripler_cards.spice`` in its run folder, and compares the model with the whole tripler
(row ``model_agreement`` above). The sweep bench ``model_sweeps`` fits all 16 codes the same
way. A card is used as::

    .include tripler_cards.spice
    N1 rfin rfout 0 tripler_c8
    .control
    pre_osdi build/osdi/tripler.osdi
    ...

with RFIN fed from 50 ohm and RFOUT loaded by 50 ohm, as the cards were fitted. The fit
covers -5 to +10 dBm at 2.2 GHz, +3 dBm at 1.8 and 2.5 GHz, and 0 and +6 dBm at 1.9 and
2.4 GHz; outside that range the polynomial surfaces are not fitted and the model's figures
are not characterised. Against the whole tripler (transistors, every block with
transistors extracted) at 13 points of that grid at every corner, at the picked code
(doc/sweeps/model_check.csv, the model sweeps made on the sources of commit 5a732d6, the
devices' whole capacitance): in the band from 0 to +6 dBm it reads within 1 dB at tt, ff_cold
and fs_hot (0.66 to 0.79 dB at worst), and 1.52 to 1.81 dB low at ss_cold and 1.65 dB low at
sf_hot at 0 dBm, where the third harmonic climbs steeply with the drive; at 1.8 and 2.5 GHz
within 0.8 dB, at +10 dBm within 0.6 dB but 1.2 dB high at fs_hot, and at -5 dBm, where the
drivers barely switch, 0.7 to 1.8 dB low, 4.0 dB high at ss_cold and 6.9 dB high at sf_hot.
Each model curve below carries its own worst figure.

Main curves
-----------

The curves are drawn by ``doc/datasheet_plots.py`` from the records in ``doc/datasheet/``,
which ``doc/datasheet_records.py RUN_FOLDER`` writes from a whole run's folder, and from
the model's sweeps in ``doc/sweeps/``. Each caption names the run and says whether its
curves come from the model or from transistors, and which blocks were extracted.

.. figures: begin

Generated by doc/datasheet_plots.py from doc/datasheet/ and doc/sweeps/.

.. figure:: img/ds_spectrum_tt.png

   **Figure 1. Output spectrum at tt.** Output spectrum at RFOUT (H1 to H5) at tt with 2.2 GHz at +3 dBm in, code 8, untrimmed. From transistors, tripler_bias tripler_buffer tripler_core tripler_core_passives tripler_decap tripler_hpf tripler_input extracted, the inductor and the top schematic: the function bench of the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24).

.. figure:: img/ds_h3_band.png

   **Figure 2. Third harmonic over the band.** Third harmonic at RFOUT over the band, at the code that the procedure picked for each corner (+3 dBm in). Points: transistors, tripler_bias tripler_buffer tripler_core tripler_core_passives tripler_decap tripler_hpf tripler_input extracted, the inductor and the top schematic, the main bench of the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24). Lines: the model's code-by-frequency sweep at the same code, from doc/sweeps/code_frequency.csv, not committed, written on 2026-12-24 (the record's own note: Generated by doc/model_sweeps.py: model sweeps made on 2026-12-24 at commit edf4ee6 by signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 5 --out build/sweeps/model). Beside each line, the model's worst difference in H3 from the whole tripler (transistors) at 1.8, 1.9, 2.2, 2.4 and 2.5 GHz, +3 dBm: tt -0.67 dB; ss_cold -0.55 dB; ff_cold -0.77 dB; sf_hot -0.53 dB; fs_hot -0.60 dB, from doc/sweeps/model_check.csv, not committed, written on 2026-12-24 (the record's own note: Generated by doc/model_sweeps.py: model sweeps made on 2026-12-24 at commit edf4ee6 by signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 5 --out build/sweeps/model).

.. figure:: img/ds_trim_codes.png

   **Figure 3. Fundamental suppression against trim code.** Fundamental suppression (H3-H1 at RFOUT) at each trim code, 2.2 GHz at +3 dBm in, each code settled 5 ns and captured for 4 periods, at most 4 ps a step. The ring marks the code that the procedure picked. From transistors, tripler_bias tripler_buffer tripler_core tripler_core_passives tripler_decap tripler_hpf tripler_input extracted, the inductor and the top schematic: the trim bench of the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24).

.. figure:: img/ds_h3_power.png

   **Figure 4. Third harmonic against input power.** Third harmonic at RFOUT against available input power at 2.2 GHz, from doc/sweeps/power.csv, not committed, written on 2026-12-24 (the record's own note: Generated by doc/model_sweeps.py: model sweeps made on 2026-12-24 at commit edf4ee6 by signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 5 --out build/sweeps/model). Lines: the model at each corner's picked code. Points: the whole tripler (transistors) at -5, +0, +3, +6 and +10 dBm at the same code, and beside each line the model's worst difference from them: tt -0.72 dB; ss_cold +3.96 dB; ff_cold -1.78 dB; sf_hot +6.86 dB; fs_hot -1.64 dB, from doc/sweeps/model_check.csv, not committed, written on 2026-12-24 (the record's own note: Generated by doc/model_sweeps.py: model sweeps made on 2026-12-24 at commit edf4ee6 by signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 5 --out build/sweeps/model). The dotted line marks +3 dBm, where every row is judged.

.. figure:: img/ds_return_loss.png

   **Figure 5. Input return loss over the band.** Input return loss at RFIN (-S11, small signal, .ac) from 1.9 to 2.4 GHz at the code that the procedure picked for each corner. From transistors, tripler_bias tripler_buffer tripler_core tripler_core_passives tripler_decap tripler_hpf tripler_input extracted, the inductor and the top schematic: the main bench of the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24).

.. figures: end

Departures
----------

Three parts of the circuit differ from the specification's description (Circuit).

- **Termination.** R1 and R2 are rppd resistors of 110 ohm each, not a split rsil divider.
  rsil spans 36.8 to 67.3 ohm of termination over the corners, and with it the main bench
  gave 9.9 dB of small-signal return loss at ff_cold and 10.5 dB driven at sf_hot, both at
  code 15, against the 10 dB row. rppd spans 49.8 to 60.5 ohm and gave 11.2 dB at ff_cold
  and 11.6 to 12.5 dB elsewhere (schematic, failure notes, Margins for the drawn core).
- **Inner pair.** V2 drives an inner pair narrower than the outer pair, 16 to 46 um of PMOS
  over the codes against 150 um, where the specification has it wider. At 1.2 V the two
  inner devices are never on together (Combiner cut), so a wider pair only commutates while
  its drivers load V1. A development run with the inner pair at 40 and 20 um and 1.0 and
  1.6 pF outer couplings raised the combiner's cut to +1.2 dB at tt, but gave 3.3 dB less
  third harmonic, and with the outer pair 1.4 times wider the return loss at 2.2 GHz was
  already down to 12.4 dB (failure notes, Combiner cut and trim).
- **Cut.** The combiner does not raise its third harmonic over its fundamental: its own cut
  is -4.1 dB (fs_hot) to -2.6 dB (sf_hot) at the picked code with every block extracted
  (``combiner_cut``, out of reach in this mode), and the filter
  gives the rest of the suppression. The skew between V2 and the outer gates holds it there,
  and the attempts that raised it cost the third harmonic that the output row needs.

Layout
------

Every block is drawn from the kit's PCells, each by its own script in layout/ and each
signed off on its own (DRC clean, LVS matched, the main function at the five corners with
that block extracted), except the filter's 1.10 nH inductor, which is still a lumped
model. The drawn leaves take 61,000 um2; with the inductor's estimated 44,000 um2 the macro
comes near 0.105 mm2 before the wiring between blocks. The blocks are not yet assembled
into one macro, so RFIN and RFOUT have no place on its edge yet; the wires between blocks
are estimates in the top. The note Layout gives each block's area, wiring and floor plan.

The core holds the input drivers, the combiner and its trim fingers, 60 sg13_lv transistors
placed and wired by layout/tripler_core.py. The P stack lies above IOUT and the N stack
below, mirror-symmetric about it. The base's and each trim bit's fingers are split in two
halves about the centre line, with dummies at the row ends, and V1 reaches every driver
along Metal4 and one Metal3 spine.

.. layout: begin

Generated by doc/datasheet_records.py from the layout that the whole run ``signoff run signoff/tripler.toml`` at commit edf4ee6 (2026-12-24, verdict OPEN) extracted. The cell is 85.9 by 31.5 um. Places are the port labels, in um from the cell's lower left corner.

====  ======  ======  ======
port  layer   x (um)  y (um)
====  ======  ======  ======
V1    Metal3  45.63   15.77
IOUT  Metal1  45.63   15.77
T0    Metal3  6.50    15.77
T1    Metal3  4.60    15.77
T2    Metal3  2.70    15.77
T3    Metal3  0.80    15.77
GN    Metal2  45.63   13.44
GP    Metal2  45.63   18.60
VDD   Metal1  42.93   25.36
VDD   Metal1  42.93   1.20
VSS   Metal1  42.93   30.83
VSS   Metal1  42.93   6.79
====  ======  ======  ======

.. layout: end

V1 and IOUT sit on the centre of the cell, with GP just above and GN just below. T0 to T3
enter on Metal3 verticals at the left edge. Each half of the cell has two Metal1 rails. In
the upper half VDD runs between the P stack and its driver rows and VSS along the top edge,
and the lower half mirrors it, with VSS between the N stack and its drivers and VDD along
the bottom edge. The rails of each net are joined on Metal3 at the right edge.

.. figure:: img/tripler_core_layout.png

   The drawn core, as ``make layout-png`` draws it with KLayout's viewer from
   layout/tripler_core.py. A picture of the drawing, not a simulation, drawn again with the
   base built from the bits' cell (the layout of commit 43ab482).

Open items
----------

The clean-clone run at commit 5a732d6, every drawn block extracted and every merged transistor
on the kit's whole device model, ended SIGNOFF PASS for each block's own configuration and
SIGNOFF OPEN for the tripler's: every binding row of the specification is met,
model_agreement among them, the stretch row before trim is met and the one after trim missed
(12.9 dB at tt against 14), and the four planted faults are caught. What stays open is on the
pending list (signoff/pending):

- ``combiner_cut``, a row of the project's own, out of reach in the single-ended mode with
  its three recorded attempts: the combiner's own H3-H1 is -4.1 dB (fs_hot) to -2.6 dB
  (sf_hot) against 0 dB at every corner. The skew between V2 and the outer gates holds it
  there (Combiner cut; Design failures, Combiner cut and trim). The deep cut is the
  differential mode's.
- ``trim_centre``, a row of the project's own: the best code is 15 at ss_cold against 3 to 12,
  with three recorded attempts (Design failures, The devices' whole capacitance).
- Parts not built: a trim that moves the combiner's cut through a peak (``combiner_trim``),
  the outer currents from one reference (``outer_reference``; IOUT's DC level stays within
  its 0.05 VDD target without it), gate wiring near 2 fF per unit (``gate_wiring``), the
  inductor's layout (``inductor_layout``) and the macro's assembly (``assembly``).
- Design targets of the architecture, which are not limits, stand missed: 13 dB of
  fundamental (``margin_fundamental``, 11.6 dB at fs_hot) and 12 dB of return loss
  (``margin_return_loss``, 10.7 dB at sf_hot), each after three attempts, the filter's
  impedance ratios (``hpf_ratio_budget``) and the budgets stated at tt that the crossings
  miss (``crossing_budgets``). Every locked row holds where they are missed.
