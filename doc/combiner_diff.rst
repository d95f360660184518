Differential combiner
=====================

In the differential-input mode (``tripler_diff``) the combiner's inner pair takes V1N, the
LO's other phase, in place of a gate's output: the paper's mode (You Zheng and Carlos E.
Saavedra, "A Broadband CMOS Frequency Tripler Using a Third-Harmonic Enhanced Technique",
IEEE Journal of Solid-State Circuits, 2007, sections II and III). This note works out from
the device tables (note Device tables) what each branch's headroom is at 1.08 and 1.32 V,
what sets the cut and where its optimum lies at each corner, what an unbalanced LO adds, and
which knob the 4-bit trim moves; the sizes of tripler_core_diff follow from it. Each figure
names the run that made it; all are from the schematic.

Headroom
--------

Each branch of the stack (outer P, inner P, IOUT, inner N, outer N) has VDD/2 between its
rail and IOUT, 0.54 V at ss_cold (1.08 V) and 0.66 V at ff_cold (1.32 V). At rest:

* The outer NMOS sits on the shared VBN replica: 16.3 uA/um at ss_cold, Vgs 0.667 V against
  Vt 0.501 V, 0.17 V of overdrive; 33.5 uA/um at ff_cold, 0.25 V.
* The inner NMOS gate sits on its replica at 0.78 V (75 uA/um at tt), and carries the outer
  current, 1.2 mA at ss_cold in 87 um at code 8, 14 uA/um: Vgs about 0.66 V (sizing
  table, gm/ID 12 at ss_cold). So nd = 0.78 - 0.66 = 0.12 V, and the inner device keeps
  0.54 - 0.12 = 0.42 V. At ff_cold, 29 uA/um and Vgs about 0.60 V leave nd at 0.19 V.
* The PMOS side mirrors it: pd about 0.92 V at ss_cold, 0.16 V across the outer PMOS against
  its 0.12 V of overdrive, 0.38 V across the inner one.

So at 1.08 V the inner devices, biased as switches, take most of each half and leave the
outer NMOS 0.12 V, just inside triode at rest by 0.05 V; the outer pair is a transconductor
over most of the swing, where V1 lifts its gate, and nd falls to the rail at V1's peak, where
the cut is. The supply is not what stops the mode: the stack works at 1.08 V.
``signoff sim signoff/tripler_diff.toml core_diff_nodes --corner tt,ss_cold,ff_cold``
(code 8, 2.2 GHz, +3 dBm a pin, schematic, the design as committed) gives nd from 0.00 to
0.60 V and pd from 0.59 to 1.08 V at ss_cold, nd from 0.00 to 0.67 V and pd from 0.72 to 1.31 V
at ff_cold.

The cut and its width
---------------------

The inner NMOS limits the outer current once its own drive falls below what the outer device
asks, and turns off where V1N's swing takes its gate below threshold; at V1's peak the outer
NMOS is in deep triode, so nd is near 0 V and the inner device's threshold is referred to
VSS. With the gate at VBIN - a cos(theta), a the swing at the gate, the cut is centred on
V1's peak with a half-width w of at least

    cos(w) = (VBIN - Vt) / a

and wider by the part of the swing over which the inner device's current, falling, meets
the outer device's, rising. The same holds for the PMOS pair at V1's trough. The cut's width
therefore follows the inner gates' bias above threshold against V1N's swing, and its depth
the inner pair's strength against the outer's.

From the replicas and the swing at the gate (the same ``core_diff_nodes`` run: the inner NMOS
gate at 0.770, 0.779 and 0.779 V with 0.41, 0.43 and 0.38 V of swing at tt, ss_cold and
ff_cold):

=========  ============  ======  ================  =================
corner     VBIN - Vt     a       (VBIN - Vt) / a   w at turn-off
=========  ============  ======  ================  =================
tt         0.371 V       0.41 V  0.91              24 degrees
ss_cold    0.278 V       0.43 V  0.64              50 degrees
ff_cold    0.407 V       0.38 V  1.06              none
=========  ============  ======  ================  =================

Vt from the Device tables at Vds = VDD/2. The replica holds a fixed density above threshold,
which leaves VBIN - Vt from 0.28 V (ss_cold) to 0.46 V (fs_hot): at the fast corners the
inner gate never reaches its threshold and the cut rests on the softer meeting of the two
currents alone.

Where the optimum lies
----------------------

A notched square wave gains third harmonic as the notch widens (H3/H1 of 0 dB at 22
degrees, +3 dB at 32; note Combiner cut), but the current's own amplitude falls with it, and
the fundamental nulls only where the notch and the two humps either side balance. The
optimum is found on the circuit: development runs of the whole mode with 5 kohm feeds
(schematic, 2.2 GHz, +3 dBm a pin, the inner pair scanned from 55 to 115 um; not kept) put it
at codes 7 (tt, 16.3 dB of fundamental suppression at RFOUT), 11 (ss_cold, 24.1 dB), 7
(sf_hot, 21.0 dB), and below the range's strongest end at ff_cold and fs_hot, where the
suppression peaks at 15.2 and 11.8 dB without the combiner's own cut reaching 0 dB. The trim
bench of the whole run gives each corner's figures over the 16 codes with the feeds kept
(below); the README gives each corner's picked and best code: 11, 11, 11, 7 and 7 at tt,
ss_cold, ff_cold, sf_hot and fs_hot (clean-clone run at a9c9db9), inside 3 to 12.

The trim: width or bias
-----------------------

The specification makes the inner pair's width ratio the trim. Near the cut the inner
device's current goes as W (VG - Vt)^2, so the code moves the point where it meets the outer
current by (VG - Vt) (1 - sqrt(W1/W2)): at about 0.2 V of drive and a range of 55 to 115 um
(a ratio of 2.1), about 60 mV of equivalent gate bias. Against the replicas' 0.28 to 0.46 V
of VBIN - Vt over the corners, that straddles the optimum where the replica lands within
about 30 mV of it (tt, ss_cold, sf_hot) and not at ff_cold and fs_hot, which need the inner
gates about 0.1 V weaker.

The inner gates' bias would reach any range, but a bias step must settle within the
procedure's 5 ns hold (H7), which needs feeds of 1 ns or less: 500 and 300 ohm into the
couplings. Such feeds load V1N with about 190 ohm and lead the inner gates' phase by 5 to 6
degrees against the outer gates', and with them the combiner's cut fell from +8.5 to -1.5 dB
at the same gate biases set by ideal sources (development runs, tt, code 0; Feeds in the
failure notes). The trim therefore keeps the specification's knob, the inner pair's width,
and the fast corners' optimum stays outside its reach; their rows stand on the pending list
with the attempts of the failure notes (Differential combiner).

Each bit's fingers take the coupled inner gate through a transmission gate, and a cleared
bit's gates wait at an off level, a quarter of VDD from the rail (NOFF, POFF: 0.27 to 0.33 V
against Vt 0.32 to 0.50 V; at fs_hot, 0.33 V against 0.32 V, a cleared bit 3 passes about the
25 uA that defines its threshold, against the pair's milliamperes), so no gate in V2's path adds a
delay and no bias line moves on a code step (H7). A bit that joins still brings its gates'
charge to the coupled node: from the rails it was 36 mV on the inner NMOS gate at the step 7
to 8, where bit 3 joins (``code_step``, tt, development runs), and the 5 kohm feed left 21 mV after the 5 ns
hold, enough for the procedure's settle check to refuse the capture. From the off levels the
charge is 40% less, and feeds of 1.5 kohm and 780 ohm return the nodes in 2.4 and 3.1 ns;
``code_step`` prints what is left 5 ns after the steps 7 to 8 and 15 to 0 (the row
``bias_step``). The failure notes (A code's settling within the hold) give the attempts.

Every inner drain sits on IOUT whatever the code, and IOUT's capacitance shunts the third
harmonic before the filter: at 6.6 GHz 0.45 pF is about 54 ohm. A development scan (tt, a
single inner device, no trim) gave H3 -8.2 dBm with 90 um and -9.9 dBm with 150 um; with the
trim's 115 um of drains and the transmission gates, H3 at ss_cold stays near -13.5 dBm at
every code, against -11.8 dBm for a fixed 90 um pair. The third harmonic at the slow corners
is the price of the width trim (``h3_out`` on the pending list).

Feeds
-----

The couplings are about nine times their gates' capacitance (0.65 and 1.4 pF to the outer
NMOS and PMOS, 1.4 and 3.6 pF to the inner ones), so 0.9 of each pin's swing reaches the
gates. A feed R leads its gate's phase by atan(1/(w R C)) and loads its pin with R through the
coupling. The outer feeds are 5 kohm (1.1 and 0.5 degrees at 2.2 GHz); the inner feeds are as
low as the hold needs, 1.5 kohm and 780 ohm (1.7 and 1.3 degrees), and load V1N with 3.9 mS
against V1's 0.9 mS (.ac at the operating point, tt, code 8), which the V1N termination half,
59 ohm against V1's 50, allows for so that each pin sees 48 ohm. Lower feeds cost the cut:
with 500 and 300 ohm the cut fell to -1.5 dB where 5 kohm gave +8.5 dB at the same biases
(development runs, tt, code 0), and the kept feeds cost about 1.2 dB of suppression at tt
against 5 kohm (16.3 to 15.0 dB at code 7).

An unbalanced LO (H6)
---------------------

With V1 = A sin(t) and V1N = -A' sin(t + delta), the pins share a common mode of A
sin(delta/2), 38 mV at 10 degrees and A = 0.44 V, in quadrature with the differential drive,
and a 1 dB amplitude error adds (A' - A)/2, 27 mV. The common mode moves all four gates
together, as a plain inverter's input, so the N branch gains what the P branch loses. At rest
each outer device has gm = 2 ID / Vov, 16 mS at tt (1.8 mA at 0.23 V), and the inner pair
halves that over the part of the period where it limits, so the common mode could carry
about 0.6 mA of fundamental into IOUT against the combiner's 0.4 mA of third harmonic. The
outer pair nearer class B, and equal loads on the two pins, keep it down; the pins here carry
0.41 and 0.43 pF (a 0.1 pF pad on V1) and see 48 ohm each. The imbalance benches (``imbalance_plus``,
``imbalance_minus``) give the fundamental and H2 with +10 degrees and +1 dB, and -10 degrees
and -1 dB, between the pins at every corner, after the procedure picks its code with that
LO; the README gives the LO balance that the 20 dB target needs.

IOUT's DC level (H8)
--------------------

The outer PMOS mirrors a PMOS replica whose current is a copy of the VBN replica's (4 um at
VBN into 8 um of PMOS, 12 uA/um, where the PMOS has the NMOS's gm/ID), and the outer PMOS is
twice the NMOS, so at rest both outer devices carry one current. IOUT's divider (1 kohm to
VDD/2) takes only the difference of the two branches' averages under drive, which the cut's
asymmetry between the P and N sides sets; ``main`` prints IOUT's DC fraction at every
corner and sample (``iout_dc`` row).
