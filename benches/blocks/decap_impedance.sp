tripler_decap supply impedance at VDD with the supply fixture

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5

* DEVICE UNDER TEST
* Two instances, as the top places them
Xdecap_input VDD 0 tripler_decap
Xdecap_core VDD 0 tripler_decap

* PROBE
* 1 A AC into VDD, so V(VDD) reads |Z| in ohm
Iprobe 0 VDD dc 0 ac 1

.control
op
let leakage_ua = -i(vdd)*1e6
echo "decap_leakage_ua = $&leakage_ua"
ac dec 400 1e8 1e10
let z = abs(v(vdd))
meas ac z_band_max max z from=1.9e9 to=4.8e9
meas ac z_peak max z from=1e8 to=1.5e9
let slope = deriv(z)
meas ac resonance_hz when slope=0 fall=1 from=1e8 to=1.5e9
.endc
.end
