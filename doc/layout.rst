Core layout
===========

The drawn core holds the input drivers, the combiner and its trim fingers, 60 sg13_lv
transistors (netlist/tripler_core.spice). Its couplings, DC feeds, IOUT divider and pin ties
stay undrawn in tripler_core_passives. ``make layout`` runs layout/tripler_core.py, which
reads the device sizes from the schematic, makes each device from the kit's PCells one at a
time through KLayout's Python module, and places, wires and labels them with gdstk into
build/gds/tripler_core.gds. The cell is 85.9 by 31.5 um.

.. image:: img/tripler_core_layout.png

Floor plan
----------

- The P stack (MP3 and the inner P fingers) lies above IOUT and the N stack below,
  mirror-symmetric about IOUT.
- The outer pair sits on the centre line. The base's and each trim bit's fingers are split
  in two halves placed symmetrically about it, the base's column innermost, bit 0 as one
  finger on each side, with dummies at the row ends.
- The base and each bit have one cell, a NAND and a NOR beside their own fingers. The
  base's enables are tied to the near rails. V1 reaches every driver input along the gap
  between the driver rows on Metal4, joined to a Metal3 spine on the centre line.
- No dummy metal pads the gate wiring. It is 3.7 fF per unit on the base and 7.2, 5.5, 4.3
  and 3.2 fF per unit on bits 0 to 3, and each cell's driver is sized for its own load
  (1.7, 1.4 and 1.2 times fanout 2 for bits 0 to 2).
- Ports and the probed inner nets (v2b, v2bn, v2p0 to v2p3, v2n0 to v2n3, pd, nd) are
  labelled on metal in the top cell.

Checks and extraction
---------------------

signoff/tripler_core.toml (kind analog) runs the kit's DRC, the LVS match and a C-only
extraction, and judges the main function with the core extracted at every corner.
``make extract`` takes Magic's netlist (one device per finger, 520 in all) and merges each
schematic device's fingers back into one instance with layout/merge_fingers.py, keeping
all 390 wiring capacitors (449 fF). Both configurations simulate that merged netlist. It
runs at the schematic's rate (0.53 CPU-s per simulated ns on the function bench, against
2.66 per finger) and follows the kit's model, which scales the fringe capacitance by ng.

Bit delays
----------

``make bit-delay`` runs ``bit_delay`` on the extracted core at ff_cold and ss_cold: the
whole tripler at code 15, +3 dBm at 2.2 GHz, and the delay from V1 crossing VDD/2 to each
gate node crossing VDD/2. v2b and v2p0 to v2p3 fall to turn their P fingers on, and v2bn and
v2n0 to v2n3 rise to turn their N fingers on. The run of 2026-12-23 on the core as drawn now
gave, in ps:

=========  ============  ============  =============  =============  =============
corner     v2b fall      v2b rise      v2bn fall      v2bn rise      bits' spread,
                                                                     v2p fall/rise,
                                                                     v2n fall/rise
=========  ============  ============  =============  =============  =============
ff_cold    45.8          50.9          52.9           36.9           3.0 / 3.9,
                                                                     9.9 / 3.0
ss_cold    88.8          91.3          95.5           82.0           3.3 / 5.6,
                                                                     11.4 / 2.9
=========  ============  ============  =============  =============  =============

The base and bits 1 to 3 turn their fingers on within 4 ps of each other. Bit 0, whose one
unit carries the most wiring (7.2 fF), is the latest, and it trails by up to 11.4 ps only
when its N fingers turn off, the edge after the combiner's current has moved to the P branch.

Schematic against extraction
----------------------------

The schematic is the LVS reference and carries no wiring, so it shows what the layout moves.
``signoff sim signoff/tripler.toml main trim --corner tt,ss_cold --schematic --samples 0``
on commit 2732e3c against the clean-clone run at 43ab482 (the same circuit, core
extracted):

=========  ==========  ==========  ===================  ===================
corner     best code,  best code,  least suppression,   least suppression,
           schematic   extracted   schematic (dB)       extracted (dB)
=========  ==========  ==========  ===================  ===================
tt         0           8           15.28                14.75
ss_cold    0           15          16.71                14.40
=========  ==========  ==========  ===================  ===================

On the schematic the trim sweep falls steadily from code 0 (17.9 to 16.3 dB at tt, 19.0 to
17.0 dB at ss_cold, 2.2 GHz), while extracted it rises to a plateau. The gate wiring, 3.2
to 7.2 fF per unit against about 3 fF of gate, slows the inner fingers' edges, and the
slower fingers want more width. The two disagree by 8 and 15 codes and by 0.5 and 2.3 dB,
against 2 codes and 1 dB asked of the drawing; this stays open with the gate wiring
(``gate_wiring`` on the pending list).
