sg13_lv device tables
=====================

Every transistor of the tripler is sized from one table of the kit's sg13_lv devices,
measured by the testbench ``device_tables`` at each locked corner. The testbench sweeps Vgs
of an NMOS and a PMOS with W = 10 um in ten 1 um fingers, at L = 0.13 um and L = 0.26 um,
with Vds held at VDD/2 of the corner and the source on the bulk. All figures below are from
the schematic (the kit's PSP models, no extraction).

* Vt is taken by the constant-current method, at ID = 100 nA x W/L.
* gm is dID/dVgs of the DC sweep (2 mV steps), and current density is ID/W.
* Cgg is read from one AC point at 100 MHz with every node but the gate held, so it contains
  overlap and fringe capacitance. fT = gm/(2 pi Cgg) is therefore the extrinsic figure that a
  gate driven from a real node sees.
* The PMOS figures use Vsg and Vsd, so every number is positive.

Threshold and overdrive at VDD/2
--------------------------------

A gate biased at VDD/2, as a self-biased inverter would bias it, has the overdrive below.

=========  ====  =======  ========  =======  =======  ========  =======
corner     VDD   NMOS Vt  NMOS Vov  NMOS     PMOS Vt  PMOS Vov  PMOS
           (V)   (V)      (V)       gm/ID    (V)      (V)       gm/ID
=========  ====  =======  ========  =======  =======  ========  =======
tt         1.20  0.399    0.201     10.4     0.406    0.194     9.2
ss_cold    1.08  0.501    0.039     21.8     0.519    0.021     22.7
ff_cold    1.32  0.372    0.288     7.9      0.370    0.290     6.8
sf_hot     1.08  0.389    0.151     12.0     0.321    0.219     8.5
fs_hot     1.32  0.318    0.342     6.7      0.392    0.268     7.1
=========  ====  =======  ========  =======  =======  ========  =======

L = 0.13 um, Vds = VDD/2, testbench ``device_tables`` at each corner, schematic.

At ss_cold both devices sit in weak inversion at VDD/2 (gm/ID near 22 /V, about 2 uA/um for
the NMOS and 1.3 uA/um for the PMOS), with 39 mV and 21 mV of overdrive. The NMOS has exactly
0.15 V at sf_hot and no margin.

Decision: split gate bias stays. The rule of the design review (R3) keeps it unless both
devices show at least 0.15 V of overdrive at VDD/2 at ss_cold, and neither does (the
testbench prints the lesser of the two as overdrive_half_least). The outer
pair of the combiner and the buffer's PMOS take their gate bias from the replica bias block,
AC-coupled from their signals.

Sizing table, L = 0.13 um
-------------------------

==========  ========  ==========  ============  ==========  ==========  ============  ==========
gm/ID (/V)  corner    NMOS Vgs    NMOS ID/W     NMOS fT     PMOS Vsg    PMOS ID/W     PMOS fT
                      (V)         (uA/um)       (GHz)       (V)         (uA/um)       (GHz)
==========  ========  ==========  ============  ==========  ==========  ============  ==========
6           tt        0.778       75.6          52.8        0.731       33.7          25.7
6           ss_cold   0.860       77.7          53.9        0.829       35.4          27.2
9           tt        0.643       28.0          31.2        0.607       13.6          16.1
9           ss_cold   0.738       31.5          34.7        0.714       15.2          18.1
12          tt        0.557       11.4          18.1        0.536       6.5           10.7
12          ss_cold   0.662       14.4          22.2        0.649       7.8           12.6
15          tt        0.500       5.3           11.2        0.487       3.4           7.2
15          ss_cold   0.611       7.2           14.5        0.607       4.4           9.3
==========  ========  ==========  ============  ==========  ==========  ============  ==========

Testbench ``device_tables`` at tt and ss_cold, schematic. The current density at a given gm/ID moves by less than 15% between tt and ss_cold, while Vgs
moves by about 0.1 V. Devices are therefore sized by current density, and their gates are
biased from replicas that carry the same density rather than from a fixed voltage.

At gm/ID near 8 to 10 the NMOS carries 28 to 32 uA/um at an fT of 31 to 35 GHz, and the PMOS
carries 13.6 to 15.2 uA/um at 16 to 18 GHz (tt and ss_cold). The PMOS needs about twice the
width of the NMOS for the same gm, and reaches about half its fT.

At 0.15 V of overdrive
----------------------

=========  ==========  =========  =======  ========  ==========  =========  =======  ========
corner     NMOS Vgs    NMOS ID/W  NMOS     NMOS fT   PMOS Vsg    PMOS ID/W  PMOS     PMOS fT
           (V)         (uA/um)    gm/ID    (GHz)     (V)         (uA/um)    gm/ID    (GHz)
=========  ==========  =========  =======  ========  ==========  =========  =======  ========
tt         0.549       10.4       12.3     17.0      0.556       8.2        11.0     12.2
ss_cold    0.651       12.5       12.6     20.4      0.669       9.7        10.9     14.3
ff_cold    0.522       11.6       12.6     18.4      0.520       9.4        11.3     13.9
sf_hot     0.539       9.1        12.1     15.3      0.471       6.8        10.8     10.1
fs_hot     0.468       8.9        12.0     14.8      0.542       7.1        10.8     10.8
=========  ==========  =========  =======  ========  ==========  =========  =======  ========

L = 0.13 um, testbench ``device_tables`` at each corner, schematic. The gate voltage for 0.15 V of overdrive spans 0.47 to 0.65 V (NMOS) and 0.47
to 0.67 V (PMOS) across the corners, at a nearly fixed gm/ID of 12 and 11 /V.

Longer channel
--------------

At L = 0.26 um the constant-current Vt is about 0.1 V lower than at 0.13 um (NMOS 0.285 V,
PMOS 0.383 V at tt), but fT at gm/ID = 9 falls to 12.8 GHz (NMOS) and 4.0 GHz (PMOS) at tt.
The 6.6 GHz signal path therefore stays at L = 0.13 um, and the longer channel is kept for
devices that carry no RF current.
