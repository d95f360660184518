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
