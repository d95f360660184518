* buffer gain, current, input admittance and supply gain
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd} ac 0
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
XDECAP1 VDD 0 tripler_decap
XDECAP2 VDD 0 tripler_decap

* BIAS
XBIAS VBN VBP VBPB VDD 0 tripler_bias

* IOUT FIXTURE
Iout 0 IOUT dc 0 ac 1
Cout IOUT 0 0.25p
Rout IOUT 0 600

* FILTER, BUFFER, LOAD
* Vsupply and Vinput are probes for the buffer's current and input admittance
XHPF IOUT FILTERED MIDDLE 0 tripler_hpf
XL MIDDLE 0 tripler_inductor
Vinput FILTERED BIN 0
Vsupply VDD VDDBUFFER 0
XBUF BIN BIN RFOUT VBPB VDDBUFFER 0 tripler_buffer
XWIRES 0 0 0 0 IOUT MIDDLE BIN RFOUT VBN VBP VBPB 0 tripler_wires
Rload RFOUT 0 50

.control
op
let current = i(vsupply)*1e3
echo "buffer_current_ma = $&current"
let vbpb = v(vbpb)
let bin = v(bin)
echo "vbpb_v = $&vbpb"
echo "bin_dc_v = $&bin"

* GAIN AND INPUT ADMITTANCE
ac lin 16 5.7e9 7.2e9
let gain = db(v(rfout)/v(bin))
let admittance = i(vinput)/v(bin)
let cin = imag(admittance)/(2*pi*frequency)*1e12
let rin = 1/real(admittance)
meas ac gain_5g7_db find gain at=5.7e9
meas ac gain_6g6_db find gain at=6.6e9
meas ac gain_7g2_db find gain at=7.2e9
meas ac gain_min_db min gain
meas ac input_c_pf find cin at=6.6e9
meas ac input_c_max_pf max cin
meas ac input_r_ohm find rin at=6.6e9

* SUPPLY TO RFOUT
* Ripple at the input frequency reaches RFOUT through MP8's source
alter iout acmag = 0
alter vdd acmag = 1
ac lin 6 1.9e9 2.4e9
let supply = db(v(rfout)/v(vdd))
meas ac supply_gain_db max supply
.endc
.end
