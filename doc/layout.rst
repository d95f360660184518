Core layout
===========

The drawn core holds the input drivers, the combiner and its trim fingers, 54 sg13_lv
transistors (netlist/tripler_core.spice). Its couplings, DC feeds, IOUT divider and pin ties
stay undrawn in tripler_core_passives. ``make layout`` runs layout/tripler_core.py, which
reads the device sizes from the schematic, makes each device from the kit's PCells one at a
time through KLayout's Python module, and places, wires and labels them with gdstk into
build/gds/tripler_core.gds. The cell is 69.8 by 30.7 um.

.. image:: img/tripler_core_layout.png

Floor plan
----------

- The P stack (MP3 and the inner P fingers) lies above IOUT and the N stack below,
  mirror-symmetric about IOUT.
- The base pair and the outer pair sit on the centre line. Each trim bit's fingers are split
  in two halves placed symmetrically about it, bit 0 as one finger on each side, with
  dummies at the row ends.
- Each bit's NAND and NOR sit beside its own fingers, and V1 reaches every driver input
  along one Metal3 spine on the centre line.
- Bits 1 to 3 carry dummy Metal3 tied to the near rail, sized so that each bit's gate
  nodes have bit 0's wiring per unit of drive, 6.1 fF (see the failure notes, Drawn core).
- Ports and the probed inner nets (v2b, v2p0 to v2p3, v2n0 to v2n3, pd, nd) are labelled on
  metal in the top cell.

Checks and extraction
---------------------

signoff/tripler_core.toml (kind analog) runs the kit's DRC, the LVS match and a C-only
extraction, and judges the main function with the core extracted at every corner.
``make extract`` takes Magic's netlist (one device per finger, 384 in all) and merges each
schematic device's fingers back into one instance with layout/merge_fingers.py, keeping
all 343 wiring capacitors (409 fF). Both configurations simulate that merged netlist. It
runs at the schematic's rate (0.53 CPU-s per simulated ns on the function bench, against
2.66 per finger) and follows the kit's model, which scales the fringe capacitance by ng.

Bit delays
----------

``make bit-delay`` runs ``bit_delay`` on the extracted core at ff_cold and ss_cold: the
whole tripler at code 15, +3 dBm at 2.2 GHz, and the delay from V1 crossing VDD/2 to each
gate node crossing VDD/2. The run of 2026-12-23 gave, in ps:

=========  ==========  ==========  ===========================  ===========================
corner     v2b fall    v2b rise    bits' spread, v2p fall/rise  bits' spread, v2n fall/rise
=========  ==========  ==========  ===========================  ===========================
ff_cold    55.8        45.9        0.5 / 1.3                    0.9 / 0.9
ss_cold    99.6        90.3        2.0 / 1.9                    2.8 / 1.0
=========  ==========  ==========  ===========================  ===========================

The bits switch together within 3 ps. The base output switches 1 to 18 ps ahead of the
bits, since the base's gate wiring is not evened with theirs.
