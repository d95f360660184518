tripler_input small-signal return loss, 1.9 to 2.4 GHz

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
Xdecap_input VDD 0 tripler_decap
Xdecap_core VDD 0 tripler_decap

* SOURCE
* AC 2 makes the incident wave 1 V, so S11 = V(RFIN) - 1
Vin src 0 dc 0 ac 2
Rsrc src RFIN 50

* DEVICE UNDER TEST
Xinput RFIN V1 VDD 0 tripler_input

* CORE LOAD
* The core's gate budget (0.18 pF) and 0.10 pF of its wiring fill the 0.30 pF shunt budget
Cgate_core V1 0 0.18p
Cwire_core V1 0 0.10p

.control
op
let v1_dc = v(v1)
let input_current_ma = -i(vdd)*1e3
echo "v1_dc = $&v1_dc"
echo "supply_current_ma = $&input_current_ma"

ac lin 101 1.9e9 2.4e9
let s11 = v(rfin) - 1
let return_loss = -db(s11)
meas ac rl_min_db min return_loss
meas ac rl_1g9_db find return_loss at=1.9e9
meas ac rl_2g4_db find return_loss at=2.4e9
let zin = 50*(1 + s11)/(1 - s11)
let zin_real = real(zin)
meas ac zin_real_2g2 find zin_real at=2.2e9
.endc
.end
