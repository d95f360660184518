Combiner cut, attempt 3: the skew trimmed by V2's load
======================================================

Binary-weighted sg13_lv MOS capacitors on V2, one NMOS and one PMOS of 1 by 1.5 um a unit,
sources and drains on the bit's level, were to move V2's delay through the optimum, with
the outer gates lagged by 250 or 450 ohm. Development runs on the schematic, tt, 2.2 GHz,
+3 dBm, the 16 codes (not kept).

- 250 ohm: the cut fell monotonically from -3.1 to -5.8 dB over the codes.
- 450 ohm: the cut fell monotonically from -6.0 to -7.9 dB.

The fingers' off-state capacitance alone moved code 0 from -5 to -27 degrees of skew, and
the code span was 16 degrees, all on the late side of the optimum. Not kept.
