Model sweeps
============

.. model sweeps: begin

Made on 2026-12-23 at commit 67654a2 by ``signoff sim signoff/tripler.toml model_sweeps --corner tt,ss_cold,ff_cold,sf_hot,fs_hot -j 3 --out build/sweeps/model`` (``make sweeps``). At each corner the model is fitted from block simulations in the same run (the core extracted, fingers merged back; the other blocks schematics), and the trim procedure picks the corner's code on the transistors. Every curve is the model's, except the three transistor points at tt. Records: doc/sweeps/power.csv and doc/sweeps/code_frequency.csv; plots: doc/img/sweeps_power.png and doc/img/sweeps_code_frequency.png.

=======  ===========  ==================  ===========================  =======================================  =================================
corner   picked code  H3 at +3 dBm (dBm)  least H3, 1.8-2.5 GHz (dBm)  least fundamental cut, 1.8-2.5 GHz (dB)  code-frequency points under 10 dB
=======  ===========  ==================  ===========================  =======================================  =================================
tt       12           -1.36               -4.73                        11.37                                    1 of 240
ss_cold  15           -4.32               -7.85                        9.35                                     39 of 240
ff_cold  8            0.88                -1.63                        11.85                                    0 of 240
sf_hot   12           -5.31               -9.74                        11.98                                    6 of 240
fs_hot   12           -0.90               -3.26                        9.59                                     20 of 240
=======  ===========  ==================  ===========================  =======================================  =================================

At tt the model is compared with the whole tripler (transistors, core extracted) at three points of the power sweep:

===========  ====  ====================  ==============  ===========================  ======================  ================
input (dBm)  code  H3 transistors (dBm)  H3 model (dBm)  model less transistors (dB)  H3-H1 transistors (dB)  H3-H1 model (dB)
===========  ====  ====================  ==============  ===========================  ======================  ================
+0           12    -3.421                -4.376          -0.96                        10.680                  9.880
+3           12    -1.105                -1.365          -0.26                        15.869                  16.151
+6           12    -0.594                -0.726          -0.13                        19.306                  20.364
===========  ====  ====================  ==============  ===========================  ======================  ================

.. model sweeps: end

Findings
--------

From the run recorded above, on the model unless a line says transistors:

- Agreement at tt. The model reads 0.26 and 0.13 dB less third harmonic than the whole
  tripler at +3 and +6 dBm, and 0.96 dB less at 0 dBm, where the drivers no longer switch
  rail to rail and the fitted driver follows them less closely (failure notes, Model). Its
  fundamental cut is 0.3 to 1.1 dB from the transistors' at the three points.
- Input power. At each corner's picked code the third harmonic climbs steeply up to about
  +3 dBm and flattens above +5 dBm (tt: -4.4 dBm at 0 dBm, -1.4 at +3, -0.7 at +10). The
  fundamental at RFOUT falls as the drive rises, so the cut deepens with power: at 0 dBm
  it is 8.4 to 9.9 dB at four of the five corners (12.1 dB at ff_cold), under the 10 dB of
  the specification's row, which is held at +3 dBm only. Above +6 dBm the curves ripple by
  about 0.5 dB, at the top of the fitted range, where the polynomial surfaces run out of
  data.
- Band. Over 1.9 to 2.4 GHz at each corner's picked code the least third harmonic is
  -8.31 dBm (sf_hot, 1.9 GHz) and the least fundamental cut 11.25 dB (fs_hot); on the
  transistors the main bench gives -7.86 dBm and 10.93 dB at those corners (whole run,
  README). Outside the band, at 2.5 GHz, the cut falls to 9.35 dB (ss_cold) and 9.59 dB
  (fs_hot). Of all 16 codes inside the band, only codes 0 to 5 at ss_cold and code 0 at
  fs_hot give a cut under 10 dB; the procedure picks 15 and 12 there.
