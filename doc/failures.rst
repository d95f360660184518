Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
the schematic. The combiner figures come from exploration runs of earlier core sizes, with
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

**Pre-driver chain, V2 half a period late.** To unload V1 we fed the trim drivers from two
inverters. The three stages took about 300 ps with a 0.45 V sine input, so V2 came nearly in
phase with V1 and H3-H1 fell to -13.5 dB. Cause: a sine edge at 2.2 GHz makes each stage
slow, and the polarity needs an odd count. Fix: the drivers take V1 directly, one gate delay.

**Driver load on V1.** Direct drivers at fanout 1.5 into 2 um (n) and 4 um (p) inner units
loaded V1 with 0.66 pF, far over the return-loss budget. Cause: every trim bit's NAND and NOR
input hangs on V1 whatever the code, and the inverters sit at their trip point, where the
Miller gain is largest. Fix: 1 um and 2 um units, a base of 4 units, fanout 2. V1's load is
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

**Trimmed suppression under the stretch row.** The stretch row asks 14 dB after trim at tt;
the last whole run gives 13.8 dB, at code 8, the best of the 16 codes. No design attempt has
been aimed at it yet; it gates nothing.

Benches
-------

**Phase modulation read as 48 dBc sidebands.** ngspice orders SFFM as offset, amplitude,
modulating tone, index, carrier, so the first ``pm`` run modulated a 20 MHz carrier. Fix:
the source line follows that order.

**.noise with a save list.** ``pm``'s noise deck saved only v(RFOUT), and ngspice then saved
nothing for the noise analysis. Fix: no save list in that deck.
