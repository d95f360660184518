* BIN bias settling after a current step
.include netlist/tripler.spice

* SUPPLY
Vdd vsup 0 {vdd}
Lsup vsup vddl 1n
Rsup vddl VDD 0.5
XDECAP1 VDD 0 tripler_decap
XDECAP2 VDD 0 tripler_decap

* BIAS
XBIAS VBN VBP VBPB VDD 0 tripler_bias

* IOUT FIXTURE
Iout 0 IOUT dc 0
Cout IOUT 0 0.25p
Rout IOUT 0 600

* FILTER, BUFFER, LOAD
XHPF IOUT BIN MIDDLE 0 tripler_hpf
XL MIDDLE 0 tripler_inductor
XBUF BIN BIN RFOUT VBPB VDD 0 tripler_buffer
XWIRES 0 0 0 0 IOUT MIDDLE BIN RFOUT VBN VBP VBPB 0 tripler_wires
Rload RFOUT 0 50

* STEP
* 20 uA into BIN moves its bias by a few millivolts, small enough to stay linear
Istep 0 BIN PWL(0 0 1n 0 1.02n 20u)

.save v(bin)
.control
tran 2p 40n 0 2p
meas tran start find v(bin) at=0.95n
meas tran end find v(bin) at=40n
let step = end - start
let level63 = start + 0.632*step
let band = 0.01*abs(step)
meas tran t63 when v(bin)=level63 rise=1
let bin_tau_ns = (t63 - 1.01n)*1e9
echo "bin_tau_ns = $&bin_tau_ns"

* Error left when the trim captures, 5 ns after a code change
meas tran at5 find v(bin) at=6.01n
let bin_error_5ns_pct = 100*abs(at5 - end)/abs(step)
echo "bin_error_5ns_pct = $&bin_error_5ns_pct"
let error = abs(v(bin) - end)
meas tran settled when error=band fall=last
let bin_settle_ns = (settled - 1.01n)*1e9
echo "bin_settle_ns = $&bin_settle_ns"
.endc
.end
