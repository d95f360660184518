* tripler_bias
.subckt tripler_bias VBN VBP VBPB VDD VSS

* Each output is a diode-connected replica fed by an rppd from the opposite rail, so it has
* exactly one operating point and needs no start-up. The resistors are sized for 0.15 V of
* overdrive at ss_cold (1.08 V, -20 C), the corner with least headroom; the other corners get
* 0.19 to 0.27 V because the resistor current grows with VDD and falls with Vt.
* Mirrored devices must keep L = 0.13 um and 1 um fingers and scale by width.

* VBN REPLICA
* Outer NMOS MN6: 19.8 uA/um at tt (13.1 at ss_cold, 27 at ff_cold and fs_hot), Vgs 0.61 V.
* W = 4 um rather than 2 halves the port's impedance to about 1 kohm, so charging the core's
* bias network through it settles within 50 ns
XR1 VDD VBN VSS rppd w=1u l=28.9u b=0                     ; 7.5 kohm, 80 uA at tt
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=0 ad=0
XC1 VBN VSS cap_cmim w=25.8u l=25.8u                      ; 1 pF filter, bottom plate on VSS

* VBP REPLICA
* Outer PMOS MP3: 16.0 uA/um at tt (10.5 at ss_cold, 22 at ff_cold), Vsg 0.62 V
XR2 VBP VSS VSS rppd w=1u l=69.8u b=0                     ; 18 kohm, 32 uA at tt
XM2 VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0 ad=0
XC2 VBP VDD cap_cmim w=25.8u l=25.8u                      ; 1 pF filter to VDD, so Vsg holds under supply ripple

* VBPB REPLICA
* Buffer PMOS MP8 (120 um of 1 um fingers): 58 uA/um at tt, 6.2 mA. At 0.15 V of overdrive
* (8 uA/um) MP8 would need about 800 um and 1 pF of gate, beyond the buffer's 0.6 pF input
* budget, so this replica runs at about 0.4 V of overdrive
XR3 VBPB VSS VSS rppd w=1u l=12.5u b=0                    ; 3.3 kohm, 116 uA at tt
XM3 VBPB VBPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0 ad=0   ; 58 uA/um, MP8 mirrors it 60:1
XC3 VBPB VDD cap_cmim w=36.5u l=36.5u                     ; 2 pF filter to VDD; MP8 scales replica noise by its ratio

* WIRE ESTIMATES
Cwire_vbn VBN VSS 10f                                     ; wire estimate
Cwire_vbp VBP VSS 10f                                     ; wire estimate
Cwire_vbpb VBPB VSS 10f                                   ; wire estimate

.ends tripler_bias
