Combiner cut, attempt 2: the outer gates lagged behind V2
========================================================

A series rppd between V1 and each coupling capacitor delays the outer gates toward V2, with
the inner pair widened to 40 and 20 um (drivers 20 and 10 um) so that the outer pair sets
the current. Development runs on the schematic, code 8, 2.2 GHz, +3 dBm (not kept).

- 300 fF couplings: the lag cost swing, and the cut fell from -3.7 dB at 0 ohm to -6.6 dB
  at 600 ohm (tt).
- 1.0 and 1.6 pF couplings: the cut peaked at +1.2 dB (tt, 150 ohm) and +1.3 dB (ss_cold),
  with the third harmonic at -6.4 and -8.1 dBm, 3.3 and 1.9 dB under the core before them.
  With the outer pair also 1.4 times wider the driven return loss at 2.2 GHz, tt, was down
  to 12.4 dB.
- An ideal delay in place of the rppd, which keeps the swing, bounds the approach: the best
  cut over 0 to 60 ps was -0.4 (tt), +1.8 (ss_cold), -2.9 (ff_cold), 0.0 (sf_hot) and
  -1.9 dB (fs_hot).

The late pulse that carries the third harmonic shrinks as the gates move later, before the
first lobe forms (the note Combiner cut). Not kept.
