tripler at code 8, 2.2 GHz, +3 dBm available

* BLOCKS
* A configuration simulates the cells it lists in place of these copies, so the core's own
* configuration takes the core from its layout and the rest from here.
.include netlist/tripler_input.spice
.include netlist/tripler_bias.spice
.include netlist/tripler_core_passives.spice
.include netlist/tripler_core.spice
.include netlist/tripler_hpf.spice
.include netlist/tripler_inductor.spice
.include netlist/tripler_buffer.spice
.include netlist/tripler_decap.spice
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5

* SOURCE AND LOAD
Vin src 0 SIN(0 0.89337 2.2e9)
Rsrc src RFIN 50
Rload RFOUT 0 50

* TRIM PINS AT CODE 8
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {vdd}

Xdut RFIN RFOUT T0 T1 T2 T3 VDD 0 tripler

* 20 periods to settle within 0.04 dB, then the 16 that the post reads from 9.09 ns
.save v(RFOUT)
.control
tran 1p 16.41n 0 3p
wrdata function.txt v(RFOUT)
.endc
.end
