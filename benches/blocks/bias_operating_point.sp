tripler_bias operating point: output levels and replica currents

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5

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
op
let supply = v(vdd)
let vbn_v = v(vbn)
let vbp_vsg = v(vdd) - v(vbp)
let vbpb_vsg = v(vdd) - v(vbpb)
let current_vbn = @n.xbias.xm1.nsg13_lv_nmos[ids]*1e6
let current_vbp = abs(@n.xbias.xm2.nsg13_lv_pmos[ids])*1e6
let current_vbpb = abs(@n.xbias.xm3.nsg13_lv_pmos[ids])*1e6
let total = -i(vdd)*1e6
let density_vbn = current_vbn/4
let density_vbp = current_vbp/2
let density_vbpb = current_vbpb/2
echo "vbn_vgs = $&vbn_v"
echo "vbp_vsg = $&vbp_vsg"
echo "vbpb_vsg = $&vbpb_vsg"
echo "vbn_current_ua = $&current_vbn"
echo "vbp_current_ua = $&current_vbp"
echo "vbpb_current_ua = $&current_vbpb"
echo "vbn_density_ua_um = $&density_vbn"
echo "vbp_density_ua_um = $&density_vbp"
echo "vbpb_density_ua_um = $&density_vbpb"
echo "supply_current_ua = $&total"
.endc
.end
