tripler at code 15, 2.2 GHz, +3 dBm available: delay from V1 to each trim bit's gates

* BLOCKS
* A configuration simulates the cells it lists in place of these copies, so with the core's
* layout the gate nodes are the extracted ones, which keep their labels.
.include netlist/tripler_input.spice
.include netlist/tripler_bias.spice
.include netlist/tripler_core_passives.spice
.include netlist/tripler_core.spice
.include netlist/tripler_hpf.spice
.include netlist/tripler_inductor.spice
.include netlist/tripler_buffer.spice
.include netlist/tripler_decap.spice
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5

* SOURCE AND LOAD
Vin src 0 SIN(0 0.89337 2.2e9)
Rsrc src RFIN 50
Rload RFOUT 0 50

* TRIM PINS AT CODE 15
VT0 T0 0 {vdd}
VT1 T1 0 {vdd}
VT2 T2 0 {vdd}
VT3 T3 0 {vdd}

Xdut RFIN RFOUT T0 T1 T2 T3 VDD 0 tripler

.csparam half={vdd/2}
.save v(xdut.v1) v(xdut.xcore.v2b) v(xdut.xcore.v2bn)
+ v(xdut.xcore.v2p0) v(xdut.xcore.v2p1) v(xdut.xcore.v2p2) v(xdut.xcore.v2p3)
+ v(xdut.xcore.v2n0) v(xdut.xcore.v2n1) v(xdut.xcore.v2n2) v(xdut.xcore.v2n3)
.control
tran 1p 27.4n 0 2p

* CROSSINGS
* Each delay is the mean over four periods after 25 ns. V1 rising makes every gate node
* fall (the drivers invert), so a node's fall is timed from V1's rise and its rise from
* V1's fall. Each target is searched from its own trigger, never from a fixed time, and
* each result is unset first, since a failed meas would keep the last one.
let periods = 4
foreach node v2b v2bn v2p0 v2p1 v2p2 v2p3 v2n0 v2n1 v2n2 v2n3
  let fall_{$node} = 0
  let rise_{$node} = 0
end
let k = 1
while k <= periods
  unlet v1_up v1_down
  meas tran v1_up WHEN v(xdut.v1)=$&half RISE=$&k TD=25n
  meas tran v1_down WHEN v(xdut.v1)=$&half FALL=1 TD=$&v1_up
  foreach node v2b v2bn v2p0 v2p1 v2p2 v2p3 v2n0 v2n1 v2n2 v2n3
    unlet node_down node_up
    meas tran node_down WHEN v(xdut.xcore.{$node})=$&half FALL=1 TD=$&v1_up
    meas tran node_up WHEN v(xdut.xcore.{$node})=$&half RISE=1 TD=$&v1_down
    let fall_{$node} = fall_{$node} + (node_down - v1_up) / periods
    let rise_{$node} = rise_{$node} + (node_up - v1_down) / periods
  end
  let k = k + 1
end

* DELAYS
foreach node v2b v2bn v2p0 v2p1 v2p2 v2p3 v2n0 v2n1 v2n2 v2n3
  let delay_{$node}_fall_ps = fall_{$node} * 1e12
  let delay_{$node}_rise_ps = rise_{$node} * 1e12
  print delay_{$node}_fall_ps delay_{$node}_rise_ps
end

* SPREAD OVER BITS 0..3
foreach kind v2p v2n
  foreach edge fall rise
    let bits = vector(4)
    let bits[0] = {$edge}_{$kind}0
    let bits[1] = {$edge}_{$kind}1
    let bits[2] = {$edge}_{$kind}2
    let bits[3] = {$edge}_{$kind}3
    let spread_{$kind}_{$edge}_ps = (maximum(bits) - minimum(bits)) * 1e12
    print spread_{$kind}_{$edge}_ps
  end
end
.endc
.end
