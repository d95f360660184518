Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
the schematic, except where an entry says that the core was extracted. The combiner figures come from exploration runs of earlier core sizes, with
IOUT loaded by 0.25 pF and a 2 pF, 100 ohm stand-in for the filter, at tt, 2.2 GHz, +3 dBm,
code 8 unless stated; those runs are not kept. The core as it stands is measured between its
real neighbours by ``core_current`` (0.65 mA of 3f current into the filter at tt).

Combiner
--------

**Square-wave current, little cut.** With 40 fF coupling the outer gates swung 0.09 V
against about 0.15 V of overdrive, so the outer current hardly dipped at the peaks and the
combiner gave a square wave: H1 1.05 mA against H3 0.33 mA (-10 dB). Cause: the cut depth
follows the outer gate's swing over its overdrive. Fix: 300 fF coupling, a swing of 0.25 to
0.3 V, which brought H3-H1 to -3 dB.

**Pre-driver chain, V2 half a period late.** To unload V1, the trim drivers were fed from two
inverters. The three stages took about 300 ps with a 0.45 V sine input, so V2 came nearly in
phase with V1 and H3-H1 fell to -13.5 dB. Cause: a sine edge at 2.2 GHz makes each stage
slow, and the polarity needs an odd count. Fix: the drivers take V1 directly, one gate delay.

**Driver load on V1.** Direct drivers at fanout 1.5 into 2 um (n) and 4 um (p) inner units
loaded V1 with 0.66 pF, far over the return-loss budget. Cause: every trim bit's NAND and NOR
input hangs on V1 whatever the code, and the inverters sit at their trip point, where the
Miller gain is largest. Fix: 1 um and 2 um units, a base of 4 units, fanout 2 (the units are now drawn as two fingers each). V1's load is
now 0.32 to 0.39 pF over the codes.

**A delay element in the outer path.** A series rppd before the coupling capacitors
(52 ohm to 2 kohm) was meant to line the outer gates up with V2. Every value lowered the
suppression (code 8: -1.1 dB at 100 ohm, -2.5 dB at 200 ohm, -5.3 dB at 350 ohm, against
+1.1 dB at 20 ohm), because the best cut comes with the outer gate leading V2's fundamental
by 30 to 55 degrees and the resistor also shrinks the swing. Fix: none in the path.

Output chain
------------

**Buffer bias at half its current.** The first whole run gave -17.5 dBm of H3 at 1.9 GHz at
sf_hot and -13.2 dBm at tt. Cause: the VBPB replica ran at 28 uA/um while the buffer's MP8
was sized for 58 uA/um, so the buffer drew about 3 mA instead of 6.2 mA. Fix: the replica is
2 um at 116 uA. H3 at 2.2 GHz, tt, went from -9.4 to -6.7 dBm.

**Filter cutoff too high for 5.7 GHz.** With 0.875 nH the output still rose 6 dB from 1.9 to
2.4 GHz input, and H3 at 1.9 GHz stayed at -15.2 dBm at sf_hot. Cause: the filter and the
buffer's input resonate near 6.5 GHz, so 5.7 GHz sat on the rising skirt. Fix: 1.2 nH, which
gave -10.3 dBm at sf_hot, 1.9 GHz, with the fundamental 11.4 dB down at ff_cold, 2.4 GHz
(function deck at the three frequencies, code 8, every corner). 1.5 nH gave more at 1.9 GHz
but only 9.4 dB of suppression at ss_cold, 2.4 GHz.

**Chain transimpedance under budget.** The filter's transimpedance (41 to 55 ohm at the
worst 3f with 1.2 nH) and the buffer's gain (6.2 to 10.2 dB) both miss their budgets, 90 ohm
and 9 dB, over the corners (``hpf_ac`` and ``buffer_ac``, every corner). Cause: about 0.4 fF/um of Cgd acting through
the lag at the buffer's drain loads BIN with about 5 mS at 6.6 GHz; wider devices raise the
gain and lower the transimpedance faster. Widths from 60 to 260 um and currents from 4.5 to
8.5 mA were tried. The fix so far is the filter retune and the core's larger current; the
budgets stay open and the whole chain is judged by ``h3_out``.

**Trimmed suppression under the stretch row.** The stretch row asks 14 dB after trim at tt.
The first cut gave 13.8 dB on the schematic at code 8, the best of the 16 codes (clean-clone
run at 3eaaa45). With the core extracted it gives 12.48 dB, the least of the three input
frequencies, at 2.4 GHz and code 12, the code the procedure picked (clean-clone runs at
06d158e to 71ab446). Cause: the T section passes the fundamental best at the band's top.
Three attempts, each in the filter alone, run with ``main`` at tt, fs_hot and sf_hot with
the core extracted (runs on copies of commit 756f5e4, not kept); each moves the cut and
the band's low end together:

- C3 at 1.0 pF in place of 1.26 pF: 13.84 dB at tt; the least suppression at fs_hot rose
  from 10.93 to 12.09 dB, and H3 at sf_hot, 1.9 GHz, fell from -7.86 to -8.86 dBm.
- C2 at 1.8 pF in place of 2.17 pF: 12.54 dB at tt and 11.01 dB at fs_hot; almost nothing.
- L at 1.05 nH in place of 1.2 nH: 14.89 dB at tt (the row met, code 8 picked), 13.40 dB at
  fs_hot, but H3 at 1.9 GHz fell by 2 to 3 dB: -6.0 dBm at tt and -9.91 dBm at sf_hot,
  2.1 dB over the -12 dBm row where the design has 4.1 dB, and under the -9 dBm margin
  that the extracted core meets now.

Not kept: the row is a stretch row and gates nothing, while the inductor that meets it
halves the margin of the binding third-harmonic row at the band's low end; the crossings
(ss_wcs_hot gave -8.71 dBm at 2.2 GHz) were not run with it. An inductor between 1.05 and
1.2 nH would share the two margins, and needs the corners and crossings run again.

Fix, later: once the base was built from the bits' cell (Combiner cut and trim), the suppression
rose by about 1.5 dB at every corner, and ``main`` was run at the five corners and slow-hot
with 1.1 and 1.15 nH (core extracted, not kept). 1.1 nH gave -9.06 dBm at sf_hot, 1.9 GHz,
just under the -9 dBm margin; 1.15 nH gave -8.36 dBm there and 13.28 dB of suppression at
fs_hot, and is kept. The stretch row reads 14.75 dB in the clean-clone run at 43ab482, and
the crossings ran again with it (Crossings).

**Filter ratios under budget.** The filter's impedance from IOUT at 3f over that at f, and
at 3f over that at 2f, is 9.7 to 12.3 dB and -3.3 to -0.2 dB against 16 and 2 dB
(``hpf_ac``, at the locked corners by ``make blocks`` and at the crossings). No attempt has
aimed at the ratios on their own. The fundamental trap under Margins for the drawn core
deepened the filter's cut at f, but was not kept, because the trim then had nothing to see.
The whole chain meets the fundamental and second-harmonic rows, so the budget stays open.

Margins for the drawn core
--------------------------

Before the core was drawn, the design aimed for 3 dB over the third-harmonic row (-9 dBm at 1.9, 2.2
and 2.4 GHz), 12 dB of fundamental and 10 dB of second harmonic below the third, at the
five corners, the crossings and slow MOS at 1.08 V, 85 C with wcs passives (slow-hot). The
figures below are at code 8 from a short three-frequency run of the schematic (25 ns of
settling, 8 periods), every corner, unless stated. At the start the worst third harmonic
was -11.7 dBm (slow-hot, 1.9 GHz) and the least fundamental suppression 12.2 dB (ff_cold,
2.4 GHz).

**A larger filter inductor alone.** 1.4 nH in place of 1.2 nH lifted 1.9 GHz at slow-hot
to -9.1 dBm but dropped the fundamental suppression at ff_cold, 2.4 GHz, to 8.6 dB, under
the row. Cause: the filter and the buffer's input form one peaked response, and moving the
peak down trades the band's two ends. Fix: none on its own.

**A fundamental trap in the filter's shunt arm.** L in series with 3.5 pF of cap_cmim, a
zero at 2.15 GHz, with L retuned from 1.4 to 1.7 nH. At code 8 the fundamental went to 16
dB or more below the third harmonic at every corner, and the worst third harmonic rose to
-10.0 dBm with 1.55 nH. The trim then failed: its 16-code sweep went flat (0.6 dB of span
at tt) and drifted to the low codes, so the procedure picked code 0 at ss_cold (-17.9 dBm
at 2.4 GHz, against -9.5 dBm at code 8) and code 2 at sf_hot (-12.7 dBm). Cause: with the
fundamental trapped, the output's fundamental no longer follows the combiner's cut, and
the low codes, which also cut the combiner's current, win by a fraction of a dB. A trim of
the cut depth has nothing to see behind such a filter. Fix: the plain T section stays.

**Outer pair and buffer currents.** The combiner's replica resistors were lowered 23%
(25% more outer current, 16 and 13 uA/um at ss_cold) and the buffer's from 3.3 to 2.4 kohm
(6.2 to 7.3 mA at tt). The third harmonic rose 0.5 to 0.9 dB at the slow corners (worst
-10.7 dBm, slow-hot, 1.9 GHz) and supply power at tt to 17.1 mW; the fundamental
suppression at ff_cold, 2.4 GHz, fell from 12.2 to 11.2 dB. Kept, because it shares the
margin between the two rows that extraction will spend.

**Return loss at code 15.** The return-loss target was 11.5 dB at the worst code, which is
code 15, since each enabled unit adds about 7.6 fF of driver Miller at V1. With the rsil
termination (36.8 to 67.3 ohm over the corners) the main bench gave 9.9 dB at ff_cold
(small signal) and 10.5 dB at sf_hot (driven) at code 15. An .ac probe of each part on V1
at ff_cold, code 15, 2.4 GHz, gave 195 fF and 1.9 mS from the drivers, 300 fF from the two
outer couplings and 48 fF from the rsil body. Three attempts, each run with ``main`` at
every corner on the schematic:

- R1 and R2 as rppd, 110 ohm each (49.8 to 60.5 ohm over the corners, almost no body
  capacitance at V1). Code 15 reached 11.2 dB at ff_cold and 11.6 to 12.5 dB elsewhere;
  the least fundamental suppression rose from 11.2 to 12.2 dB and supply power at tt fell
  to 16.4 mW. Kept.
- The same with both outer couplings at 200 fF. Code 15 reached 11.7 dB everywhere, but
  H3-H1 at 2.2 GHz fell 1.3 to 2.3 dB at every code, so the trim could not recover it.
  Not kept.
- The same with 225 fF. Code 15 reached 11.6 dB everywhere, with the fundamental 10.96 dB
  under the third harmonic at fs_hot. Not kept.

Drivers at fanout 3, measured on a copy, reached 11.5 dB at ff_cold but cost 0.5 to 1.2 dB
of third harmonic. The target stays missed by 0.3 dB at ff_cold on the schematic; with the
core extracted, the whole run gives 12.76 dB or more at codes 0 and 15 and at the
picked code, at every corner.

After these attempts the third-harmonic target stays missed on the schematic by 1.7 dB
at slow-hot (-10.7 dBm at 1.9 GHz), after three attempts (the inductor, the trap and the
currents); the fundamental target is met on the schematic (12.2 dB least, with the rppd
termination); the return-loss target stays missed by 0.3 dB at ff_cold, code 15. Every
locked row still holds on the schematic, and the extracted rows decide. With the core
extracted the slow-hot case gives -8.1 dBm, and the fundamental suppression falls to
10.9 dB at fs_hot, under the 12 dB target (see the results table in the README).

Drawn core
----------

**Bits of unequal delay.** The first drawing gave each bit's gate nodes 6.1, 4.8, 3.9 and
3.1 fF of wiring per unit for bits 0 to 3, because about 3 fF per bit comes from its
neighbours and the join across the centre whatever its weight. With the core extracted,
bit 0 switched 13 to 15 ps after bit 3 at ff_cold and up to 24 ps at ss_cold
(``bit_delay``), where the schematic gave under 5 ps. Rail-tied dummy Metal3 beside every
vertical evened the wiring to 11.0 to 8.9 fF per unit and cost 1.1 dB of H3 at tt. Fix:
dummy Metal3 only on bits 1 to 3, sized to bring each to bit 0's 6.1 fF per unit (75 fF in
all). The spread fell under 4 ps at both corners, the step from code 8 to 9 stopped going
the wrong way, and the fundamental suppression at code 8, tt, fell from 16.7 to 15.1 dB
(``function`` on the extracted core, fingers merged).

**One device per finger.** Magic's netlist holds one device per drawn finger, 384 in all,
and ran the function bench 5.0 times slower than the schematic (2.66 against 0.53 CPU-s per
simulated ns). It also read 1.55 dB more fundamental at tt than the same netlist with its
fingers merged, because the kit's model divides the outer fringe capacitance by ng, so
each one-finger device carries a whole device's fringe (about 40% more gate capacitance).
Fix: layout/merge_fingers.py merges each schematic device's fingers back into one instance
with ng, w and the diffusion areas summed and every wiring capacitor kept. Splitting the
merged netlist back into single fingers with even areas reproduced Magic's netlist within
0.01 degrees.

**Trim off centre once extracted.** With the core extracted the procedure picked codes 12
to 15 (15 at ss_cold, the top of the range), where the schematic had peaked at 4 to 8. The
base pair and its driver were doubled (8 units) to bring the peak back to code 8. The
procedure then picked code 0 at tt, ff_cold and fs_hot, and the fundamental suppression at
the picked code fell by 1.1 to 1.5 dB at every corner (10.8 dB at ss_cold). Cause: the
larger base driver switches 6 to 10 ps ahead of the bits, whose gate wiring is evened to
bit 0's, so half of the inner current at code 8 is early. Fix: reverted to a base of 4
units. The trim stays centred above code 8 (see the trim record); matching the base's
delay to the bits' is the next step.

Combiner cut and trim
---------------------

The combiner's own cut (the note Combiner cut) stays under 0 dB at every corner. The first
three entries are the attempts to raise it. Their figures come from development runs of
core variants between the real input, bias, filter, buffer and decoupling blocks, on the
schematic, at code 8, 2.2 GHz and +3 dBm unless stated; those runs are not kept. The core
as it stood before them (a base inverter of 4 units, the filter at 1.2 nH) gave a cut of
-2.7 dB (tt) and -1.6 dB (ss_cold), and -10.2 dBm of third harmonic at sf_hot, 1.9 GHz, in
the same runs.

**Lower outer overdrive.** The outer pair's replica resistors were raised from 0.6 to 5
times their value, the route of a trim on the replicas. The cut rose steadily with the
resistors and never turned: -4.6 to +2.0 dB at tt over the whole range, -3.2 to +1.6 dB at
ss_cold up to four times, and 0.0 dB at ff_cold and +0.8 dB at fs_hot at four times. The third harmonic fell all the way (-2.3 to
-7.9 dBm at tt), and at 3.3 times it was -13.5 dBm at sf_hot and -13.2 dBm at slow MOS,
1.08 V, 85 C, 1.9 GHz, under the -12 dBm row. Cause: a lower overdrive widens the notch,
which takes the third harmonic with it, and it has no optimum inside the range, so a trim on
it would pick an end code. Not kept.

**Outer gates lagged behind V2.** A series rppd between V1 and each coupling capacitor
delays the outer gates towards V2, with the inner pair widened to 40 and 20 um (driver 20
and 10 um) so that the outer pair sets the current. With 300 fF couplings the lag cost swing
and the cut fell (-3.7 dB at 0 ohm to -6.6 dB at 600 ohm, tt). With 1.0 and 1.6 pF couplings
the cut peaked at +1.2 dB (tt, 150 ohm) and +1.3 dB (ss_cold), with the third harmonic at
-6.4 and -8.1 dBm, 3.3 and 1.9 dB under the core before them. With the outer pair also 1.4 times
wider, the driven return loss at 2.2 GHz, tt, was already down to 12.4 dB. An ideal delay in
place of the rppd, which keeps the swing, bounds the approach: the best cut over 0 to 60 ps
was -0.4 (tt), +1.8 (ss_cold), -2.9 (ff_cold), 0.0 (sf_hot) and -1.9 dB (fs_hot). Cause: the
late pulse that carries the third harmonic shrinks as the gates move later, before the
first lobe forms (Combiner cut). Not kept.

**Skew trimmed by V2's load.** Binary-weighted sg13_lv MOS capacitors on V2, one NMOS and
one PMOS of 1 by 1.5 um a unit, with sources and drains on the bit's level, were to move
V2's delay through the optimum, with the outer gates lagged by 250 or 450 ohm. The cut fell
monotonically over the codes (-3.1 to -5.8 dB at 250 ohm, -6.0 to -7.9 dB at 450 ohm, tt).
Cause: the fingers' off-state capacitance alone moved code 0 from -5 to -27 degrees of skew,
and the span was 16 degrees, all on the late side of the optimum. Not kept.

**Trim off centre once extracted, again.** The rows ``combiner_cut`` and ``trim_centre``
were added with the core unchanged, and the extracted core gave a cut of -4.1 dB and best
code 12 at tt (``main`` and ``trim``). Four attempts followed, each judged with the trim
bench on the extracted core:

- The bits' pull-ups of the NAND and pull-downs of the NOR (the V1-gated devices that turn
  the fingers off) 1.5 times wider. Their late turn-off edges came in line with the base,
  but their turn-on edges were then 4 to 9 ps late, and the best code went to 15 at tt and
  ss_cold. Reverted.
- The base built from the bits' own NAND and NOR cell (4 units, enables tied on) in place
  of an inverter driving P and N base fingers from one node, and the padding dummies
  dropped (gate wiring 3.7, 7.2, 5.5, 4.3 and 3.2 fF per unit for the base and bits 0 to 3).
  Best code 8 at tt and ff_cold and 12 at ss_cold, and the suppression at code 8, tt, rose
  from 15.8 to 17.4 dB. Kept.
- Each cell's driver sized for its gate wiring (1.1, 1.7, 1.4, 1.2 and 1.0 times for the
  base and bits 0 to 3). Bits 1 to 3 turned their P fingers on within 1 ps of each other at ff_cold, but the
  base stayed 6 ps late and the best code was 12 at tt, sf_hot and fs_hot, 8 at ff_cold and
  15 at ss_cold. Kept, with the next step.
- The base at 8 units, the same cell as bit 3. Best code 8 at tt, sf_hot and fs_hot, 3 at
  ff_cold and 15 at ss_cold, where the sweep rises by only 0.2 dB from code 8 to 15 (16.7 to
  16.9 dB). Kept: the sweep is within 1.2 dB from code 0 to 15 at every corner, and more of
  the inner pair is on at every code, for the third harmonic at the slow corners.

With the filter's inductor then lowered to 1.15 nH (G3), the whole run at commit 43ab482
gave best codes of 8 at tt, sf_hot and fs_hot, 6 at ff_cold and 15 at ss_cold, where code 8
lies 0.14 dB under it. ``trim_centre`` stays open at ss_cold. The trim's span is small because the inner pair only
clips the combiner's pulse (Combiner cut), and a sweep that flat puts its best code where
a few tenths of a dB fall.

Drawn blocks
------------

**Via arrays under the wider spacing rule.** The shared via helper spaced every cut array at
0.22 um, and the input block's large TopMetal1-to-Metal1 stacks broke V1.b1 to V4.b1, which
ask 0.29 um in one direction for arrays of more than 3 by 3 cuts. Fix: layout/kit.py spaces
such arrays' columns at 0.29 um.

**A tile's top plate left open.** The first drawing of the input block left one of C1's four
tiles off V1, which LVS reported as a missing device. Fix: the top plates joined by a
TopMetal1 cross in the gaps between tiles.

**Resistor bodies in the extraction.** signoff ties each rppd and rsil body's floating node to
ground through a 1e15 ohm resistor, and layout/merge_fingers.py refused the bias, buffer and
decoupling netlists at those lines. Fix: plain resistor cards pass through unchanged, as
capacitors did.

**Device names after the merge.** ``bias_operating_point`` reads the replicas' currents by
device name, and the merged extraction names each device after its first finger, so the
bench stopped with every block extracted. Fix: ``make blocks`` runs that bench on the
schematic.

**An undrawn cell among drawn ones.** Listing the inductor as a cell with no layout in the
tripler's configuration stopped every bench (a configuration with layouts needs one for each
cell). Fix: the inductor's lumped model is given to every simulation as a model file.

The devices' whole capacitance
------------------------------

**The fundamental under its row with the kit's whole device model.** With the merged
netlists at ``pre_layout=1`` (every block extracted, 300 fF outer couplings, 1.15 nH) the
``main`` bench gave a fundamental of 9.34 dB below H3 at fs_hot, 10.15 at ss_cold (code 14)
and 10.57 to 10.81 dB at the other corners, against 14.87 dB or more at ``pre_layout=0``;
return loss fell about 1 dB (11.08 dB at ff_cold) and the least H3 stayed near -8.7 dBm.
Cause: the outer gates carry about 95 fF (P) and 45 fF (N) more, so the couplings' divider
lost 18% and 11% of their swing, and the drivers' delay grew by about 10 ps, 8 to 9 degrees of
skew at 2.4 GHz; the combiner's own cut at 2.4 GHz, tt, fell from -2.8 to -7.5 dB. The
figures below are from development runs of ``main`` (the procedure and three captures, as the
bench then stood) and of its captures at code 8 alone, every block extracted, not kept.

- Outer couplings 400, 450 and 500 fF at 1.15 nH, code 8: the fundamental at 2.4 GHz rose
  from 9.44 to 10.32, 10.53 and 10.90 dB at fs_hot and from 10.88 to 11.70, 11.91 and 12.22 dB
  at tt, the gates' swing back to 0.33 (N) and 0.29 V (P) at 500 fF, H3 a little higher.
  Kept at 500 fF: each coupling sits in series with its gate, so V1 sees about 30 fF more and
  the return loss falls 0.26 dB (10.82 dB at ff_cold).
- The coil at 1.10 and 1.05 nH with 300 fF couplings, code 8: the fundamental at fs_hot, 2.4
  GHz, rose to 10.21 and 11.10 dB; H3 at sf_hot, 1.9 GHz, fell from -8.52 to -9.19 and -9.92
  dBm. Kept at 1.10 nH with 500 fF: the whole ``main`` gives a fundamental of 11.78 (fs_hot)
  to 13.58 dB (ff_cold), 12.20 dB at ss_cold, H3 -8.92 dBm at sf_hot and -8.16 dBm at slow-hot,
  return loss 10.82 dB at ff_cold and sf_hot.

Every binding row holds so. The margin targets are a fundamental of 13 dB, H3 of -9 dBm and
return loss of 12 dB; the first and the last are missed. Three attempts at the fundamental,
each on top of the 500 fF couplings:

- The coil at 1.05 nH: 12.68 dB at fs_hot and 13.15 dB at ss_cold, but H3 at sf_hot -9.65 dBm,
  under its own target. Not kept: it is the filter's skirt trade again, 0.73 dB of H3 for 0.90
  dB of fundamental.
- The buffer's current 18% higher (its replica's rppd 2.0 kohm in place of 2.4 kohm) with the
  1.05 nH coil, to win back the H3: +0.08 dB at sf_hot (-9.57 dBm) and 12.62 dB at fs_hot,
  with 0.46 mW more at sf_hot. Not kept: the buffer is at its gain's optimum (Output chain).
- The couplings themselves (above) are the third: they restore the outer swing, but not the
  skew that the drivers' added delay brings, which holds the cut at 2.4 GHz near -6 dB at
  every corner. Lowering that delay needs larger drivers or shorter gate wiring in the drawn
  core, whose layout script draws the present sizes only: drivers 1.3 times wider left two
  V1 gates unconnected, and bits 1.5 times wider shorted IOUT to VDD (LVS, not kept).

``margin_fundamental`` stays on the pending list with 11.55 dB at fs_hot, the kept design in the
clean-clone run at 5a732d6 (11.78 dB in the development runs, every capture at 2 ps).

**The trim's centre at ss_cold.** With ``pre_layout=1`` the trim bench's best code at ss_cold
is 15 (the suppression rises from 13.95 dB at code 0 to 15.27 at 7 and 15.49 at 15, 500 fF and
1.10 nH) and at ff_cold 3 (17.85 dB, falling to 16.91 at 15), against the range 3 to 12 that
``trim_centre`` asks. Cause: the slow drivers at ss_cold favour a wider inner pair and the fast
ones at ff_cold a narrower one, so the two optima lie about 23 and 11 units of inner width
apart, 2.1 times, where codes 3 to 12 span 11 to 20 units, 1.8 times. Three attempts, trim
bench at ss_cold and ff_cold (development runs, every block extracted, not kept):

- The 500 fF couplings with the 1.10 nH coil: best codes 15 and 3.
- The 1.05 nH coil: best codes 15 and 3.
- A base of 4 units with bits of 2, 4, 8 and 16 units (the drawn core's own cells, twice as
  many fingers a bit), which spans 10 to 28 units over codes 3 to 12: best codes 7 and 3,
  and the trim now moves the suppression by 5.4 dB at ss_cold and 2.0 dB at ff_cold. Not
  kept: the drivers' gates on V1 grow from 23 to 34 units whatever the code, so the return
  loss at the picked code fell to 9.97 dB (sf_hot, driven) and 10.05 dB (ff_cold, small signal), under the
  specification's 10 dB, and the fundamental to 12.37 dB at sf_hot.

``trim_centre`` stays on the pending list with best code 15 at ss_cold. The binding row on
the trim, ``trim_loss``, holds at every corner.

Run time
--------

**The whole run over its 25-minute aim.** With every block drawn, the clean-clone run took
26 min 7 s with the eight configurations started together (1a4e0fe), and 26 min 55 s with
the blocks' configurations one after another beside the tripler's (d868384). Cause: the
tripler's own configuration is the critical path, 25 min 49 s and 26 min 33 s, its CPU time
grown from about 103 to 143 and 150 CPU-minutes with every block extracted and with the
machine's spread; its slow-hot main run and its model fault end it on few cores. Fix: the
trim bench settles each code 10 ns instead of 25 ns, which the trim held over temperature had
shown to agree within 0.032 dB; the sideband bench keeps the procedure. The clean-clone run
at e52021d took 17 min 15 s and 95.8 CPU-minutes, trim_loss reading 0.018 dB at worst
against 0.019.

**The whole run at 46 minutes and 290 CPU-minutes.** With the devices' whole capacitance and
at most eight simulations at once, ``make signoff`` took 46 min 14 s and 290.4 CPU-minutes on
this machine, against 24 minutes and 150. Cause: this machine runs the same decks about 1.6
times slower than the one of the earlier records, every capture stepped 2 ps, the procedure
ran three times a corner and once a mismatch sample at 25 ns of lead and 5 ns a code, and
the model's driver fit spent 60 to 114 s of Python a corner in a sample-by-sample loop, twice
a corner with its planted fault. Attempts, each a whole run:

- The captures at 3 ps and the procedure at 4 ps, 15 ns of lead and a 3 ns hold in the
  single-ended top, main's captures 8 periods after 15 ns: 31 min 10 s and 181.2 CPU-minutes.
  At 15 ns of lead and 8 periods the differential top's imbalance bench refused a capture at
  sf_hot (H1 moved 0.209 dB between its halves), so that top keeps 25 ns and 16 periods.
- The fit's lag as one filter pass (83 s to 3 s a corner, the same cards), 2 periods a code
  in the procedure, a 5 ns dwell for the trim bench's reference, 10 ns before main's
  single-ended captures, 100 ns of start-up and 20 periods of lead in the function deck:
  25 min 15 s and 159.3 CPU-minutes, the tripler's configuration 20 min 15 s and 74.5, the
  differential mode's 25 min 14 s and 74.6 on three cores.
- The trim bench's reference at 4 periods and 4 ps as the procedure's, the sideband and
  start-up benches at 4 ps, the differential top's procedure at 2 periods and its captures at
  8 periods: the clean-clone run in the note Run time.

Model
-----

Figures in this section come from development runs of the model bench (``model``) on the
working tree while the model was written, at tt with the core extracted unless an entry
names another corner; those runs are not kept. The open-loop errors are of the core's 3f
current into the filter, the fit against the transistors over the characterisation run's
windows; the others compare the model with the whole tripler.

**Driver as a tanh and one lag.** V2 of the base driver crosses VDD/2 74 ps after V1 at tt,
+3 dBm, and at -5 dBm it swings only 0.8 V. A tanh of V1 through one lag left 0.30 of V2's
half range rms. Cause: the gate delay and the output pole are two things; one lag after the
tanh made the edges slow to buy the delay. Fix: a lag of V1 before the tanh (the gate delay,
about 50 ps) and one after it (the output pole, about 20 ps): 0.19 rms over every condition,
0.08 at the nominal one once weighted like the combiner.

**A charge alone for the combiner's dynamics.** I(V1, V2, V_IOUT) + ddt(Q(V1, V2)) left 15 to
16% of the current rms and up to 1.0 dB of 3f current at code 0 (+3 dBm), and 1.2 dB at +0
dBm. Cause: the stacks' inner nodes hold a charge that depends on the way V2 last moved, and
each trim bit's gates switch a few ps from the base's, so the current carried by V2's and
V1's slopes is not the derivative of one charge. Fix: the two slopes carry their own
polynomials (P and Q in the model); a charge is the case where they derive from one. 8 to 10%
rms, and 0.15 dB or less of 3f current at +3 dBm.

**Slopes across the windows' joins.** The first fit of the core's load on V1 left 77% of its
current rms. Cause: the slopes were taken after the windows were cut out and joined, so
each join carried a false step. Fix: slopes over the whole uniform grid, then the windows;
10 to 12% rms.

**A linear buffer.** With gm, output R-C and C4 fitted to the buffer's small-signal gain the
model gave 0.04, 0.43 and 0.78 dB more third harmonic than the transistors at codes 0, 8 and
15. Cause: the buffer's large-signal gain at 3f falls from 8.1 to 7.3 dB as the code raises
BIN's swing (the fundamental at BIN takes part), where the small-signal gain is 8.5 dB.
Fix: the transconductance limits, i_max * tanh(gm * v / i_max), fitted in the time domain
from BIN and RFOUT in the characterisation run: -0.36, -0.37 and -0.29 dB.

**IOUT's conductance changing with V2.** A conductance g_out + g_out_s * s went negative at
ss_cold (0.37 mS less 0.5 mS), which the fit refuses. Cause: IOUT's voltage follows the
core's own current through the filter, so a term in s * vo trades against the static surface.
Fix: one conductance and one capacitance at IOUT, which the injected test tones pin down.

**Model over its grid: off the transistors at 0 dBm.** Fitted from 7 LO
conditions (-5 to +10 dBm at 2.2 GHz, +3 dBm at 1.8 and 2.5 GHz), the model sweeps of
that fit (a development run, not kept) held the model within 1 dB of the whole tripler at 0 to +6 dBm in the band at tt
and fs_hot only: -1.62 dB at sf_hot (1.9 GHz, 0 dBm), -1.58 and -1.53 dB at ss_cold (2.4 and
1.9 GHz, 0 dBm), -1.17 dB at ff_cold (1.9 GHz, +6 dBm). Three attempts, each refitted from
the corner's own characterisation at its picked code and run on the model against that
run's transistor points (development runs, not kept):

1. Weights. The nominal condition weighted 1 or 2 in place of 4: ff_cold stayed at -1.07 and
   -1.11 dB. The 0 dBm condition weighted 4 as well: ss_cold -1.58, sf_hot -1.37 dB.
2. Conditions. 0 and +6 dBm at 1.9 and 2.4 GHz added to the characterisation: ss_cold 2.07
   to 1.79 dB, sf_hot 1.61 to 1.30, ff_cold 1.26 to 0.96, tt 0.69 to 0.75 (one code
   characterised in each, so the figures differ a little from the sweeps'). With those
   conditions and the three 0 dBm conditions weighted 3: 1.55, 0.98, 0.94 and 0.67 dB.
3. The drivers' shape. Against the drivers' own V2, an inverting tanh with different widths
   either side of its trip point, a tanh of a cubic, and an all-pass in place of the gate's
   lag each left 0.25 to 0.26 of V2's half range rms at ss_cold, as the lagged tanh does;
   none was carried into the model.

Cause: at ss_cold the drivers' V2 departs from a lagged tanh (0.13 of its half range rms at
the nominal condition, against 0.06 at tt), and at 0 dBm the third harmonic climbs 1.4 to
1.7 dB a dB of drive, so the drivers' error reaches H3 at full size there. Kept: the
conditions and weights of attempt 2, in the model bench and the sweeps alike. In the sweeps
at commit e52021d the model holds within 1 dB in the band from 0 to +6 dBm at tt, ff_cold,
sf_hot and fs_hot (0.58 to 0.95 dB); at ss_cold it reads 1.47, 1.35 and 1.34 dB low at 0 dBm
(``model_grid`` on the pending list). The datasheet states each curve's worst beside it.

Benches
-------

**Phase modulation read as 48 dBc sidebands.** ngspice orders SFFM as offset, amplitude,
modulating tone, index, carrier, so the first ``pm`` run modulated a 20 MHz carrier. Fix:
the source line follows that order.

**.noise with a save list.** ``pm``'s noise deck saved only v(RFOUT), and ngspice then saved
nothing for the noise analysis. Fix: no save list in that deck.

Differential combiner
---------------------

Development runs of the differential mode (``tripler_diff``), every block from its schematic,
2.2 GHz, +3 dBm a pin, fundamental suppression and H3 at RFOUT and the combiner's own cut
from its current into the filter; not kept. The note Differential combiner reasons from them.

**Width bits with switches at their sources.** The first trim put each bit's inner fingers
on the shared coupled gate and a series switch between their sources and nd (pd): code 8 gave
-3.3 dB of cut and 15.5 dB of suppression at tt, against +3.9 and 21.1 dB for a fixed 90 um
inner pair, and H3 fell to -11.8 dBm (tt) and -14.2 dBm (ss_cold). Cause: a cleared bit's
fingers still take the gate's swing, charge their floating sources through the channel every
period, and load IOUT with their drains. Fix: a cleared bit's gates held at the rail (the
transmission-gate cell below).

**The outer pair as the trim.** The outer pair's fingers switched at their sources (rail
side) left the cut flat over the codes (-4.9 to -3.9 dB at tt); switched at their drains, the
switches' resistance slowed nd and the cut fell to -11.4 dB at code 15. Held off at their
gates through transmission gates, the outer width moved the cut strongly, from +4.4 to -7.3
dB at tt, but every corner's optimum lay at or below code 0, with H3 at -12.0 dBm at tt there.
Fix: the trim stays on the inner pair, as the specification describes.

**Bias trim with fast feeds (Feeds).** The inner replicas' width set by the code (a bias
step of about 12 mV a code) settles within the 5 ns hold only through feeds of 1 ns or less:
500 and 300 ohm into the inner couplings. With them the code moved the cut by 0.2 dB (-1.1 to
-0.9 dB at tt), where the same gate biases through 5 kohm feeds gave +8.5 to +1.0 dB. With
ideal bias sources behind the fast feeds the cut was still -1.5 dB against +8.5 dB. Cause:
the feeds load V1N with about 190 ohm and lead the inner gates' phase by 5 to 6 degrees
against the outer gates', and the deep cut is a null of the fundamental that a few degrees
of skew fill. Matching the outer feeds' time constant (1 kohm and 480 ohm) brought the cut
back to +1.8 dB at code 0 but cost 1.5 to 3 dB of H3. Fix: the width trim, with feeds no
faster than a code's settling needs (below).

Third harmonic at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the width trim, H3 sits at -13.0 to -13.8 dBm at ss_cold and sf_hot at every code,
against -12 dBm (``h3_out``, specification limit). Three attempts, each scanned over the codes
at tt and ss_cold:

1. Both pairs wider (outer 80 um, inner 80 to 155 um): H3 unchanged at ss_cold (-14.2 dBm)
   and the cut lower (-3.2 dB at tt, best code). Cause: IOUT's drains grow with the inner
   pair and shunt the third harmonic as fast as the current grows.
2. The inner pair narrower, 45 to 90 um, its PMOS 1.5 or 2 times the NMOS: H3 -13.3 to -13.6
   dBm at ss_cold, 0.6 dB better; the suppression's optimum moved to codes 11 to 15.
3. The outer pair wider against a narrow inner pair (outer 90 um, inner 45 to 90 um), and the
   inner replicas 20% stronger: H3 -11.2 to -11.6 dBm at ss_cold, met, but the suppression
   at tt fell to 12.6 to 15.8 dB with its best at code 15, and the cut to -2.7 dB.

Kept: the outer pair at 75 um and the inner pair from 55 to 115 um, the balance that puts the
best code inside 3 to 12 at tt, ss_cold and sf_hot with the fundamental 10 dB or more below
H3 everywhere; H3 at ss_cold and sf_hot stays about 1 dB short.

A code's settling within the hold (H7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the width trim's bits joining through transmission gates, a bit that joins brings its
gates' charge from the rail to the coupled node; at the step 7 to 8 (bit 3 joins, bits 0 to 2
leave) the inner NMOS gate fell 36 mV and the PMOS gate rose 25 mV (``code_step``, tt). With
5 kohm feeds the procedure refused code 8's capture at tt, H1 moving 0.27 dB between its
halves. Attempts, each with ``code_step`` and the trim bench:

1. Feeds of 2 kohm and 1 kohm (the outer feeds at the same time constants, 4.2 and 2.6
   kohm): 12.8 mV left 5 ns after the step at tt; the procedure still refused code 8 at
   sf_hot (0.29 dB) and with the pins -10 degrees and -1 dB apart at tt (0.30 dB), and the
   suppression at tt fell from 16.3 to 15.1 dB.
2. A capacitor from each bit's own inverter to the node, 0.7 fF per um of the bit's fingers,
   to put the charge back: 16.6 mV at 7 to 8 and 26.4 mV at 15 to 0. Cause: the capacitor
   steps both ways, while a bit that leaves takes its charge with it and moves the node by
   nothing.
3. The replicas at 0.4 to 0.6 mA with 2 pF each, and feeds of 1.5 kohm and 780 ohm: 6.9 to
   8.3 mV; then the cleared bits' gates held at a quarter of VDD from either rail in place of
   the rails (NOFF, POFF), 0.45 V from the nodes' bias rather than 0.78 V: 2.9 to 4.7 mV at
   every corner, within the 5 mV row.

Kept: attempt 3, at 15.0 dB of suppression at tt (code 7) against 16.3 dB with 5 kohm feeds.
Left: with the pins -10 degrees and -1 dB apart at ss_cold the procedure still refuses code
8, H1 moving 1.7 dB between the halves, and 0.23 dB with 1 kohm and 500 ohm feeds (2.6 mV left
at 5 ns): there the fundamental at RFOUT sits about 21 dB under H3, near the cut's null, so a
residue of a millivolt on the inner gates moves H1 by a fifth of a dB. The centre tap's
divider at 750 ohm a side (4 ns to settle at power-up against 16 ns) left it refused at
ss_cold (0.86 dB, code 6) and at sf_hot (0.21 dB, code 4) with that LO; not kept.

The fundamental 20 dB below H3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the kept sizes the best code gives 16.3 dB at tt, 15.2 dB at ff_cold and 11.8 dB at
fs_hot, against 24.1 and 21.0 dB at ss_cold and sf_hot. Three attempts:

1. The outer pair's bias weaker (its gates 0.05 to 0.2 V under VBN, development runs with
   a fixed inner pair): at ff_cold, 0.15 V weaker with the inner gates 0.08 V weaker gave
   28.1 dB and +8.9 dB of cut, but H3 fell to -12.5 dBm there and below -14 dBm at the slow
   corners, which need the outer current. Cause: the VBN replica gives 16 to 34 uA/um over the
   corners, 0.17 to 0.29 V of overdrive, while the cut wants about 0.15 V everywhere.
2. A threshold-referred inner bias (a diode at 2 uA/um on a VDD-proportional step): VBIN - Vt
   spanned 0.30 to 0.44 V over the corners, against 0.28 to 0.47 V for the plain replica;
   no better.
3. The termination halves at 60 ohm, for 10% more swing at every gate: 18.0 dB at tt (code
   7) with the kept sizes, 20.4 dB with the outer pair at 60 um, 27.1 dB at ss_cold (code
   11), H3 unchanged; but each pin then sees 60 ohm against the input block's 50 ohm to AC
   ground. Kept at 50 ohm.

The row stays unmet at tt, ff_cold and fs_hot; a bias that holds the inner and outer gates'
overdrive against threshold (a constant-overdrive replica) is the next step.

IOUT's DC level under drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The outer currents are one current at rest (H8), but under drive the cut is not the same on
the two sides, and IOUT sits 0.085 VDD (tt, ss_cold) and 0.130 VDD (sf_hot) over VDD/2 in
the whole run at a9c9db9, against 0.05 VDD (``iout_dc``). Three attempts, each run with
``main`` at tt, ss_cold and sf_hot with the mismatch samples left out (``signoff sim
signoff/tripler_diff.toml main --samples 0``, development runs, not kept):

1. The outer PMOS narrower, 135 um against 150: 0.044, 0.070 and 0.110 VDD; H3 and the
   suppression within 0.5 dB of the kept design.
2. The outer PMOS at 120 um: 0.024, 0.055 and 0.088 VDD, but H2 fell to 13.8 dB at tt and
   13.0 dB at ss_cold (18.1 and 15.9 dB kept).
3. IOUT's divider at 1 kohm a side (500 ohm to VDD/2) against 2 kohm: 0.050, 0.057 and
   0.077 VDD, with 0.3 to 0.7 dB less H3 and 0.7 to 2.6 dB less suppression.

Cause: the shift follows the corner's P/N skew, largest at sf_hot (NMOS slow, PMOS fast) and
least at fs_hot (0.007 VDD), so no single width or divider value removes it at every corner
at once. A loop that holds IOUT's DC level (sensing it through a
low-pass and trimming the outer PMOS's replica) is the next step; none kept.

An unbalanced LO at the fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pins +10 degrees and +1 dB apart the fundamental stays only 6.4 dB (fs_hot) and 8.5
dB (ff_cold) under H3, against 10 dB (``fund_sup_imbalance_plus``): at those corners the
combiner's own cut is shallow (-6.5 and -5.5 dB balanced), and the common mode's fundamental
adds to what it leaves. Three attempts, each run with ``imbalance_plus`` at fs_hot and ff_cold
(development runs, not kept): the outer PMOS at 135 um, 6.5 and 8.7 dB; IOUT's divider at 1
kohm a side, 6.1 and 8.2 dB; both outer gates' bias a tenth weaker (a 45 kohm leg from each
outer gate to its rail against the 5 kohm feed, the pair nearer class B), 6.0 and 8.2 dB.
Cause: the common mode is not what fails here; the balanced cut at the fast corners is, and
its attempts stand above (The fundamental 20 dB below H3).
