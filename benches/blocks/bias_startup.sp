tripler_bias start-up: VDD ramps from 0 to vdd in 20 ns

* SUPPLY
Vdd vsup 0 PWL(0 0 20n {vdd})
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
Xdecap_input VDD 0 tripler_decap
Xdecap_core VDD 0 tripler_decap

* DEVICE UNDER TEST
Xbias VBN VBP VBPB VDD 0 tripler_bias

* LOADS
* Each output feeds one gate through 20 kohm of rppd inside its block; the gate is AC-coupled
* (0.5 pF on MN6 and MP3, 1 pF on MP8), a corner near 16 MHz (8 MHz for MP8)
XRload_vbn VBN gate_vbn 0 rppd w=0.5u l=38u b=0
XCcouple_vbn gate_vbn 0 cap_cmim w=18.3u l=18.3u
XMN6 0 gate_vbn 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 as=0 ad=0
XRload_vbp VBP gate_vbp 0 rppd w=0.5u l=38u b=0
XCcouple_vbp gate_vbp 0 cap_cmim w=18.3u l=18.3u
XMP3 VDD gate_vbp VDD VDD sg13_lv_pmos w=10u l=0.13u ng=10 as=0 ad=0
XRload_vbpb VBPB gate_vbpb 0 rppd w=0.5u l=38u b=0
XCcouple_vbpb gate_vbpb 0 cap_cmim w=25.8u l=25.8u
XMP8 VDD gate_vbpb VDD VDD sg13_lv_pmos w=120u l=0.13u ng=120 as=0 ad=0

.control
save v(vdd) v(vbn) v(vbp) v(vbpb) v(gate_vbn) v(gate_vbp) v(gate_vbpb)
tran 10p 200n 0 2p

* SETTLING
* Time from the start of the ramp until each output stays within 1% of its value at 200 ns;
* PMOS biases are judged as Vsg, the quantity their mirrors copy
let final_vbn = v(vbn)[length(v(vbn))-1]
let vbp_vsg = v(vdd) - v(vbp)
let vbpb_vsg = v(vdd) - v(vbpb)
let final_vbp = vbp_vsg[length(vbp_vsg)-1]
let final_vbpb = vbpb_vsg[length(vbpb_vsg)-1]
let error_vbn = abs(v(vbn) - final_vbn)/final_vbn
let error_vbp = abs(vbp_vsg - final_vbp)/final_vbp
let error_vbpb = abs(vbpb_vsg - final_vbpb)/final_vbpb
meas tran vbn_settle_s when error_vbn=0.01 cross=last
meas tran vbp_settle_s when error_vbp=0.01 cross=last
meas tran vbpb_settle_s when error_vbpb=0.01 cross=last
let vbn_settle_ns = vbn_settle_s*1e9
let vbp_settle_ns = vbp_settle_s*1e9
let vbpb_settle_ns = vbpb_settle_s*1e9
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vbpb_settle_ns = $&vbpb_settle_ns"

* GATES BEHIND THE LOAD RESISTORS
* Set by the loads' own RC, which belongs to the core and the buffer; printed for them
let gate_error_vbn = abs(v(gate_vbn) - final_vbn)/final_vbn
let gate_error_vbp = abs(v(vdd) - v(gate_vbp) - final_vbp)/final_vbp
let gate_error_vbpb = abs(v(vdd) - v(gate_vbpb) - final_vbpb)/final_vbpb
meas tran mn6_gate_settle_s when gate_error_vbn=0.01 cross=last
meas tran mp3_gate_settle_s when gate_error_vbp=0.01 cross=last
meas tran mp8_gate_settle_s when gate_error_vbpb=0.01 cross=last
let mn6_gate_settle_ns = mn6_gate_settle_s*1e9
let mp3_gate_settle_ns = mp3_gate_settle_s*1e9
let mp8_gate_settle_ns = mp8_gate_settle_s*1e9
echo "mn6_gate_settle_ns = $&mn6_gate_settle_ns"
echo "mp3_gate_settle_ns = $&mp3_gate_settle_ns"
echo "mp8_gate_settle_ns = $&mp8_gate_settle_ns"
.endc
.end
