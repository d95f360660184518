* tripler_diff
* The differential-input mode: the LO as two anti-phase pins, V1 and V1N. It shares the bias,
* filter, inductor, buffer and decoupling blocks with the single-ended top, tripler.
.subckt tripler_diff RFINP RFINN RFOUT T0 T1 T2 T3 VDD VSS
XINPUT RFINP RFINN V1 V1N VDD VSS tripler_input_diff
XBIAS VBN VBP VBPB VDD VSS tripler_bias
XCORE V1 V1N IOUT T0 T1 T2 T3 VBN VDD VSS tripler_core_diff
XHPF IOUT BIN MIDDLE VSS tripler_hpf
XL MIDDLE VSS tripler_inductor
XBUFFER BIN BIN RFOUT VBPB VDD VSS tripler_buffer
XWIRES RFINP RFINN V1 V1N IOUT MIDDLE BIN RFOUT VBN VBPB VSS tripler_diff_wires

* SUPPLY DECOUPLING
XDECAP1 VDD VSS tripler_decap
XDECAP2 VDD VSS tripler_decap
.ends tripler_diff

* WIRES BETWEEN BLOCKS (ESTIMATES)
* As in the single-ended top: 2 um lines of Metal4 or TopMetal1 at about 0.1 fF/um, lengths
* from the single-ended floor plan, each pin's path mirrored for the other. VBP is unused here.
.subckt tripler_diff_wires RFINP RFINN V1 V1N IOUT MIDDLE BIN RFOUT VBN VBPB VSS
CRFINP RFINP VSS 10f    ; 100 um, pin to C1's bottom plates
CRFINN RFINN VSS 10f    ; the same for the other pin
CV1 V1 VSS 20f          ; 200 um, C1's top plates and the termination to the core
CV1N V1N VSS 20f        ; the same for V1N
CIOUT IOUT VSS 20f      ; 200 um, the core to its divider and to C2
CMIDDLE MIDDLE VSS 15f  ; 150 um, the filter's plates to the inductor
CBIN BIN VSS 20f        ; 200 um, C3 to the buffer's gates and Rfb
CRFOUT RFOUT VSS 10f    ; 100 um, C4 to the pin
CVBN VBN VSS 10f        ; 100 um each, the bias lines
CVBPB VBPB VSS 10f
.ends tripler_diff_wires
