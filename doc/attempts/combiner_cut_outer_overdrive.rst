Combiner cut, attempt 1: a lower outer overdrive
================================================

The outer pair's replica resistors were raised from 0.6 to 5 times their value, the route a
trim on the replicas would take. Development runs of core variants between the real input,
bias, filter, buffer and decoupling blocks, on the schematic, code 8, 2.2 GHz, +3 dBm (not
kept).

==========  ====================================  =====================================
corner      combiner's own H3-H1 over the range   third harmonic at RFOUT
==========  ====================================  =====================================
tt          -4.6 to +2.0 dB, rising throughout    -2.3 to -7.9 dBm, falling throughout
ss_cold     -3.2 to +1.6 dB up to 4 times         falling
ff_cold     0.0 dB at 4 times
fs_hot      +0.8 dB at 4 times
==========  ====================================  =====================================

At 3.3 times the third harmonic was -13.5 dBm at sf_hot and -13.2 dBm at slow MOS, 1.08 V,
85 C, 1.9 GHz, under the -12 dBm row. A lower overdrive widens the notch and takes the third
harmonic with it, and the cut has no optimum inside the range, so a trim on it would pick an
end code. Not kept.
