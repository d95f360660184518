Model sweeps
============

.. model sweeps: begin

Made on 2026-12-23 at commit e52021d by ``signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 3 --out build/sweeps/model`` (``make sweeps``). At each corner the model is fitted from block simulations in the same run (every block with transistors extracted, fingers merged back; the passive blocks extracted; the inductor its lumped model), and the trim procedure picks the corner's code on the transistors. Every curve is the model's. The whole tripler (transistors, as the sign-off extracts it) runs beside the model at 13 points of the plotted grid at every corner, at the picked code: -5, 0, +3, +6 and +10 dBm at 2.2 GHz; 1.8, 1.9, 2.4 and 2.5 GHz at +3 dBm; 1.9 and 2.4 GHz at 0 and +6 dBm. Records: doc/sweeps/power.csv, doc/sweeps/code_frequency.csv and doc/sweeps/model_check.csv; plots: doc/img/sweeps_power.png and doc/img/sweeps_code_frequency.png.

=======  ===========  ==================  ===========================  =======================================  =================================  =====================================  ============================
corner   picked code  H3 at +3 dBm (dBm)  least H3, 1.8-2.5 GHz (dBm)  least fundamental cut, 1.8-2.5 GHz (dB)  code-frequency points under 10 dB  model error, band at 0 to +6 dBm (dB)  model error, whole grid (dB)
=======  ===========  ==================  ===========================  =======================================  =================================  =====================================  ============================
tt       8            -0.83               -5.74                        15.20                                    0 of 240                           -0.58                                  -1.12
ss_cold  12           -3.29               -8.20                        13.72                                    0 of 240                           -1.47                                  -1.47
ff_cold  8            2.01                -2.19                        15.95                                    0 of 240                           -0.95                                  -1.71
sf_hot   8            -5.20               -10.39                       13.30                                    0 of 240                           -0.95                                  +7.60
fs_hot   8            -0.06               -4.06                        14.41                                    0 of 240                           -0.63                                  -2.51
=======  ===========  ==================  ===========================  =======================================  =================================  =====================================  ============================

The model against the whole tripler at the check points. In the band from 0 to +6 dBm its third harmonic is outside the 1 dB target: -1.47 dB at worst (ss_cold, 1.90 GHz, +0 dBm). Over the whole grid the worst is +7.60 dB (sf_hot, 2.20 GHz, -5 dBm):

=======  ===========  ===========  ====  ====================  ==============  ===========================  ======================  ================
corner   input (GHz)  input (dBm)  code  H3 transistors (dBm)  H3 model (dBm)  model less transistors (dB)  H3-H1 transistors (dB)  H3-H1 model (dB)
=======  ===========  ===========  ====  ====================  ==============  ===========================  ======================  ================
tt       2.20         -5           8     -7.270                -8.390          -1.12                        5.321                   4.897
tt       2.20         +0           8     -1.737                -2.087          -0.35                        14.260                  13.960
tt       2.20         +3           8     -0.701                -0.828          -0.13                        18.468                  19.019
tt       2.20         +6           8     -0.770                -0.830          -0.06                        21.570                  22.822
tt       2.20         +10          8     -1.628                -1.690          -0.06                        23.443                  26.692
tt       1.80         +3           8     -5.150                -5.740          -0.59                        15.155                  15.193
tt       1.90         +3           8     -3.775                -4.287          -0.51                        16.262                  16.183
tt       2.40         +3           8     -0.538                -0.634          -0.10                        16.804                  17.912
tt       2.50         +3           8     -1.100                -1.273          -0.17                        15.055                  16.235
tt       1.90         +0           8     -4.534                -5.077          -0.54                        12.825                  12.144
tt       1.90         +6           8     -4.111                -4.693          -0.58                        19.163                  19.391
tt       2.40         +0           8     -1.816                -2.217          -0.40                        12.551                  12.747
tt       2.40         +6           8     -0.459                -0.474          -0.01                        19.463                  21.073
ss_cold  2.20         -5           12    -18.239               -16.897         +1.34                        0.078                   1.368
ss_cold  2.20         +0           12    -5.337                -6.678          -1.34                        12.680                  11.088
ss_cold  2.20         +3           12    -3.235                -3.285          -0.05                        16.881                  16.870
ss_cold  2.20         +6           12    -2.608                -2.691          -0.08                        19.645                  21.975
ss_cold  2.20         +10          12    -2.939                -1.955          +0.98                        21.735                  29.004
ss_cold  1.80         +3           12    -7.880                -8.196          -0.32                        14.006                  13.716
ss_cold  1.90         +3           12    -6.565                -6.898          -0.33                        14.874                  14.426
ss_cold  2.40         +3           12    -2.571                -2.674          -0.10                        15.992                  16.526
ss_cold  2.50         +3           12    -3.041                -3.386          -0.34                        14.485                  15.028
ss_cold  1.90         +0           12    -8.601                -10.072         -1.47                        10.967                  8.915
ss_cold  1.90         +6           12    -6.378                -6.803          -0.42                        16.803                  18.755
ss_cold  2.40         +0           12    -4.781                -6.136          -1.35                        11.709                  10.989
ss_cold  2.40         +6           12    -1.697                -1.952          -0.26                        19.199                  21.339
ff_cold  2.20         -5           8     -0.459                -2.167          -1.71                        9.272                   7.724
ff_cold  2.20         +0           8     2.104                 1.736           -0.37                        17.269                  16.733
ff_cold  2.20         +3           8     2.489                 2.012           -0.48                        21.551                  21.138
ff_cold  2.20         +6           8     2.189                 1.708           -0.48                        25.110                  25.034
ff_cold  2.20         +10          8     1.094                 0.424           -0.67                        26.857                  27.975
ff_cold  1.80         +3           8     -1.410                -2.194          -0.78                        16.738                  15.951
ff_cold  1.90         +3           8     -0.047                -0.725          -0.68                        18.114                  17.325
ff_cold  2.40         +3           8     2.087                 1.600           -0.49                        17.795                  18.183
ff_cold  2.50         +3           8     1.367                 0.945           -0.42                        15.180                  16.060
ff_cold  1.90         +0           8     -0.320                -0.606          -0.29                        14.814                  14.409
ff_cold  1.90         +6           8     -0.512                -1.462          -0.95                        21.228                  20.396
ff_cold  2.40         +0           8     1.586                 1.034           -0.55                        14.251                  14.024
ff_cold  2.40         +6           8     1.831                 1.487           -0.34                        19.775                  20.485
sf_hot   2.20         -5           8     -25.503               -17.899         +7.60                        -4.620                  1.107
sf_hot   2.20         +0           8     -7.271                -7.754          -0.48                        12.477                  11.428
sf_hot   2.20         +3           8     -5.152                -5.204          -0.05                        17.585                  16.671
sf_hot   2.20         +6           8     -4.734                -4.867          -0.13                        21.125                  20.823
sf_hot   2.20         +10          8     -5.206                -5.761          -0.56                        22.916                  24.783
sf_hot   1.80         +3           8     -9.946                -10.395         -0.45                        14.598                  13.303
sf_hot   1.90         +3           8     -8.647                -9.013          -0.37                        15.763                  14.126
sf_hot   2.40         +3           8     -4.273                -4.188          +0.09                        16.204                  16.783
sf_hot   2.50         +3           8     -4.538                -4.541          -0.00                        14.733                  15.722
sf_hot   1.90         +0           8     -10.318               -11.272         -0.95                        11.290                  9.378
sf_hot   1.90         +6           8     -8.532                -9.043          -0.51                        19.360                  17.685
sf_hot   2.40         +0           8     -6.714                -6.890          -0.18                        11.146                  11.460
sf_hot   2.40         +6           8     -3.695                -3.666          +0.03                        19.432                  21.007
fs_hot   2.20         -5           8     -5.387                -7.893          -2.51                        4.967                   2.906
fs_hot   2.20         +0           8     -0.813                -1.133          -0.32                        12.956                  12.652
fs_hot   2.20         +3           8     0.056                 -0.064          -0.12                        17.348                  17.472
fs_hot   2.20         +6           8     -0.011                -0.083          -0.07                        20.941                  20.773
fs_hot   2.20         +10          8     -0.892                -0.465          +0.43                        22.903                  24.422
fs_hot   1.80         +3           8     -3.428                -4.063          -0.64                        14.744                  14.412
fs_hot   1.90         +3           8     -2.221                -2.754          -0.53                        15.602                  15.367
fs_hot   2.40         +3           8     -0.172                -0.126          +0.05                        15.402                  16.032
fs_hot   2.50         +3           8     -0.744                -0.663          +0.08                        13.747                  14.546
fs_hot   1.90         +0           8     -2.862                -3.394          -0.53                        11.722                  11.580
fs_hot   1.90         +6           8     -2.508                -3.138          -0.63                        19.199                  18.358
fs_hot   2.40         +0           8     -1.241                -1.507          -0.27                        11.254                  11.045
fs_hot   2.40         +6           8     -0.094                0.023           +0.12                        18.326                  18.746
=======  ===========  ===========  ====  ====================  ==============  ===========================  ======================  ================

.. model sweeps: end

Findings
--------

From the run recorded above, on the model unless a line says transistors; every block with
transistors extracted, fingers merged back. The model was fitted from 11 LO conditions: the
power sweep's reach at 2.2 GHz, +3 dBm at 1.8 and 2.5 GHz, and 0 and +6 dBm at 1.9 and
2.4 GHz, the 0 dBm conditions weighted 3 (Model over its grid, in the failure notes).
The trim held over temperature (doc/temperature_hold.rst) was not rerun with it.

- Agreement in the band, 0 to +6 dBm. Of the 45 check points there, 42 lie within 1 dB of
  the whole tripler, the model reading low at all but four. The three outside lie at
  ss_cold and 0 dBm: -1.47, -1.35 and -1.34 dB at 1.9, 2.4 and 2.2 GHz, where the third
  harmonic climbs 1.4 to 1.7 dB a dB of drive. The target of 1 dB there stays missed
  (``model_grid`` on the pending list). The model's fundamental cut lies within 2.4 dB of
  the transistors' at those points (ss_cold, 2.2 GHz, +6 dBm, the furthest).
- Agreement at the grid's edges. At -5 dBm the drivers barely switch and the model is
  1.1 to 2.5 dB low at tt, ff_cold and fs_hot, 1.3 dB high at ss_cold and 7.6 dB high at
  sf_hot; at +10 dBm it is within 1 dB everywhere; at 1.8 and 2.5 GHz, +3 dBm, within
  0.8 dB. The datasheet states each curve's worst beside it.
- Input power. At each corner's picked code the third harmonic climbs steeply up to about
  +3 dBm and flattens above +4 dBm (tt: -2.1 dBm at 0 dBm, -0.8 at +3, -0.8 at +5). The
  fundamental at RFOUT falls as the drive rises, so the cut deepens with power: at 0 dBm it
  is 11.1 to 16.7 dB, over the 10 dB of the specification's row, which is held at +3 dBm
  only; it falls under 10 dB between 0 and -1 dBm of drive at ss_cold and sf_hot, between
  -1 and -2 at fs_hot, -2 and -3 at tt, and -3 and -4 at ff_cold.
- Band. Over 1.9 to 2.4 GHz at each corner's picked code the least third harmonic is
  -9.01 dBm and the least fundamental cut 14.13 dB, both at sf_hot, 1.9 GHz. At 2.5 GHz,
  outside the band, the cut is 13.2 dB or more, and no code at any corner gives a cut
  under 12.8 dB inside the band.
