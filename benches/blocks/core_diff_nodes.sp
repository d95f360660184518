tripler_diff combiner nodes over one LO period, code 8, 2.2 GHz, +3 dBm available a pin
* The headroom of each branch in the paper's mode: the outer and inner devices' voltages at
* V1's peaks, and the inner gates' bias and swing (note Differential combiner, Headroom).
.include netlist/tripler_diff.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5

* ANTI-PHASE SOURCES AND LOAD
VinP srcp 0 SIN(0 0.89337 2.2e9 0 0 0)
VinN srcn 0 SIN(0 0.89337 2.2e9 0 0 180)
Rsp srcp RFINP 50
Rsn srcn RFINN 50
Rload RFOUT 0 50

* TRIM PINS AT CODE 8
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {vdd}

Xdut RFINP RFINN RFOUT T0 T1 T2 T3 VDD 0 tripler_diff

.save v(xdut.v1) v(xdut.v1n) v(xdut.iout) v(xdut.xcore.pd) v(xdut.xcore.nd) v(xdut.xcore.gni) v(xdut.xcore.gpi) v(xdut.xcore.gno) v(xdut.xcore.gpo) v(VDD)
.control
tran 1p 30.4545n 0 3p
* the last whole period, 30 ns onward
meas tran pd_min min v(xdut.xcore.pd) from=30n to=30.4545n
meas tran pd_max max v(xdut.xcore.pd) from=30n to=30.4545n
meas tran nd_min min v(xdut.xcore.nd) from=30n to=30.4545n
meas tran nd_max max v(xdut.xcore.nd) from=30n to=30.4545n
meas tran iout_min min v(xdut.iout) from=30n to=30.4545n
meas tran iout_max max v(xdut.iout) from=30n to=30.4545n
meas tran iout_avg avg v(xdut.iout) from=30n to=30.4545n
meas tran vdd_avg avg v(VDD) from=30n to=30.4545n
meas tran gni_avg avg v(xdut.xcore.gni) from=30n to=30.4545n
meas tran gni_min min v(xdut.xcore.gni) from=30n to=30.4545n
meas tran gpi_avg avg v(xdut.xcore.gpi) from=30n to=30.4545n
meas tran gpi_max max v(xdut.xcore.gpi) from=30n to=30.4545n
meas tran gno_avg avg v(xdut.xcore.gno) from=30n to=30.4545n
meas tran gno_max max v(xdut.xcore.gno) from=30n to=30.4545n
meas tran gpo_avg avg v(xdut.xcore.gpo) from=30n to=30.4545n
meas tran gpo_min min v(xdut.xcore.gpo) from=30n to=30.4545n
meas tran v1_max max v(xdut.v1) from=30n to=30.4545n
meas tran v1_min min v(xdut.v1) from=30n to=30.4545n
* each branch's drop at rest level: the outer devices' share of the supply
let outer_p_v = vdd_avg - pd_min
let outer_n_v = nd_max
print outer_p_v outer_n_v
.endc
.end
