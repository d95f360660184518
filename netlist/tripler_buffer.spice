.subckt tripler_buffer IN FEEDBACK RFOUT VBPB VDD VSS

* GAIN DEVICES
* Wider devices raise the gain but lower BIN's transimpedance faster: the Miller current
* through Cgd, lagging behind the output pole, loads BIN with about 5 mS at 6.6 GHz.
* 120 um each gives close to the best product of the two at every corner.
XMN7 OUTN IN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24       ; 5 um fingers, 61 uA/um at 7.3 mA (tt)
XMP8 OUTN PGATE VDD VDD sg13_lv_pmos w=120u l=0.13u ng=120   ; 1 um fingers like the VBPB replica, 61 uA/um

* SELF BIAS
* Rfb's gate end is the port FEEDBACK, which the top joins to IN; the stability bench breaks
* the loop there with its own probe.
XRFB OUTN FEEDBACK VSS rppd w=1u l=17u                       ; 4.4 kohm, BIN tau under 1.1 ns at every corner

* PMOS GATE COUPLING
XC5 IN PGATE cap_cmim w=30u l=30u                            ; 1.35 pF, 0.81 of IN reaches MP8's gate at 6.6 GHz
XRB VBPB PGATE VSS rppd w=1u l=19.2u                         ; 5 kohm, PGATE tau 7.5 ns for a quick start-up

* OUTPUT COUPLING
* A smaller C4 adds lag at OUTN, which costs both gain and input resistance
XC4 OUTN RFOUT cap_cmim w=68u l=68u                          ; 6.9 pF, 3.5 ohm at 6.6 GHz

.ends tripler_buffer
