* tripler_core_diff
.subckt tripler_core_diff V1 V1N IOUT T0 T1 T2 T3 VBN VDD VSS

* The combiner of the technique paper (sections II and III) on an anti-phase LO: V1 on the
* outer pair, V1N on the wider inner pair, every gate AC-coupled and biased from a replica.
* The note Differential combiner works out each size below.

* OUTER PAIR
* The outer NMOS mirrors the shared VBN replica (tripler_bias, 24.6 uA/um at tt), 1.8 mA at
* rest. The outer PMOS mirrors a PMOS replica fed with a copy of the same replica's current, so
* the two outer currents are one current scaled by width and IOUT keeps its DC level (H8).
XMPO pd GPO VDD VDD sg13_lv_pmos w=150u l=0.13u ng=60     ; twice the NMOS, as its replica is twice the copy
XMNO nd GNO VSS VSS sg13_lv_nmos w=75u l=0.13u ng=30      ; 2.5 um fingers; sets the current, so H3 at the slow corners
XMCN VBPO VBN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; copy of the VBN replica's 24.6 uA/um, 98 uA at tt
XMCP VBPO VBPO VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8     ; PMOS replica, 12 uA/um: gm/ID near the NMOS's
XCBO VBPO VDD cap_cmim w=25.8u l=25.8u                    ; 1 pF filter to VDD, as the shared replicas

* INNER PAIR: BASE AND TRIM BITS
* The code sets the inner pair's width, 55 to 115 um (N) and 110 to 230 um (P) in 4 and 8 um
* units, 0.73 to 1.53 times the outer pair: the wider the inner pair, the later in each half period
* it limits the outer current and the narrower the cut, so the width moves the cut through its
* optimum (Differential combiner, Trim). Every inner drain sits on IOUT whatever the code, so
* the range stops at 1.53 times, where IOUT carries about 0.35 pF of drains.
XMNIB IOUT GNI nd VSS sg13_lv_nmos w=55u l=0.13u ng=22    ; base, 2.5 um fingers
XMPIB IOUT GPI pd VDD sg13_lv_pmos w=110u l=0.13u ng=44   ; base, twice the NMOS
* A bit's fingers take the coupled gate through a transmission gate sized so that its
* resistance and the fingers' gate form under 3 ps, and a cleared bit's gates wait at an off
* level (NOFF, POFF). No gate in V2's path switches and the bias lines never move; a bit that
* joins brings its gates' charge to the coupled node, about 20 mV at the step 7 to 8, which
* the feed returns within the procedure's 5 ns hold (H7; bench code_step).
* bit 0, 1 unit
XTP0 TB0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; static inverter for the gates' complements
XTN0 TB0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNI0 IOUT GN0 nd VSS sg13_lv_nmos w=4u l=0.13u ng=1
XGNN0 GNI T0 GN0 VSS sg13_lv_nmos w=2u l=0.13u ng=2   ; transmission gate, half and one finger width
XGNP0 GNI TB0 GN0 VDD sg13_lv_pmos w=4u l=0.13u ng=4
XOFN0 GN0 TB0 NOFF VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; holds a cleared bit's gates at NOFF
XMPI0 IOUT GP0 pd VDD sg13_lv_pmos w=8u l=0.13u ng=3
XGPN0 GPI T0 GP0 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XGPP0 GPI TB0 GP0 VDD sg13_lv_pmos w=8u l=0.13u ng=8
XOFP0 GP0 T0 POFF VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; holds a cleared bit's gates at POFF
* bit 1, 2 units
XTP1 TB1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; static inverter for the gates' complements
XTN1 TB1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNI1 IOUT GN1 nd VSS sg13_lv_nmos w=8u l=0.13u ng=3
XGNN1 GNI T1 GN1 VSS sg13_lv_nmos w=4u l=0.13u ng=4   ; transmission gate, half and one finger width
XGNP1 GNI TB1 GN1 VDD sg13_lv_pmos w=8u l=0.13u ng=8
XOFN1 GN1 TB1 NOFF VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; holds a cleared bit's gates at NOFF
XMPI1 IOUT GP1 pd VDD sg13_lv_pmos w=16u l=0.13u ng=6
XGPN1 GPI T1 GP1 VSS sg13_lv_nmos w=8u l=0.13u ng=8
XGPP1 GPI TB1 GP1 VDD sg13_lv_pmos w=16u l=0.13u ng=16
XOFP1 GP1 T1 POFF VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; holds a cleared bit's gates at POFF
* bit 2, 4 units
XTP2 TB2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; static inverter for the gates' complements
XTN2 TB2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNI2 IOUT GN2 nd VSS sg13_lv_nmos w=16u l=0.13u ng=6
XGNN2 GNI T2 GN2 VSS sg13_lv_nmos w=8u l=0.13u ng=8   ; transmission gate, half and one finger width
XGNP2 GNI TB2 GN2 VDD sg13_lv_pmos w=16u l=0.13u ng=16
XOFN2 GN2 TB2 NOFF VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; holds a cleared bit's gates at NOFF
XMPI2 IOUT GP2 pd VDD sg13_lv_pmos w=32u l=0.13u ng=12
XGPN2 GPI T2 GP2 VSS sg13_lv_nmos w=16u l=0.13u ng=16
XGPP2 GPI TB2 GP2 VDD sg13_lv_pmos w=32u l=0.13u ng=32
XOFP2 GP2 T2 POFF VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; holds a cleared bit's gates at POFF
* bit 3, 8 units
XTP3 TB3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; static inverter for the gates' complements
XTN3 TB3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNI3 IOUT GN3 nd VSS sg13_lv_nmos w=32u l=0.13u ng=12
XGNN3 GNI T3 GN3 VSS sg13_lv_nmos w=16u l=0.13u ng=16   ; transmission gate, half and one finger width
XGNP3 GNI TB3 GN3 VDD sg13_lv_pmos w=32u l=0.13u ng=32
XOFN3 GN3 TB3 NOFF VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; holds a cleared bit's gates at NOFF
XMPI3 IOUT GP3 pd VDD sg13_lv_pmos w=64u l=0.13u ng=25
XGPN3 GPI T3 GP3 VSS sg13_lv_nmos w=32u l=0.13u ng=32
XGPP3 GPI TB3 GP3 VDD sg13_lv_pmos w=64u l=0.13u ng=64
XOFP3 GP3 T3 POFF VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; holds a cleared bit's gates at POFF

* OFF LEVELS
* A cleared bit's NMOS gates wait at a quarter of VDD and its PMOS gates a quarter below VDD:
* at or below threshold with their sources at the rail (0.27 to 0.33 V against Vt 0.32 to
* 0.50 V; at fs_hot bit 3 then passes about its threshold's 25 uA), and
* 0.45 V from the inner nodes' bias rather than 0.78 V, so a bit that joins brings 40% less
* charge to the node (H7)
XROF1 VDD POFF VSS rppd w=0.5u l=19.0u b=0                 ; 10 kohm
XROF2 POFF NOFF VSS rppd w=0.5u l=38.3u b=0                ; 20 kohm
XROF3 NOFF VSS VSS rppd w=0.5u l=19.0u b=0                 ; 10 kohm
XCOFN NOFF VSS cap_cmim w=25.8u l=25.8u                    ; 1 pF
XCOFP POFF VDD cap_cmim w=25.8u l=25.8u                    ; 1 pF

* INNER BIAS REPLICAS
* The cut opens where V1N's swing takes an inner gate below its threshold at the peak, so each
* inner gate sits a fixed density above threshold: diodes at 75 uA/um (N, Vgs 0.78 V at tt)
* and 47 uA/um (P, Vsg 0.78 V), each fed by rppd from the other rail so it has one state. At
* 0.4 to 0.6 mA their 1/gm is about 300 ohm, so with 2 pF each line absorbs a bit's charge
* and returns within 1 ns, and the feeds' RF current (0.3 to 0.5 mA) stays a fraction of the
* diode's.
XRIN VDD VBIN VSS rppd w=4u l=10.5u b=0                   ; 690 ohm, 0.6 mA at tt
XMIN VBIN VBIN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
XCBIN VBIN VSS cap_cmim w=36.5u l=36.5u                   ; 2 pF
XRIP VBIP VSS VSS rppd w=4u l=17.0u b=0                   ; 1.1 kohm, 0.38 mA at tt
XMIP VBIP VBIP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8
XCBIP VBIP VDD cap_cmim w=36.5u l=36.5u                   ; 2 pF to VDD

* GATE COUPLING AND FEEDS
* Each coupling is about nine times its gate's capacitance, so 0.9 of the pin's swing reaches
* the gate. The inner feeds return a joining bit's charge within the hold: 1.5 kohm and 780 ohm
* give 2.4 and 3.1 ns, and 5 ns after the step 7 to 8 the inner gates sit within 5 mV of their
* level (code_step). Every feed leads its gate's phase by atan(1/(w R C)): 1.7 and 1.3 degrees
* for the inner feeds, 1.1 and 0.5 for the outer ones, which stay at 5 kohm; lower feeds load
* the pins and cost the cut (Differential combiner, Feeds).
XCON V1 GNO cap_cmim w=20.8u l=20.8u                      ; 0.65 pF
XCOP V1 GPO cap_cmim w=30.6u l=30.6u                      ; 1.4 pF
XCIN V1N GNI cap_cmim w=30.6u l=30.6u                     ; 1.4 pF
XCIP V1N GPI cap_cmim w=49u l=49u                         ; 3.6 pF
* The inner pair's couplings load V1N with 0.43 pF and the outer pair's V1 with 0.31 pF
* (.ac at the operating point, tt, code 8); the pad evens the pins, since unequal loads turn
* the pins' phases apart, about 4 degrees per 0.2 pF, and that phase error is a common mode (H6).
* The inner feeds also load V1N with 3.9 mS against V1's 0.9 mS, which the input's V1N
* termination half allows for
XCPAD V1 VSS cap_cmim w=8u l=8u                           ; 0.1 pF
XRFON VBN GNO VSS rppd w=0.5u l=9.5u b=0                 ; 5 kohm
XRFOP VBPO GPO VSS rppd w=0.5u l=9.5u b=0                ; 5 kohm
XRFIN VBIN GNI VSS rppd w=1u l=5.52u b=0                 ; 1.5 kohm, 2.4 ns with GNI's 1.6 pF
XRFIP VBIP GPI VSS rppd w=2u l=5.75u b=0                 ; 780 ohm, 3.1 ns with GPI's 4 pF

* IOUT DC LEVEL
* C2 blocks DC at IOUT; this divider holds it at VDD/2 (1 kohm, 0.3 mA), as in the single-ended core
XRU VDD IOUT VSS rppd w=1u l=7.7u                         ; 2 kohm
XRL IOUT VSS VSS rppd w=1u l=7.7u                         ; 2 kohm

* WEAK TIES, OPEN PINS READ CODE 8
XTIE0 T0 VSS VSS rhigh w=0.5u l=18.4u                     ; 50 kohm
XTIE1 T1 VSS VSS rhigh w=0.5u l=18.4u
XTIE2 T2 VSS VSS rhigh w=0.5u l=18.4u
XTIE3 VDD T3 VSS rhigh w=0.5u l=18.4u

.ends tripler_core_diff
