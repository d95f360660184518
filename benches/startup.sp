tripler start-up, supply ramped from 0 in 20 ns with the LO on, code 8
.include netlist/tripler.spice

* SUPPLY RAMP
Vdd vsup 0 PWL(0 0 20n {vdd})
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
VT3 T3 0 PWL(0 0 20n {vdd})

Xdut RFIN RFOUT T0 T1 T2 T3 VDD 0 tripler

* 100 ns, twice the slowest corner's start-up; one settling in the last four windows fails the post.
* The tone is compared with its own final level, which the 4 ps step damps alike
.save v(RFOUT) v(VDD)
.control
tran 1p 100n 0 4p
wrdata startup.txt v(RFOUT) v(VDD)
.endc
.end
