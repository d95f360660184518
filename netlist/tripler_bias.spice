* tripler_bias
.subckt tripler_bias VBN VBP VBPB VDD VSS

* Each output is a diode-connected replica fed by an rppd from the opposite rail, so it has
* exactly one operating point and needs no start-up. The combiner's resistors give 16 and
* 13 uA/um at ss_cold (1.08 V, -20 C), the corner with least headroom, and 25 and 20 uA/um
* at tt; 25% more than the first cut, for third harmonic at the slow corners.
* Mirrored devices must keep L = 0.13 um and 1 um fingers and scale by width.

* VBN REPLICA
* Outer NMOS MN6: 24.6 uA/um at tt (16.3 at ss_cold, 33.5 at ff_cold and fs_hot), Vgs 0.63 V.
* W = 4 um rather than 2 halves the port's impedance to about 1 kohm, so charging the core's
* bias network through it settles within 50 ns
XR1 VDD VBN VSS rppd w=1u l=22.3u b=0                     ; 5.8 kohm, 99 uA at tt
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=0 ad=0
XC1 VBN VSS cap_cmim w=25.8u l=25.8u                      ; 1 pF filter, bottom plate on VSS

* VBP REPLICA
* Outer PMOS MP3: 19.9 uA/um at tt (13.0 at ss_cold, 27.5 at ff_cold), Vsg 0.65 V
XR2 VBP VSS VSS rppd w=1u l=53.5u b=0                     ; 13.9 kohm, 40 uA at tt
XM2 VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0 ad=0
XC2 VBP VDD cap_cmim w=25.8u l=25.8u                      ; 1 pF filter to VDD, so Vsg holds under supply ripple

* VBPB REPLICA
* Buffer PMOS MP8 (120 um of 1 um fingers): 7.3 mA at tt, 61 uA/um, mirrored from a
* replica at 71 uA/um (buffer_ac). At 0.15 V of overdrive
* (8 uA/um) MP8 would need about 800 um and 1 pF of gate, beyond the buffer's 0.6 pF input
* budget, so this replica runs at about 0.45 V of overdrive
XR3 VBPB VSS VSS rppd w=1u l=9.1u b=0                     ; 2.4 kohm, 141 uA at tt, 0.3 dB more buffer gain than 3.3 kohm
XM3 VBPB VBPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0 ad=0   ; 71 uA/um, MP8 mirrors it 60:1
XC3 VBPB VDD cap_cmim w=36.5u l=36.5u                     ; 2 pF filter to VDD; MP8 scales replica noise by its ratio

.ends tripler_bias
