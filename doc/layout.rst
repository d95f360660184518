Layout
======

Every leaf block of the tripler is drawn except the filter's inductor, for which the kit has
no model. Each block has a short script in layout/ that makes its devices from the kit's
PCells one at a time through layout/kit.py (KLayout's Python module), then places, wires and
labels them with gdstk into build/gds/BLOCK.gds; ``make layout`` builds them all from
source. Each block is signed off on its own by signoff/BLOCK.toml (kind analog): the kit's
DRC, the LVS match, a C-only extraction and the main function at the five corners with that
block extracted and the rest as schematics. The top (netlist/tripler.spice) stays a
schematic that wires the extracted leaves, with the wires between blocks as estimates of
their own (tripler_wires) until the macro's assembly extracts them.

Blocks
------

Areas and wiring capacitance are signoff's figures (``BLOCK.area_um2``, ``BLOCK.wiring_fF``)
from the run of every configuration made on 2026-12-23 on the sources of commit 1a4e0fe (the run named in
the README's results); every block ended SIGNOFF PASS there.

======================  =========  ==========  ====================================================
block                   area (um2)  wiring (fF) placement and matching
======================  =========  ==========  ====================================================
tripler_input           16869      197         C1's four tiles in a 2 by 2 square on one Metal5
                                               bottom plate (RFIN, west edge); the top plates
                                               joined on TopMetal1 and taken east as V1, toward
                                               the core; R1 and R2 as a mirrored column with
                                               their V1 ends meeting
tripler_core            2707       449         see Core below
tripler_core_passives   1864       49          the two 500 fF couplings mirrored about the core's
                                               centre line, each 20 kohm feed along its plate,
                                               the IOUT divider as a mirrored pair meeting on the
                                               centre line, the four pin ties in rows
tripler_hpf             3003       40          C2 and C3 side by side, their Metal5 bottom plates
                                               joined as MIDDLE between them
tripler_buffer          7086       167         MN7 (one row of 24 fingers of 5 um) and MP8 (five
                                               rows of 24 fingers of 1 um) mirrored about common
                                               OUTN bars; Rfb and RB beside them, C5 under them,
                                               C4 beside them with its bottom plate on RFOUT
tripler_bias            4639       86          each replica at the end of its own rppd, each
                                               filter capacitor next to it on its rail
tripler_decap           12450      1445        32 tiles of 200 um (40 fingers of 5 by 1 um), 20 on
                                               VDD and 12 behind the rsil damping resistor,
                                               mirrored in pairs about shared gate bars, with a
                                               substrate tap row between pairs
======================  =========  ==========  ====================================================

The top places two decoupling blocks, so the drawn leaves take 61,000 um2. The inductor
(1.10 nH) is not drawn; a spiral of that value on the top metals is about 150 um across,
about 44,000 um2 with its keep-out, which brings the macro near 0.105 mm2 before the wiring
between blocks. The technique paper's tripler measures 250 by 320 um, 0.08 mm2 without its
pads (section IV), in a 1.8 V process; here the decoupling against the supply feed (two
blocks, 0.025 mm2) and C1 (0.017 mm2) take the most.

.. image:: img/tripler_input_layout.png
.. image:: img/tripler_buffer_layout.png
.. image:: img/tripler_bias_layout.png
.. image:: img/tripler_decap_layout.png

Extraction of the leaf blocks
-----------------------------

The blocks with transistors (bias, buffer, decoupling and the core) are simulated from
Magic's netlist with each schematic device's fingers, and the decoupling's tiles, merged
back into one instance by layout/merge_fingers.py, which keeps every wiring capacitor and
the resistor bodies' ties; the passive blocks from Magic's own netlist. C1's bottom plates
put 124 fF on RFIN (the schematic had estimated 160 fF) and V1 carries 21 fF inside the
block.

Magic writes every extracted device with the kit model's ``pre_layout=0``. That setting
shortens the model's overlap (lov 29.4 to 20.4 nm for the NMOS, 25.3 to 16.4 nm for the PMOS)
and its charge length, and drops the outer fringe, on the understanding that the extractor
supplies the gate's coupling to its contacts and diffusion. Magic extracts the wiring and
nothing inside a device, so that coupling would be lost twice. The merged netlists therefore
keep the kit's whole model, ``pre_layout=1``, on every merged device, and every configuration
judges the extracted blocks so; each block's schematic stays its LVS reference.
``make pre-layout-0`` runs the tripler's rows once more with the merged devices as Magic
writes them, and the README gives that figure beside each row as the other bound.

The setting moves the design more than the wiring does. The buffer's input capacitance reads
0.45 pF at ``pre_layout=0``, 0.56 pF on the schematic and 0.61 pF at ``pre_layout=1`` on the
same extracted netlist (``buffer_ac`` at tt), so the layout's own wiring adds about 50 fF. In
the core the outer gates' capacitance grows by about 95 fF (P) and 45 fF (N), which took their
swing at 2.4 GHz, tt, from 288 and 317 mV to 235 and 281 mV, and the drivers' delay grows by
about 10 ps. The combiner's own cut at 2.4 GHz fell from -2.8 to -7.5 dB and the fundamental
from 16.8 to 10.8 dB below H3 (code 8, tt, 2.4 GHz; development runs of the ``main`` bench's
captures, not kept). The failure notes (The devices' whole capacitance) give the
re-centring. One decoupling block extracts to 78.6 pF against 80.5 pF on the schematic, and
its in-band impedance rises from 0.78 to 0.80 ohm.

Core
----

The drawn core holds the input drivers, the combiner and its trim fingers, 60 sg13_lv
transistors (netlist/tripler_core.spice). layout/tripler_core.py reads the device sizes from
the schematic. The cell is 85.9 by 31.5 um.

.. image:: img/tripler_core_layout.png

Floor plan
~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~

signoff/tripler_core.toml (kind analog) runs the kit's DRC, the LVS match and a C-only
extraction, and judges the main function with the core extracted at every corner.
``make extract`` takes Magic's netlist (one device per finger, 520 in all) and merges each
schematic device's fingers back into one instance with layout/merge_fingers.py, keeping
all 390 wiring capacitors (449 fF). Both configurations simulate that merged netlist. It
runs at the schematic's rate (0.53 CPU-s per simulated ns on the function bench, against
2.66 per finger) and follows the kit's model, which scales the fringe capacitance by ng.

Bit delays
~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

With every block drawn, the README's table What layout costs sets the run of every bench on
every block's schematic beside the whole run with every block extracted. The best code is 0
to 3 on the schematic and 8 to 12 extracted, and the band's least suppression moves by up
to 2.7 dB (ss_cold). On the schematic the trim's low codes also give the least third
harmonic, -12.04 dBm at sf_hot and -12.09 dBm at slow-hot, under the -12 dBm row, which is
judged extracted (-8.66 and -7.91 dBm).
