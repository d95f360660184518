* buffer loop gain, double injection at the gate side of Rfb
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
XDECAP1 VDD 0 tripler_decap
XDECAP2 VDD 0 tripler_decap

* BIAS
XBIAS VBN VBP VBPB VDD 0 tripler_bias

* SOURCE, LO OFF
Rsrc RFIN 0 50

* INPUT AND CORE AT CODE 8
* The core's output conductance and capacitance are the filter's source impedance. With the
* LO off V1 sits at VDD/2, so the drivers are linearised at their trip point.
XINPUT RFIN V1 VDD 0 tripler_input
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {vdd}
XCORE V1 IOUT T0 T1 T2 T3 GN GP VDD 0 tripler_core
XCOREP V1 IOUT T0 T1 T2 T3 GN GP VBN VBP VDD 0 tripler_core_passives

* FILTER, BUFFER, LOAD
XHPF IOUT BIN MIDDLE 0 tripler_hpf
XL MIDDLE 0 tripler_inductor
XBUF BIN FEEDBACK RFOUT VBPB VDD 0 tripler_buffer
Rload RFOUT 0 50
XWIRES RFIN V1 GN GP IOUT MIDDLE BIN RFOUT VBN VBP VBPB 0 tripler_wires

* CURRENT INJECTION
* The voltage injection is a zero-volt probe between the buffer's FEEDBACK port, Rfb's gate
* end (y), and BIN, the gates (x), which the top joins directly
VPROBE FEEDBACK BIN 0
Iinject 0 BIN dc 0 ac 0

.control
op

* VOLTAGE INJECTION
alter vprobe acmag = 1
ac dec 40 1e6 1e11
let tv = -v(feedback)/v(bin)

* CURRENT INJECTION
alter vprobe acmag = 0
alter iinject acmag = 1
ac dec 40 1e6 1e11
let iy = -i(vprobe)
let ix = 1 - iy
let ti = iy/ix

* MIDDLEBROOK COMBINATION
let t = ({ac1.tv}*ti - 1)/({ac1.tv} + ti + 2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
let dcgain = tdb[0]
echo "loop_gain_db = $&dcgain"
let peak = vecmax(tdb)
if peak > 0
  meas ac unity when tdb=0 fall=1
  meas ac phase find tphase at=unity
  let pm = 180 + phase
  let unity_ghz = unity/1e9
  echo "unity_ghz = $&unity_ghz"
  echo "pm_deg = $&pm"
else
* The loop never reaches 0 dB, so it cannot oscillate: the margin reads 180
  echo "pm_deg = 180"
end
.endc
.end
