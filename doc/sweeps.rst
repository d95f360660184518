Model sweeps
============

.. model sweeps: begin

Made on 2026-12-23 at commit 2732e3c by ``signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 3 --out build/sweeps/model`` (``make sweeps``). At each corner the model is fitted from block simulations in the same run (the core extracted, fingers merged back; the other blocks schematics), and the trim procedure picks the corner's code on the transistors. Every curve is the model's, except the three transistor points at tt and the band's ends at every corner. Records: doc/sweeps/power.csv, doc/sweeps/code_frequency.csv and doc/sweeps/band_check.csv; plots: doc/img/sweeps_power.png and doc/img/sweeps_code_frequency.png.

=======  ===========  ==================  ===========================  =======================================  =================================
corner   picked code  H3 at +3 dBm (dBm)  least H3, 1.8-2.5 GHz (dBm)  least fundamental cut, 1.8-2.5 GHz (dB)  code-frequency points under 10 dB
=======  ===========  ==================  ===========================  =======================================  =================================
tt       8            -1.50               -5.61                        13.80                                    0 of 240
ss_cold  12           -3.39               -8.03                        12.99                                    0 of 240
ff_cold  8            1.15                -1.88                        13.19                                    0 of 240
sf_hot   8            -5.51               -10.41                       13.98                                    0 of 240
fs_hot   8            -0.97               -3.99                        12.04                                    0 of 240
=======  ===========  ==================  ===========================  =======================================  =================================

At tt the model is compared with the whole tripler (transistors, core extracted) at three points of the power sweep:

===========  ====  ====================  ==============  ===========================  ======================  ================
input (dBm)  code  H3 transistors (dBm)  H3 model (dBm)  model less transistors (dB)  H3-H1 transistors (dB)  H3-H1 model (dB)
===========  ====  ====================  ==============  ===========================  ======================  ================
+0           8     -2.236                -2.843          -0.61                        13.888                  13.295
+3           8     -1.185                -1.500          -0.31                        17.922                  18.547
+6           8     -1.270                -1.476          -0.21                        20.595                  21.626
===========  ====  ====================  ==============  ===========================  ======================  ================

At the band's ends the model is compared with the whole tripler (transistors, core extracted) at every corner, +3 dBm, at the picked code. The worst difference in H3 is -0.70 dB (tt, 1.90 GHz):

=======  ===========  ====  ====================  ==============  ===========================  ======================  ================
corner   input (GHz)  code  H3 transistors (dBm)  H3 model (dBm)  model less transistors (dB)  H3-H1 transistors (dB)  H3-H1 model (dB)
=======  ===========  ====  ====================  ==============  ===========================  ======================  ================
tt       1.90         8     -3.409                -4.105          -0.70                        17.368                  16.958
tt       2.40         8     -2.158                -2.523          -0.37                        14.743                  15.689
ss_cold  1.90         12    -6.035                -6.600          -0.56                        16.070                  15.317
ss_cold  2.40         12    -3.933                -4.468          -0.54                        14.398                  15.005
ff_cold  1.90         8     0.255                 -0.424          -0.68                        19.229                  18.293
ff_cold  2.40         8     0.258                 -0.270          -0.53                        14.400                  15.100
sf_hot   1.90         8     -8.352                -8.925          -0.57                        16.723                  14.926
sf_hot   2.40         8     -5.516                -5.677          -0.16                        14.685                  15.506
fs_hot   1.90         8     -2.017                -2.689          -0.67                        16.424                  15.876
fs_hot   2.40         8     -1.799                -2.012          -0.21                        13.277                  13.706
=======  ===========  ====  ====================  ==============  ===========================  ======================  ================

.. model sweeps: end

Findings
--------

From the run recorded above, on the model unless a line says transistors. The core is the
one with the base built from the bits' cell, and the filter's inductor is 1.15 nH:

- Agreement. At tt the model reads 0.61, 0.31 and 0.21 dB less third harmonic than the
  whole tripler at 0, +3 and +6 dBm. At the band's ends, 1.9 and 2.4 GHz at +3 dBm, it reads
  0.16 to 0.70 dB less at every corner (the worst at tt, 1.9 GHz); its fundamental cut lies
  within 1.8 dB of the transistors' there (sf_hot, 1.9 GHz, the furthest).
- Input power. At each corner's picked code the third harmonic climbs steeply up to about
  +3 dBm and flattens above +4 dBm (tt: -2.8 dBm at 0 dBm, -1.5 at +3, -1.4 at +5). The
  fundamental at RFOUT falls as the drive rises, so the cut deepens with power: at 0 dBm it
  is 11.3 to 15.6 dB, over the 10 dB of the specification's row, which is held at +3 dBm
  only; it falls under 10 dB between 0 and -2 dBm of drive. At +10 dBm, the top of the fitted range,
  the curves turn down by 1 to 2 dB, where the polynomial surfaces run out of data.
- Band. Over 1.9 to 2.4 GHz at each corner's picked code the least third harmonic is
  -8.93 dBm (sf_hot, 1.9 GHz) and the least fundamental cut 13.71 dB (fs_hot, 2.4 GHz); on
  the transistors the main bench gives -8.36 dBm and 13.28 dB at those corners (whole run at
  43ab482, README). At 2.5 GHz, outside the band, the cut is 12.0 dB or more. No code at any
  corner gives a cut under 10 dB inside the band.
