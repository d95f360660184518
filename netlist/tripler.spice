* tripler
.subckt tripler RFIN RFOUT T0 T1 T2 T3 VDD VSS
XINPUT RFIN V1 VDD VSS tripler_input
XBIAS VBN VBP VBPB VDD VSS tripler_bias
XCORE V1 IOUT T0 T1 T2 T3 GN GP VDD VSS tripler_core
XCOREP V1 IOUT T0 T1 T2 T3 GN GP VBN VBP VDD VSS tripler_core_passives
XHPF IOUT BIN MIDDLE VSS tripler_hpf
XL MIDDLE VSS tripler_inductor
XBUFFER BIN BIN RFOUT VBPB VDD VSS tripler_buffer
XWIRES RFIN V1 GN GP IOUT MIDDLE BIN RFOUT VBN VBP VBPB VSS tripler_wires

* SUPPLY DECOUPLING
* One share sits at R1's VDD end, the other between the core and the buffer.
XDECAP1 VDD VSS tripler_decap
XDECAP2 VDD VSS tripler_decap
.ends tripler

* WIRES BETWEEN BLOCKS (ESTIMATES)
* Every leaf is drawn and extracted up to its pins, so the wires that join them are loaded
* here until the macro's assembly extracts them. Each is a 2 um line of Metal4 or TopMetal1
* at about 0.1 fF/um to the substrate, its length from the floor plan. Benches that wire the
* blocks themselves instantiate this too, with the nets they lack tied to ground.
.subckt tripler_wires RFIN V1 GN GP IOUT MIDDLE BIN RFOUT VBN VBP VBPB VSS
CRFIN RFIN VSS 10f      ; 100 um, pin to C1's bottom plates
CV1 V1 VSS 20f          ; 200 um, C1's top plates and the termination to the core's spine
CGN GN VSS 5f           ; 50 um, coupling plate to the outer NMOS gates
CGP GP VSS 5f           ; 50 um, coupling plate to the outer PMOS gates
CIOUT IOUT VSS 20f      ; 200 um, the core to its divider and to C2
CMIDDLE MIDDLE VSS 15f  ; 150 um, the filter's plates to the inductor
CBIN BIN VSS 20f        ; 200 um, C3 to the buffer's gates and Rfb
CRFOUT RFOUT VSS 10f    ; 100 um, C4 to the pin
CVBN VBN VSS 10f        ; 100 um each, the bias lines
CVBP VBP VSS 10f
CVBPB VBPB VSS 10f
.ends tripler_wires
