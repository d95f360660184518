tripler_core output current into the real filter, code 8, 2.2 GHz, +3 dBm available
.param freq=2.2e9
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
XDECAP1 VDD 0 tripler_decap
XDECAP2 VDD 0 tripler_decap

* SOURCE AND NEIGHBOURS
Vin src 0 SIN(0 0.89337 {freq})
Rsrc src RFIN 50
XINPUT RFIN V1 VDD 0 tripler_input
XBIAS VBN VBP VBPB VDD 0 tripler_bias
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {vdd}
XCORE V1 IOUT T0 T1 T2 T3 GN GP VDD 0 tripler_core
XCOREP V1 IOUT T0 T1 T2 T3 GN GP VBN VBP VDD 0 tripler_core_passives

* The zero-volt source reads the current that the combiner drives into the filter
Vsense IOUT FILTER 0
XHPF FILTER BIN MIDDLE 0 tripler_hpf
XL MIDDLE 0 tripler_inductor
XBUFFER BIN BIN RFOUT VBPB VDD 0 tripler_buffer
XWIRES RFIN V1 GN GP IOUT MIDDLE BIN RFOUT VBN VBP VBPB 0 tripler_wires
Rload RFOUT 0 50

.save i(Vsense) v(V1)
.control
tran 1p 25n 0 2p
* coherent DFT over the last four periods
let start = 25n - 4/2.2e9
let phase = 2*pi*2.2e9*(time - start)
let i1c = i(vsense)*cos(phase)
let i1s = i(vsense)*sin(phase)
let i3c = i(vsense)*cos(3*phase)
let i3s = i(vsense)*sin(3*phase)
let v1c = v(v1)*cos(phase)
let v1s = v(v1)*sin(phase)
meas tran a1c integ i1c from=$&start to=25n
meas tran a1s integ i1s from=$&start to=25n
meas tran a3c integ i3c from=$&start to=25n
meas tran a3s integ i3s from=$&start to=25n
meas tran b1c integ v1c from=$&start to=25n
meas tran b1s integ v1s from=$&start to=25n
let scale = 2*2.2e9/4
let iout_h1_ma = scale*sqrt(a1c^2 + a1s^2)*1e3
let iout_h3_ma = scale*sqrt(a3c^2 + a3s^2)*1e3
let v1_mv = scale*sqrt(b1c^2 + b1s^2)*1e3
echo "iout_h1_ma = $&iout_h1_ma"
echo "iout_h3_ma = $&iout_h3_ma"
echo "v1_mv = $&v1_mv"
.endc
.end
