* filter transimpedance from IOUT to BIN, loaded by the buffer
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
XDECAP1 VDD 0 tripler_decap
XDECAP2 VDD 0 tripler_decap

* VBPB FIXTURE
* A diode-connected replica at 58 uA/um (tt) fed by an rppd; MP8 mirrors it by width
XMREPLICA VBPB VBPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
XRREPLICA VBPB 0 0 rppd w=1u l=6u
XCREPLICA VBPB VDD cap_cmim w=36.5u l=36.5u

* IOUT FIXTURE
* 1 A of AC current, so volts read as ohms
Iout 0 IOUT dc 0 ac 1
Cout IOUT 0 0.25p
Rout IOUT 0 600

* FILTER, BUFFER, LOAD
XHPF IOUT BIN MIDDLE 0 tripler_hpf
XL MIDDLE 0 tripler_inductor
XBUF BIN BIN RFOUT VBPB VDD 0 tripler_buffer
XWIRES 0 0 0 0 IOUT MIDDLE BIN RFOUT 0 0 VBPB 0 tripler_wires
Rload RFOUT 0 50

.control
op
ac lin 111 1.9e9 7.4e9
let z = vm(bin)
let chain = vm(rfout)

* THIRD HARMONIC
meas ac hpf_z_5g7_ohm find z at=5.7e9
meas ac hpf_z_6g6_ohm find z at=6.6e9
meas ac hpf_z_7g2_ohm find z at=7.2e9
let hpf_z3_min_ohm = min(hpf_z_5g7_ohm, min(hpf_z_6g6_ohm, hpf_z_7g2_ohm))
echo "hpf_z3_min_ohm = $&hpf_z3_min_ohm"
meas ac chain_5g7 find chain at=5.7e9
meas ac chain_6g6 find chain at=6.6e9
meas ac chain_7g2 find chain at=7.2e9
let chain_z3_min_ohm = min(chain_5g7, min(chain_6g6, chain_7g2))
echo "chain_z3_min_ohm = $&chain_z3_min_ohm"

* FUNDAMENTAL AND SECOND HARMONIC
meas ac z1_1g9 find z at=1.9e9
meas ac z1_2g2 find z at=2.2e9
meas ac z1_2g4 find z at=2.4e9
meas ac z2_1g9 find z at=3.8e9
meas ac z2_2g2 find z at=4.4e9
meas ac z2_2g4 find z at=4.8e9
let fund_1g9 = db(hpf_z_5g7_ohm/z1_1g9)
let fund_2g2 = db(hpf_z_6g6_ohm/z1_2g2)
let fund_2g4 = db(hpf_z_7g2_ohm/z1_2g4)
let second_1g9 = db(hpf_z_5g7_ohm/z2_1g9)
let second_2g2 = db(hpf_z_6g6_ohm/z2_2g2)
let second_2g4 = db(hpf_z_7g2_ohm/z2_2g4)
let hpf_fund_ratio_min_db = min(fund_1g9, min(fund_2g2, fund_2g4))
let hpf_second_ratio_min_db = min(second_1g9, min(second_2g2, second_2g4))
echo "hpf_fund_ratio_min_db = $&hpf_fund_ratio_min_db"
echo "hpf_second_ratio_min_db = $&hpf_second_ratio_min_db"
.endc
.end
