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
- The stepped runs dwell 10 ns after each code change, against the trim bench's 25 ns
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

From the run recorded under Figures, with the core extracted from its layout:

- The code picked at 27 C is 12 at tt, sf_hot and fs_hot, 15 at ss_cold and 8 at
  ff_cold. At every corner it is the code that the main bench picked at the corner's own
  temperature in the whole run at commit c6d4a72, so at these corners a code set at room
  temperature is the code that a pick at the extreme would have set.
- Holding the code costs at most 0.05 dB of H3-H1 (fs_hot at -20 C, where code 14 is
  best), against the 1 dB that the specification allows the procedure's own pick. At
  85 C the held code is the best code or within 0.02 dB of it at every corner.
- Temperature shifts the whole sweep and hardly moves its peak. From -20 to 85 C the held
  code's H3-H1 falls by 1.4 dB (ss_cold) to 2.4 dB (ff_cold) and its H3 by 2.0 to 2.2 dB;
  at each hold temperature the best code stays on the plateau from code 8 up, where the
  held code lies.
- No held code misses a limit of the specification. The least H3-H1 is 13.41 dB and the
  least H3 -6.01 dBm, both at ss_cold taken to 85 C (slow MOS, 1.08 V, wcs passives):
  3.4 dB above the 10 dB limit and 6.0 dB above -12 dBm, at 2.2 GHz. The project's own
  slow-hot row covers the band's low end in that case (-8.13 dBm at 1.9 GHz input in the
  whole run).
- The code matters most where the slow corner is hot: at ss_cold, 85 C, code 0 gives
  9.65 dB, under 10 dB, and the sweep still rises at code 15, as at the slow crossings
  of the trim record (Findings). A code held at 15 from 27 C keeps 13.41 dB there.

Figures
-------

.. temperature hold: begin

The figures below come from one run made on 2026-12-23 by ``python3 doc/temperature_hold.py --out build/signoff/temperature_hold -j 3``, which calls ``signoff sim signoff/tripler.toml temperature_hold --corner tt,ss_cold,ff_cold,sf_hot,fs_hot --at temp=27 --out build/signoff/temperature_hold -j 3``, at commit 2761daf. The core is simulated from its extracted layout, fingers merged back (make extract); the other blocks are schematics with estimated wiring. The run took 36.8 CPU-minutes and 14.9 minutes of wall time. Each corner keeps its process, supply and passives; the code is picked at 27 C and held at the other temperatures. The same rows are in doc/sweeps/temperature_hold.csv.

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
tt       -20       12         -0.24     16.68            15         16.69            0.02
tt       27        12         -1.11     15.87
tt       85        12         -2.39     14.87            12         14.87            0.00
ss_cold  -20       15         -3.99     14.85            15         14.85            0.00
ss_cold  27        15         -4.83     14.15
ss_cold  85        15         -6.01     13.41            15         13.41            0.00
ff_cold  -20       8          1.29      17.46            12         17.46            0.00
ff_cold  27        8          0.42      16.41
ff_cold  85        8          -0.84     15.02            8          15.02            0.00
sf_hot   -20       12         -3.34     17.08            15         17.11            0.04
sf_hot   27        12         -4.13     16.27
sf_hot   85        12         -5.34     15.32            15         15.34            0.01
fs_hot   -20       12         1.52      16.46            14         16.51            0.05
fs_hot   27        12         0.61      15.41
fs_hot   85        12         -0.66     14.14            12         14.14            0.00
=======  ========  =========  ========  ===============  =========  ===============  =========

At 27 C the held code is the procedure's pick, captured alone after 25 ns; at -20 and 85 C the figures come from one run stepping the 16 codes, 10 ns dwell and 16 periods each, and the loss is the best code's H3-H1 less the held code's.

15 of 15 cases ran. The held code's H3-H1 is least at ss_cold, 85 C (13.41 dB), and its H3 at ss_cold, 85 C (-6.01 dBm). Holding the code costs at most 0.05 dB of H3-H1 against the best code (fs_hot, -20 C). The held code meets H3-H1 of at least 10 dB and H3 of at least -12 dBm in every case that ran (2.2 GHz only).

H3-H1 (dB) at each code of the stepped runs, 10 ns dwell after each code change:

=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner   temp (C)  0      1      2      3      4      5      6      7      8      9      10     11     12     13     14     15
=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -20       14.61  15.19  15.35  15.87  15.80  15.95  16.19  16.38  16.54  16.53  16.48  16.55  16.68  16.62  16.69  16.69
tt       85        12.55  13.21  13.45  14.02  13.99  14.16  14.42  14.62  14.78  14.76  14.70  14.76  14.87  14.79  14.84  14.82
ss_cold  -20       11.26  12.15  12.49  13.14  13.25  13.59  13.81  14.11  14.29  14.42  14.44  14.58  14.68  14.72  14.78  14.85
ss_cold  85        9.65   10.52  10.85  11.56  11.63  11.98  12.25  12.59  12.81  12.93  12.93  13.09  13.22  13.26  13.33  13.41
ff_cold  -20       15.64  16.14  16.35  16.78  16.80  16.92  17.17  17.30  17.46  17.41  17.38  17.38  17.46  17.35  17.37  17.28
ff_cold  85        13.25  13.81  14.06  14.51  14.51  14.61  14.81  14.91  15.02  14.94  14.85  14.83  14.88  14.75  14.74  14.65
sf_hot   -20       14.35  15.06  15.31  15.91  15.92  16.16  16.42  16.67  16.86  16.90  16.87  16.96  17.08  17.05  17.10  17.11
sf_hot   85        12.37  13.14  13.47  14.10  14.14  14.39  14.68  14.93  15.13  15.16  15.12  15.21  15.32  15.28  15.33  15.34
fs_hot   -20       14.11  14.68  14.85  15.38  15.32  15.49  15.78  16.00  16.20  16.21  16.20  16.30  16.46  16.42  16.51  16.51
fs_hot   85        11.94  12.56  12.79  13.34  13.29  13.45  13.72  13.91  14.06  14.04  13.97  14.03  14.14  14.06  14.10  14.08
=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. image:: img/temperature_hold.png
   :alt: H3-H1 at the held code against temperature, per corner

.. temperature hold: end
