.subckt tripler_buffer IN RFOUT VBPB VDD VSS

* GAIN DEVICES
XMN7 OUTN IN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24     ; 50 uA/um at 6 mA, gm/ID 7.5
XMP8 OUTN PGATE VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24  ; sets 6 mA from VBPB, 50 uA/um

* SELF BIAS
* The probe is a wire that lets the stability bench break the loop at the gate.
XRFB OUTN FEEDBACK VSS rppd w=1u l=14u                     ; 3.6 kohm, BIN tau under 1.1 ns
VPROBE FEEDBACK IN 0

* PMOS GATE COUPLING
XC5 IN PGATE cap_cmim w=30u l=30u                          ; 1.35 pF, 0.8 of IN reaches the PMOS gate
XRB VBPB PGATE VSS rppd w=0.5u l=38.5u                     ; 20 kohm DC feed, tau 27 ns

* OUTPUT COUPLING
XC4 OUTN RFOUT cap_cmim w=68u l=68u                        ; 6.9 pF, 3.5 ohm at 6.6 GHz against 50 ohm

* PLATE PARASITICS (ESTIMATES)
CP5 PGATE VSS 12f                                          ; bottom plate of C5
CP4 RFOUT VSS 42f                                          ; bottom plate of C4

* WIRE ESTIMATES
CW1 IN VSS 10f
CW2 OUTN VSS 20f
CW3 PGATE VSS 5f
CW4 RFOUT VSS 10f
.ends tripler_buffer
