* sg13_lv gm/ID, current density and fT at L = 0.13 um

* DEVICES UNDER TEST
Vgn gn 0 0.5 ac 1
Vdn dn 0 0.6
XMN dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=10

Vgp gp 0 0.7 ac 1
Vdp dp 0 0.6
XMP dp gp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
Vdd vdd 0 1.2

.control
* gm from the drain's AC current, Cgg from the gate's, at 1 GHz
let vgs_list = vector(9)*0.05 + 0.35
let k = 0
while k < 9
  let vgs = vgs_list[k]
  let vgp = 1.2 - vgs
  alter vgn dc = vgs
  alter vgp dc = vgp
  op
  let in_ua = -i(vdn)*1e6/10
  let ip_ua = i(vdp)*1e6/10
  set in_ua = $&in_ua
  set ip_ua = $&ip_ua
  ac lin 1 1e9 1e9
  let gmn = abs(real(i(vdn)))
  let gmp = abs(real(i(vdp)))
  let ftn = gmn/abs(imag(i(vgn)))*1e9/1e9
  let ftp = gmp/abs(imag(i(vgp)))*1e9/1e9
  let gmidn = gmn/($in_ua*1e-5)
  let gmidp = gmp/($ip_ua*1e-5)
  echo "vgs $&vgs  n: $in_ua uA/um gm/ID $&gmidn fT $&ftn GHz   p: $ip_ua uA/um gm/ID $&gmidp fT $&ftp GHz"
  destroy all
  let k = k + 1
end
.endc
.end
