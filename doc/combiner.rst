Combiner cut
============

The combiner's own cut is the third harmonic of its current into the filter against the
fundamental, at the picked code and 2.2 GHz (``combiner_cut_db`` of ``main``; the trim bench
gives it for each of the 16 codes). It is what the third-harmonic enhanced technique is
meant to raise, before the filter adds its own ratio. This note works out what sets it at
1.2 V from the device tables, and checks the arithmetic against the runs named beside each
figure.

Headroom of the stacked pair
----------------------------

With both outer devices in saturation (about 0.15 V each), the inner pair sees at most
VDD - 0.3 V between pd and nd: 0.78 V at 1.08 V and 1.02 V at 1.32 V. Both inner devices
conduct together only if that exceeds Vtn + |Vtp|, which is 0.81 V at tt and 1.02 V at
ss_cold before body effect (Device tables), and more with their sources lifted off the
rails. At 1.08 V the two inner devices are therefore never on together, and at 1.32 V only
briefly. V2 swings rail to rail, so the inner pair commutates: the P branch carries the
current while V2 is low, the N branch while V2 is high. The technique paper's mode, both
inner devices on around mid-swing at 1.8 V, does not carry over.

What sets the depth and width of the cut
----------------------------------------

During its half period the outer device carries roughly K (Vov - a sin(theta))^2, where a
is the swing at its gate and Vov its overdrive at the replica's bias. It turns off where
a sin(theta) > Vov, a notch of half-width w about each peak of V1 with cos(w) = Vov / a. A
square wave with such a notch has

    H3 / H1 = (1 + sin 3w) / (3 (1 - sin w))

which is -9.5 dB at w = 0, 0 dB at 22 degrees, +2.5 dB at 30 and +3 dB at 32. At tt the
outer NMOS gate swings 0.29 V (``core_current`` and ``main``, 2.2 GHz) against about 0.23 V
of overdrive at the replica's 24.6 uA/um, so w is near 38 degrees: deep enough on that
count alone.

The notch must also sit in the middle of the window that V2 opens, and it does not. V2 is
one driver delay late: 56 to 64 ps at ff_cold and 99 to 114 ps at ss_cold from V1 to the
gates (``bit_delay``, core extracted, before the base was rebuilt as a bit cell), 44 to 80
degrees at 2.2 GHz. With the window moved by phi the notched square loses its cut fast
(w = 30 degrees: +2.5, +1.9, +0.3, -2.4 and -9.2 dB at phi = 0, 10, 20, 30 and 45 degrees).
At the measured skew the first lobe of each half never forms, because the outer gate is
already near its cut-off when the inner pair turns on and the drain node pd (or nd) must
first fall from the rail. What is left is one pulse of current at the end of each window,
where V1 has crossed mid-rail and the outer gate has swung back past its bias. With the
inner pair widened so that it does not clip (a development run at tt), that pulse peaks at
about 3 mA of P current, the outer pair's quiescent current, and is about 63 degrees wide.
Alternating pulses of width d give

    H3 / H1 = sin(3d/2) / (3 sin(d/2))

which never exceeds 0 dB and is -3.9 dB at 63 degrees, against -3.7 dB in that run. The
skew, not the overdrive or the inner width, holds the cut below 0 dB.

What the inner pair's width moves
---------------------------------

The inner pair (4 to 19 units, 8 to 38 um of PMOS, in the core before this work; 8 to 23
units now) is narrower than the outer pair (150 um of PMOS) and runs in triode, so it clips
the pulse. The code therefore scales the pulse's
height and, a little, its width. At tt on the schematic core, codes 0, 8 and 15 give H1 of
0.54, 0.91 and 1.19 mA and H3 of 0.35, 0.67 and 0.79 mA, a cut of -3.8, -2.7 and -3.5 dB
(the probed core current; design review G1). With that core extracted the trim bench gave
-6.0 dB at code 0, rising to -4.1 dB at code 8 and flat to code 15. With the base now 8
units wide and built from the bits' cell, the clipping is lighter and the trim moves the
cut less: -2.2 to -1.7 dB over the 16 codes at tt and -3.9 to -2.0 dB at ss_cold, and at
the picked code -1.5 dB (sf_hot) to -3.3 dB (fs_hot), from ``trim`` and ``main`` in the
clean-clone run at commit 43ab482, core extracted.

Why the cut is not raised here
------------------------------

Lining the outer gates up with V2 moves the gate's swing away from the window's end, so the
late pulse shrinks before a first lobe forms. With the outer gates' drive delayed by 30 ps
(an ideal delay, in the same development run) the peak P current fell from 3.1 to 2.3 mA
and the third harmonic of the combiner's current from 0.76 to 0.49 mA, while the cut rose
from -3.7 to -0.4 dB.

The failure notes (Combiner cut and trim) give the three attempts: a lower outer overdrive,
the outer gates lagged behind V2, and a trim of V2's delay. The first two gained cut only
by giving up about 3.3 dB of third harmonic. At sf_hot, 1.9 GHz, code 8 on the schematic,
the lower overdrive took the output from -10.2 to -13.5 dBm, below the -12 dBm of
``h3_out``. The third lowered the cut over its whole range. Keeping the third harmonic at a
deeper cut would take a wider outer pair, in proportion to the third harmonic lost. Its
couplings load V1 in proportion too, and V1's budget is about 0.6 pF for 12 dB of return
loss at the termination's 49.8 to 60.5 ohm, against 0.32 to 0.39 pF over the codes for the
core before its base grew to 8 units. The design keeps the narrow inner pair and its trim,
and ``combiner_cut`` stays open.
