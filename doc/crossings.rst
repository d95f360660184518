Crossings
=========

The locked corners pair slow transistors with slow passives and fast with fast. Before the
corners count as closed, the architecture (section "Outside CI, before the corners count as
closed") asks for each block's shortest bench once at the crossings that the specification's
ranges allow. They ran outside CI, from a configuration of their own
(benches/crossings.toml, the same cells, schematics and ngspice options as the sign-off
configuration, six crossings and no rows). The benches are the block decks, the whole
tripler at code 8 and 2.2 GHz (``function``) and the buffer loop with its real source
(``stability``). ``python3 doc/crossings.py`` runs them and renews the figures below.

Findings
--------

From the run recorded under Figures, with the core extracted from its layout (the base
built from the bits' cell, the filter's inductor at 1.15 nH):

- No block stopped working. Every bench ran at every crossing, and the buffer loop, driven
  from the real input block and core, keeps 79.9 to 85.1 degrees of phase margin.
- The whole tripler at code 8 and 2.2 GHz meets the margins asked of the drawn core at
  every crossing: H3 is -5.55 dBm at ss_bcs_cold and -6.26 dBm at ss_wcs_hot, the two
  lowest, against -9 dBm; the fundamental lies 14.8 dB or more and H2 17.1 dB or more
  below H3, against 13 and 10 dB. The margins at 1.9 and 2.4 GHz are judged by the main
  bench, which was not run here; the slow-hot row of the sign-off configuration judges the
  slow, 85 C case at all three frequencies.
- The suppression at code 8 falls furthest at ss_bcs_cold (14.8 dB) and ss_wcs_hot
  (15.7 dB). These two are the crossings of the trim record.
- The combiner drives 0.72 mA or more at 3f into the filter at every crossing, against
  0.5 mA. Its fundamental lies 1.1 to 4.4 dB above its third harmonic, and the 3 dB budget
  is missed at ss_bcs_cold only. The whole chain still meets the function margins there.
- The filter misses its ratio budgets at every crossing, Z(3f)/Z(f) 10.8 to 13.2 dB against
  16 dB and Z(3f)/Z(2f) -2.0 to +1.1 dB against 2 dB. It misses them at every locked corner
  as well, so this is no crossing effect; the budget stays open on the pending list.
- The input block's return loss with a stand-in for the core's load is 12.5 dB or more at
  every crossing, against the 11.5 dB target. The specification's 10 dB rows are judged by
  the main bench with the real core, which was not run here.
- At sf_high_cold (1.32 V, -20 C) the currents exceed the power budgets, which are stated
  at tt: the input block 6.01 mA against 6.0 mA, the bias 340 uA against 300 uA and the
  buffer 9.57 mA against 7.5 mA. The buffer's input capacitance there is 0.603 pF against
  0.6 pF. The supply_power row is judged at the locked corners, where it is met.

No circuit was changed for these runs. The budget misses above stay on the pending list
(crossing_budgets).

Not judged here
---------------

- The main, pm and startup benches at the crossings. The trim bench at two crossings is in
  the trim record.
- Budgets that no short bench prints: the core's average current and IOUT's DC window, the
  bias overdrive, VDD ripple and the outer gate's lead at 2.4 GHz.
- The gates behind the bias outputs' feed resistors settle in 21 to 98 ns. No budget reads
  them, and start-up is judged by the startup bench.

Figures
-------

.. crossings: begin

The figures below come from one run made on 2026-12-23 by ``python3 doc/crossings.py --out build/signoff/crossings -j 2``, which calls ``signoff sim benches/crossings.toml function stability core_current input_return_loss decap_impedance bias_operating_point bias_startup hpf_ac buffer_ac buffer_settle --out build/signoff/crossings -j 2``. The core is simulated from its extracted layout, fingers merged back (make extract); the other blocks are schematics with estimated wiring. Each bench ran once at each case.

============  ===  =======  ========  ========
case          MOS  VDD (V)  temp (C)  passives
============  ===  =======  ========  ========
ff_low_hot    ff   1.08     85        typ
ss_bcs_cold   ss   1.08     -20       bcs
ff_wcs_hot    ff   1.08     85        wcs
sf_high_cold  sf   1.32     -20       typ
fs_low_cold   fs   1.08     -20       typ
ss_wcs_hot    ss   1.08     85        wcs
============  ===  =======  ========  ========

function
~~~~~~~~

============  ========  ========  ========  ==========  ==========  ============
case          H1 (dBm)  H2 (dBm)  H3 (dBm)  H3-H1 (dB)  H3-H2 (dB)  H3 lead (dB)
============  ========  ========  ========  ==========  ==========  ============
ff_low_hot    -21.39    -23.51    -3.795    17.59       19.72       17.46
ss_bcs_cold   -20.4     -25.38    -5.547    14.85       19.83       14.85
ff_wcs_hot    -21.97    -23.79    -3.868    18.1        19.92       16.76
sf_high_cold  -16.78    -15.84    1.269     18.05       17.11       17.11
fs_low_cold   -20.84    -23.47    -2.876    17.97       20.59       17.97
ss_wcs_hot    -21.95    -26.04    -6.258    15.69       19.78       15.69
============  ========  ========  ========  ==========  ==========  ============

Budgets judged: h3_lead_db at least 0, h3_dbm at least -9, fund_sup_db at least 12, h2_sup_db at least 10.

Every case met its budgets.

stability
~~~~~~~~~

============  ==============  ===========  ============
case          loop gain (dB)  unity (GHz)  margin (deg)
============  ==============  ===========  ============
ff_low_hot    16.59           0.1043       85.11
ss_bcs_cold   17.32           0.1221       81.66
ff_wcs_hot    16.88           0.09275      83.96
sf_high_cold  18.49           0.1206       83.26
fs_low_cold   18.34           0.1116       79.87
ss_wcs_hot    16.79           0.08841      81.1
============  ==============  ===========  ============

Budgets judged: pm_deg at least 60.

Every case met its budgets.

core_current
~~~~~~~~~~~~

============  ==============  ===============  ==============  =======
case          IOUT at f (mA)  IOUT at 3f (mA)  f over 3f (dB)  V1 (mV)
============  ==============  ===============  ==============  =======
ff_low_hot    0.9325          0.7698           1.666           448.8
ss_bcs_cold   1.201           0.7242           4.391           427.6
ff_wcs_hot    0.8322          0.7311           1.125           466.7
sf_high_cold  1.363           1.019            2.52            445.2
fs_low_cold   0.9887          0.8289           1.532           446.6
ss_wcs_hot    0.9599          0.7158           2.549           467.3
============  ==============  ===============  ==============  =======

Budgets judged: iout_h3_ma at least 0.5, iout_h1_over_h3_db at most 3.

- At ss_bcs_cold, iout_h1_over_h3_db is 4.391 against at most 3 (signal budget, stated at tt).

input_return_loss
~~~~~~~~~~~~~~~~~

============  =========  ============  =============  ===============  ===============  ====================
case          V1 DC (V)  current (mA)  least RL (dB)  RL 1.9 GHz (dB)  RL 2.4 GHz (dB)  Re Zin 2.2 GHz (ohm)
============  =========  ============  =============  ===============  ===============  ====================
ff_low_hot    0.5388     4.887         13.14          14.33            13.14            48.13
ss_bcs_cold   0.5386     5.408         13.56          14.72            13.56            44.24
ff_wcs_hot    0.5389     4.476         12.48          13.59            12.48            51.5
sf_high_cold  0.6585     6.008         13.2           14.41            13.2             47.81
fs_low_cold   0.5388     4.917         13.21          14.41            13.21            47.81
ss_wcs_hot    0.5389     4.459         12.48          13.58            12.48            51.5
============  =========  ============  =============  ===============  ===============  ====================

Budgets judged: supply_current_ma at most 6, rl_min_db at least 11.5.

- At sf_high_cold, supply_current_ma is 6.008 against at most 6 (power budget, stated at tt).

decap_impedance
~~~~~~~~~~~~~~~

============  ============  ===================  ============  ===============
case          leakage (uA)  Z 1.9-4.8 GHz (ohm)  Z peak (ohm)  resonance (MHz)
============  ============  ===================  ============  ===============
ff_low_hot    18.35         0.7899               7.095         408.1
ss_bcs_cold   0.5971        0.7626               8.369         410
ff_wcs_hot    18.35         0.8009               6.956         411.4
sf_high_cold  3.896         0.76                 7.892         405.2
fs_low_cold   4.475         0.7449               7.722         400.7
ss_wcs_hot    1.246         0.8582               7.413         425.6
============  ============  ===================  ============  ===============

Budgets judged: z_band_max at most 1.

Every case met its budgets.

bias_operating_point
~~~~~~~~~~~~~~~~~~~~

============  ===========  ===========  ============  ===========  ===========  ===========  ============
case          VBN Vgs (V)  VBP Vsg (V)  VBPB Vsg (V)  MN6 (uA/um)  MP3 (uA/um)  MP8 (uA/um)  current (uA)
============  ===========  ===========  ============  ===========  ===========  ===========  ============
ff_low_hot    0.5367       0.5476       0.7545        23.17        19.06        66.93        264.7
ss_bcs_cold   0.6808       0.704        0.866         19.21        15.21        49.47        206.2
ff_wcs_hot    0.5286       0.5381       0.7425        21.4         17.64        63.25        247.4
sf_high_cold  0.6879       0.6569       0.884         27.42        24.16        91.01        340
fs_low_cold   0.6051       0.6691       0.8364        20.6         14.97        50.84        214
ss_wcs_hot    0.6254       0.6526       0.8334        17.65        13.92        46.22        190.9
============  ===========  ===========  ============  ===========  ===========  ===========  ============

Budgets judged: supply_current_ua at most 300.

- At sf_high_cold, supply_current_ua is 340 against at most 300 (power budget, stated at tt).

bias_startup
~~~~~~~~~~~~

============  ========  ========  =========  =============  =============  =============
case          VBN (ns)  VBP (ns)  VBPB (ns)  MN6 gate (ns)  MP3 gate (ns)  MP8 gate (ns)
============  ========  ========  =========  =============  =============  =============
ff_low_hot    28.85     38.41     22.89      61.03          61.52          80.5
ss_bcs_cold   27.56     24.4      23.23      52.22          31.93          21.06
ff_wcs_hot    32.29     43.04     23.62      71.43          71.26          97.75
sf_high_cold  26.75     36.63     21.84      59.79          60.94          87.27
fs_low_cold   29.12     25.09     23.78      60.72          44.39          46.08
ss_wcs_hot    35.01     27.5      25.79      72.75          52.35          56.52
============  ========  ========  =========  =============  =============  =============

Budgets judged: vbn_settle_ns at most 50, vbp_settle_ns at most 50, vbpb_settle_ns at most 50.

Every case met its budgets.

hpf_ac
~~~~~~

============  ====================  ========================  ===============  ================
case          Z at 3f, least (ohm)  chain at 3f, least (ohm)  Z(3f)/Z(f) (dB)  Z(3f)/Z(2f) (dB)
============  ====================  ========================  ===============  ================
ff_low_hot    49.82                 117.2                     11.22            -0.6117
ss_bcs_cold   59.11                 122.9                     13.2             1.071
ff_wcs_hot    49.65                 115.9                     10.83            -1.114
sf_high_cold  45.88                 137.3                     10.98            -2.022
fs_low_cold   54.35                 121.6                     12.18            -0.3337
ss_wcs_hot    58.92                 110.8                     12.07            0.538
============  ====================  ========================  ===============  ================

Budgets judged: hpf_fund_ratio_min_db at least 16, hpf_second_ratio_min_db at least 2.

- At ff_low_hot, hpf_fund_ratio_min_db is 11.22 against at least 16 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ff_low_hot, hpf_second_ratio_min_db is -0.6117 against at least 2 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ss_bcs_cold, hpf_fund_ratio_min_db is 13.2 against at least 16 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ss_bcs_cold, hpf_second_ratio_min_db is 1.071 against at least 2 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ff_wcs_hot, hpf_fund_ratio_min_db is 10.83 against at least 16 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ff_wcs_hot, hpf_second_ratio_min_db is -1.114 against at least 2 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At sf_high_cold, hpf_fund_ratio_min_db is 10.98 against at least 16 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At sf_high_cold, hpf_second_ratio_min_db is -2.022 against at least 2 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At fs_low_cold, hpf_fund_ratio_min_db is 12.18 against at least 16 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At fs_low_cold, hpf_second_ratio_min_db is -0.3337 against at least 2 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ss_wcs_hot, hpf_fund_ratio_min_db is 12.07 against at least 16 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).
- At ss_wcs_hot, hpf_second_ratio_min_db is 0.538 against at least 2 (tripler_hpf, at 1.9, 2.2 and 2.4 GHz).

buffer_ac
~~~~~~~~~

============  ============  ===============  ============  =============  ================
case          current (mA)  least gain (dB)  input C (pF)  input R (ohm)  supply gain (dB)
============  ============  ===============  ============  =============  ================
ff_low_hot    7.068         7.745            0.5449        194.9          -0.8438
ss_bcs_cold   4.663         6.688            0.494         209.3          -2.056
ff_wcs_hot    6.738         7.738            0.5456        197            -0.637
sf_high_cold  9.569         9.81             0.6026        165.9          0.6874
fs_low_cold   5.09          7.473            0.5272        193.9          -1.293
ss_wcs_hot    4.59          5.841            0.47          236.9          -2.377
============  ============  ===============  ============  =============  ================

Budgets judged: buffer_current_ma at most 7.5, input_c_max_pf at most 0.6.

- At sf_high_cold, buffer_current_ma is 9.569 against at most 7.5 (power budget, stated at tt).
- At sf_high_cold, input_c_max_pf is 0.6026 against at most 0.6 (tripler_buffer).

buffer_settle
~~~~~~~~~~~~~

============  ============  =================  ================
case          BIN tau (ns)  error at 5 ns (%)  1% settling (ns)
============  ============  =================  ================
ff_low_hot    0.9799        16.88              33.23
ss_bcs_cold   0.6659        14.43              30.34
ff_wcs_hot    1.089         16.54              34.4
sf_high_cold  0.8022        15.31              32.18
fs_low_cold   0.7355        14.52              32.36
ss_wcs_hot    0.9619        13.63              34.21
============  ============  =================  ================

Budgets judged: bin_tau_ns at most 1.1.

Every case met its budgets.

.. crossings: end
