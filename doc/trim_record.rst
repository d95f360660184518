Trim record
===========

The trim sets the depth of the combiner's cuts, code 0 to 15 on T3 to T0, with code 8 at
the design centre and on open pins. In the review of the first cut (F5) the best code was 8
at every locked corner, so the trim loss read 0 dB with nothing to correct. This record
shows what the trim corrects on the 10 mismatch samples at tt and at the two crossings whose
suppression at code 8 moves furthest from tt, ss_bcs_cold and ss_wcs_hot (see Crossings).

For each case the trim bench runs the procedure on that part, then steps all 16 codes in one
run, each settled 25 ns and captured for 16 periods at 2.2 GHz. The record gives the code that the
procedure picked, the best of the 16 codes, the trim loss (H3-H1 of the best code less that
of the picked one) and the span of the sweep (greatest less least H3-H1). On a mismatch
sample the procedure picks on the sample itself, whereas the main bench picks on the
corner's nominal part. ``python3 doc/trim_record.py`` runs the benches and renews the
figures below.

Findings
--------

From the runs recorded under Figures, with the core extracted from its layout:

- The best code leaves 8 in 12 of the 13 cases, but at tt it hardly matters. The sweep
  climbs from 13.7 dB at code 0 to a plateau from code 8 up; on the nominal part the best
  code is 12, and code 8 lies 0.10 dB under it. Over the 10 samples the best code is 8,
  12, 14 or 15, code 8 lies 0.00 to 0.17 dB under the best, and mismatch shifts the whole
  sweep by up to 0.7 dB without moving its plateau. A code held at 8 would lose at most
  0.17 dB on these samples.
- The steps are steady below the plateau and flat on it. On the nominal part each step
  from code 0 to 8 gains 0.15 to 0.64 dB, except the carry from code 3 to 4, which loses
  0.07 dB; from code 8 to 15 the sweep stays within 0.12 dB, with steps of -0.06 to
  +0.11 dB.
- Process moves the peak where mismatch does not. At both slow crossings the sweep rises to
  the top of the range: the best code is 15, 0.77 dB (ss_bcs_cold) and 0.60 dB (ss_wcs_hot)
  above code 8, with spans of 5.1 and 3.8 dB. The peak may lie beyond code 15, so the
  range does not reach the slow parts' optimum; this stays open on the pending list
  (trim_centre). Code 0 gives 7.75 dB at ss_bcs_cold, under the specification's 10 dB at
  2.2 GHz, so there the code the procedure picks matters.
- The trim loss is 0.021 dB or less in every case, against the specification's 1 dB.
- Only 2.2 GHz input was swept, as in the trim procedure.

Figures
-------

.. trim record: begin

The figures below come from the runs made on 2026-12-23 by ``python3 doc/trim_record.py --out build/signoff/trim_record -j 4 --crossings ss_bcs_cold,ss_wcs_hot``, which calls ``signoff sim signoff/tripler.toml trim --corner tt --samples 10 --out build/signoff/trim_record/samples -j 4`` and ``signoff sim benches/crossings.toml trim --corner ss_bcs_cold,ss_wcs_hot --out build/signoff/trim_record/crossings -j 4``. The core is simulated from its extracted layout, fingers merged back (make extract); the other blocks are schematics with estimated wiring.

============  ===========  =========  ==============  =========  =====================  ====================
case          picked code  best code  trim loss (dB)  span (dB)  best less code 8 (dB)  H3-H1 at picked (dB)
============  ===========  =========  ==============  =========  =====================  ====================
tt nominal    12           12         0.000           2.14       0.10                   15.88
tt sample 1   12           12         0.000           2.11       0.08                   15.53
tt sample 2   8            12         0.009           1.88       0.01                   15.97
tt sample 3   12           12         0.000           2.01       0.07                   15.82
tt sample 4   12           12         0.000           2.12       0.09                   15.95
tt sample 5   12           12         0.000           2.26       0.17                   15.64
tt sample 6   12           12         0.000           2.01       0.11                   15.85
tt sample 7   8            8          0.000           2.04       0.00                   16.13
tt sample 8   12           14         0.006           1.98       0.07                   15.88
tt sample 9   12           12         0.000           1.94       0.12                   15.88
tt sample 10  12           15         0.021           2.13       0.12                   15.89
ss_bcs_cold   15           15         0.000           5.13       0.77                   12.88
ss_wcs_hot    15           15         0.000           3.79       0.60                   13.41
============  ===========  =========  ==============  =========  =====================  ====================

The best code leaves 8 in 12 of the 13 cases that ran.

=========  =====================================================================================================
best code  cases
=========  =====================================================================================================
8          tt sample 7
12         tt nominal, tt sample 1, tt sample 2, tt sample 3, tt sample 4, tt sample 5, tt sample 6, tt sample 9
14         tt sample 8
15         tt sample 10, ss_bcs_cold, ss_wcs_hot
=========  =====================================================================================================

Over the 10 mismatch samples at tt the best code is 8 or 12 or 14 or 15, against 12 on the nominal part, and code 8 lies 0.00 to 0.17 dB under the best.

H3-H1 (dB) at each code of the 16-code sweep, each code settled 25 ns:

============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
case          0      1      2      3      4      5      6      7      8      9      10     11     12     13     14     15
============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt nominal    13.73  14.37  14.56  15.10  15.03  15.19  15.43  15.62  15.77  15.76  15.70  15.77  15.88  15.82  15.87  15.87
tt sample 1   13.42  14.08  14.22  14.79  14.72  14.89  15.12  15.32  15.45  15.44  15.37  15.43  15.53  15.48  15.52  15.52
tt sample 2   14.10  14.67  14.88  15.37  15.20  15.33  15.59  15.75  15.97  15.93  15.87  15.92  15.98  15.90  15.97  15.95
tt sample 3   13.81  14.39  14.51  15.02  14.96  15.11  15.30  15.48  15.75  15.73  15.62  15.68  15.82  15.76  15.77  15.77
tt sample 4   13.83  14.47  14.61  15.16  15.15  15.30  15.51  15.70  15.86  15.84  15.77  15.83  15.95  15.88  15.92  15.92
tt sample 5   13.38  13.99  14.18  14.71  14.69  14.86  15.09  15.30  15.47  15.47  15.38  15.47  15.64  15.59  15.61  15.63
tt sample 6   13.84  14.49  14.53  15.10  15.03  15.22  15.38  15.60  15.74  15.74  15.64  15.72  15.85  15.80  15.82  15.83
tt sample 7   14.09  14.68  14.91  15.41  15.22  15.38  15.61  15.80  16.13  16.11  16.01  16.07  16.08  16.03  16.05  16.05
tt sample 8   13.90  14.44  14.68  15.16  15.09  15.21  15.49  15.66  15.81  15.78  15.76  15.79  15.88  15.80  15.88  15.86
tt sample 9   13.93  14.52  14.68  15.20  15.18  15.31  15.53  15.71  15.75  15.74  15.67  15.74  15.88  15.81  15.87  15.87
tt sample 10  13.78  14.44  14.62  15.18  15.02  15.19  15.44  15.64  15.80  15.79  15.74  15.82  15.89  15.84  15.91  15.92
ss_bcs_cold   7.75   9.04   9.69   10.48  10.78  11.21  11.51  11.85  12.10  12.27  12.34  12.51  12.64  12.71  12.79  12.88
ss_wcs_hot    9.62   10.52  10.85  11.56  11.63  11.99  12.25  12.60  12.81  12.93  12.93  13.09  13.22  13.27  13.33  13.41
============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. trim record: end
