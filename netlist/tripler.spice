.subckt tripler RFIN RFOUT T0 T1 T2 T3 VDD VSS
XINPUT RFIN V1 VDD VSS tripler_input
XBIAS VBN VBP VBPB VDD VSS tripler_bias
XCORE V1 IOUT T0 T1 T2 T3 GN GP VDD VSS tripler_core
XCOREP V1 IOUT T0 T1 T2 T3 GN GP VBN VBP VDD VSS tripler_core_passives
XHPF IOUT BIN VSS tripler_hpf
XBUFFER BIN RFOUT VBPB VDD VSS tripler_buffer

* SUPPLY DECOUPLING
* One share sits at R1's VDD end, the other between the core and the buffer.
XDECAP1 VDD VSS tripler_decap
XDECAP2 VDD VSS tripler_decap
.ends tripler
