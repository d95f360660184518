sg13_lv device tables: Vt, gm/ID, current density and fT against Vgs at Vds = VDD/2

* NMOS
Vtop top 0 {vdd}
Vd_nmos130 dnmos130 0 {vdd/2}
Vg_nmos130 gnmos130 0 0 ac 1
XN130 dnmos130 gnmos130 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 as=0 ad=0
Vd_nmos260 dnmos260 0 {vdd/2}
Vg_nmos260 gnmos260 0 0 ac 1
XN260 dnmos260 gnmos260 0 0 sg13_lv_nmos w=10u l=0.26u ng=10 as=0 ad=0

* PMOS
* Source and bulk sit on top, so the swept value is Vsg and Vsd is VDD/2
Vd_pmos130 top dpmos130 {vdd/2}
Vg_pmos130 top gpmos130 0 ac 1
XP130 dpmos130 gpmos130 top top sg13_lv_pmos w=10u l=0.13u ng=10 as=0 ad=0
Vd_pmos260 top dpmos260 {vdd/2}
Vg_pmos260 top gpmos260 0 ac 1
XP260 dpmos260 gpmos260 top top sg13_lv_pmos w=10u l=0.26u ng=10 as=0 ad=0

.control
op
setplot const
let supply = op1.v(top)
let half = supply/2
let step = 0.002
let lengths = vector(4)
let lengths[0] = 0.13
let lengths[1] = 0.26
let lengths[2] = 0.13
let lengths[3] = 0.26
let points = vector(5)
let overdrive = vector(4)
let number = 0

foreach device nmos130 nmos260 pmos130 pmos260

* THRESHOLD BY CONSTANT CURRENT
* Vt is the Vgs at which ID = 100 nA x W/L
  setplot const
  let vt_current = 100e-9*10/lengths[number]
  dc vg_{$device} 0 $&const.supply $&const.step
  let id = -i(vd_{$device})
  let gm = deriv(id)
  let gmid = gm/id
  let idw = id*1e6/10
  meas dc {$device}_vt when id=$&const.vt_current
  let overdrive_half = const.half - {$device}_vt
  echo "{$device}_overdrive_half = $&overdrive_half"
  meas dc {$device}_half_gmid find gmid at=$&const.half
  meas dc {$device}_half_idw find idw at=$&const.half
  let ov150 = {$device}_vt + 0.15
  echo "{$device}_ov150_vgs = $&ov150"
  meas dc {$device}_ov150_gmid find gmid at=$&ov150
  meas dc {$device}_ov150_idw find idw at=$&ov150

* GM/ID TABLE
  let const.overdrive[const.number] = overdrive_half
  let const.points[0] = ov150
  let index = 1
  foreach target 6 9 12 15
    meas dc {$device}_gmid{$target}_vgs when gmid=$target fall=last
    meas dc {$device}_gmid{$target}_idw find idw when gmid=$target fall=last
    let const.points[index] = {$device}_gmid{$target}_vgs
    let index = index + 1
  end

* TRANSIT FREQUENCY
* One AC point at 100 MHz at each Vgs above gives gm and Cgg (gate to every other node)
  setplot const
  let index = 0
  foreach label ov150 gmid6 gmid9 gmid12 gmid15
    setplot const
    let bias = points[index]
    alter vg_{$device} dc = $&bias
    ac lin 1 1e8 1e8
    let cgg = abs(imag(i(vg_{$device})))/(2*pi*1e8)
    let ft = abs(real(i(vd_{$device})))/(2*pi*cgg)/1e9
    echo "{$device}_{$label}_ft = $&ft"
    setplot const
    let index = index + 1
  end
  alter vg_{$device} dc = 0
  setplot const
  let number = number + 1
end

* SPLIT BIAS DECISION
* Split gate bias stays unless both L = 0.13 um devices have 0.15 V of overdrive at VDD/2
setplot const
let least = min(overdrive[0], overdrive[2])
echo "overdrive_half_least = $&least"
.endc
.end
