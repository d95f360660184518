Temperature hold
================

The trim code is set once, in production, by the procedure at room temperature, and the
part then works from -20 to 85 C (the specification) with that code held. This
record, asked for by the architecture (Model), shows on transistors whether a code picked
at 27 C still serves at both ends of the range, and what it costs against the best code
there. It is made outside CI; ``python3 doc/temperature_hold.py`` runs the benches and
renews the figures below, the table in doc/sweeps/temperature_hold.csv and the plot.

Method
------

- Each of the five corners of the locked limits keeps its process, supply and passives,
  and its run is set to 27 C (``--at temp=27``). The procedure picks its code on that
  run's own header. For the holds, the bench writes two copies of the header whose
  ``.temp`` line alone reads -20 or 85; a header with no ``.temp`` line, or with more
  than one, stops the run.
- At 27 C the picked code runs alone: 25 ns from the operating point, then 16 periods
  captured at RFOUT, 2.2 GHz, +3 dBm. At -20 and at 85 C one run steps through all 16
  codes as the trim bench does, each code captured for 16 periods. The held code's H3 and
  H3-H1 come from its own window in that run; the loss is the best code's H3-H1 less the
  held code's.
- The stepped runs dwell 10 ns after each code change, against the 25 ns the trim bench then used
  (the architecture, Benches: 25 ns is 20 time constants of the nodes that a code
  change disturbs, so 10 ns is 8). The extractor's settling check passed every window.
  The runs at ss_cold and ff_cold at -20 C, and at sf_hot and fs_hot at 85 C, repeat the
  trim bench's cases at those corners in the whole run at commit c6d4a72 (25 ns dwell):
  every code agrees within 0.032 dB, the largest difference at code 0 (the first window,
  after the jump from code 8), and the best code is the same. A trial run at tt, 27 C,
  stepped with the same 10 ns, agreed with that run's trim bench within 0.027 dB.
- Only 2.2 GHz input is run, as in the trim procedure. The specification's rows hold H3
  and H3-H1 at 1.9, 2.2 and 2.4 GHz, so this record shows how the held code moves with
  temperature, not those rows.

Findings
--------

From the run recorded under Figures, with the core extracted from its layout (the base
built from the bits' cell, the filter at 1.15 nH):

- The code picked at 27 C is 8 at tt, ff_cold, sf_hot and fs_hot and 12 at ss_cold, the
  codes that the main bench picked at each corner's own temperature in the clean-clone run
  at commit 43ab482.
- Holding the code costs at most 0.07 dB of H3-H1 (ss_cold at 85 C, where code 15 is best),
  against the 1 dB that the specification allows the procedure's own pick. At every other
  corner and temperature the held code is the best code or within 0.01 dB of it.
- Temperature shifts the whole sweep and hardly moves its peak. From -20 to 85 C the held
  code's H3-H1 falls by 1.2 dB (ss_cold) to 2.5 dB (ff_cold) and its H3 by 2.0 to 2.1 dB.
- No held code misses a limit of the specification. The least H3-H1 is 15.93 dB (ss_cold
  at 85 C) and the least H3 -5.33 dBm (sf_hot at 85 C), at 2.2 GHz. The project's own
  slow-hot row covers the band's low end in the slow, hot case (-7.52 dBm at 1.9 GHz input
  in the whole run).
- The sweep at ss_cold still rises to code 15 at both ends of the range, as at the slow
  crossings of the trim record; code 0 gives 14.35 dB there at 85 C, well over 10 dB.

Figures
-------

.. temperature hold: begin

The figures below come from one run made on 2026-12-23 by ``python3 doc/temperature_hold.py --out build/signoff/temperature_hold -j 3``, which calls ``signoff sim signoff/tripler.toml temperature_hold --corner tt,ss_cold,ff_cold,sf_hot,fs_hot --at temp=27 --out build/signoff/temperature_hold -j 3``, at commit 2732e3c with uncommitted changes to signoff/pending. The core is simulated from its extracted layout, fingers merged back (make extract); the other blocks are schematics with estimated wiring. The run took 32.2 CPU-minutes and 12.9 minutes of wall time. Each corner keeps its process, supply and passives; the code is picked at 27 C and held at the other temperatures. The same rows are in doc/sweeps/temperature_hold.csv.

=======  ===  =======  ============  ========================
corner   MOS  VDD (V)  own temp (C)  passives (res, cap, hbt)
=======  ===  =======  ============  ========================
tt       tt   1.20     27            typ
ss_cold  ss   1.08     -20           wcs
ff_cold  ff   1.32     -20           bcs
sf_hot   sf   1.08     85            wcs, bcs, wcs
fs_hot   fs   1.32     85            bcs, wcs, bcs
=======  ===  =======  ============  ========================

=======  ========  =========  ========  ===============  =========  ===============  =========
corner   temp (C)  held code  H3 (dBm)  H3-H1 held (dB)  best code  H3-H1 best (dB)  loss (dB)
=======  ========  =========  ========  ===============  =========  ===============  =========
tt       -20       8          -0.31     18.73            8          18.73            0.00
tt       27        8          -1.19     17.92
tt       85        8          -2.45     16.90            8          16.90            0.00
ss_cold  -20       12         -3.28     17.11            15         17.12            0.01
ss_cold  27        12         -4.08     16.53
ss_cold  85        12         -5.25     15.93            15         16.00            0.07
ff_cold  -20       8          1.67      19.23            6          19.24            0.01
ff_cold  27        8          0.85      18.13
ff_cold  85        8          -0.31     16.69            3          16.69            0.00
sf_hot   -20       8          -3.25     19.11            8          19.11            0.00
sf_hot   27        8          -4.08     18.27
sf_hot   85        8          -5.33     17.29            8          17.29            0.00
fs_hot   -20       8          1.36      18.69            8          18.69            0.00
fs_hot   27        8          0.48      17.63
fs_hot   85        8          -0.73     16.34            8          16.34            0.00
=======  ========  =========  ========  ===============  =========  ===============  =========

At 27 C the held code is the procedure's pick, captured alone after 25 ns; at -20 and 85 C the figures come from one run stepping the 16 codes, 10 ns dwell and 16 periods each, and the loss is the best code's H3-H1 less the held code's.

15 of 15 cases ran. The held code's H3-H1 is least at ss_cold, 85 C (15.93 dB), and its H3 at sf_hot, 85 C (-5.33 dBm). Holding the code costs at most 0.07 dB of H3-H1 against the best code (ss_cold, 85 C). The held code meets H3-H1 of at least 10 dB and H3 of at least -12 dBm in every case that ran (2.2 GHz only).

H3-H1 (dB) at each code of the stepped runs, 10 ns dwell after each code change:

=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner   temp (C)  0      1      2      3      4      5      6      7      8      9      10     11     12     13     14     15
=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -20       18.30  18.35  18.40  18.60  18.50  18.45  18.65  18.67  18.73  18.61  18.54  18.52  18.57  18.42  18.44  18.36
tt       85        16.27  16.37  16.46  16.70  16.62  16.59  16.81  16.86  16.90  16.78  16.71  16.71  16.79  16.63  16.67  16.60
ss_cold  -20       15.97  16.18  16.25  16.62  16.46  16.53  16.81  16.99  16.98  16.95  16.89  16.96  17.11  17.05  17.12  17.12
ss_cold  85        14.35  14.59  14.73  15.14  15.04  15.13  15.47  15.68  15.69  15.67  15.64  15.74  15.93  15.86  15.97  16.00
ff_cold  -20       19.00  19.02  19.11  19.24  19.21  19.10  19.24  19.18  19.23  19.03  18.95  18.88  18.86  18.64  18.63  18.50
ff_cold  85        16.43  16.47  16.55  16.69  16.63  16.53  16.69  16.66  16.69  16.50  16.41  16.35  16.38  16.17  16.18  16.06
sf_hot   -20       18.38  18.55  18.64  18.93  18.82  18.82  19.03  19.09  19.11  19.01  18.93  18.91  18.95  18.81  18.80  18.71
sf_hot   85        16.31  16.52  16.66  16.97  16.91  16.92  17.17  17.27  17.29  17.20  17.14  17.16  17.23  17.10  17.14  17.08
fs_hot   -20       17.94  18.02  18.12  18.37  18.34  18.32  18.57  18.61  18.69  18.57  18.54  18.53  18.58  18.41  18.45  18.36
fs_hot   85        15.68  15.77  15.87  16.11  16.05  16.01  16.25  16.30  16.34  16.20  16.14  16.14  16.21  16.04  16.09  16.01
=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. image:: img/temperature_hold.png
   :alt: H3-H1 at the held code against temperature, per corner

.. temperature hold: end
