* tripler_input_diff
.subckt tripler_input_diff RFINP RFINN V1 V1N VDD VSS

* COUPLING CAPACITORS, ONE PER PIN
* The single-ended input's four 5.4 pF tiles on each pin: with the 50 ohm source and the
* 50 ohm half of the termination the pin's time constant is 2.2 ns, and at 1.9 GHz the
* 21.6 pF adds 3.9 ohm in series, under 0.1 dB of return loss
XC1A V1 RFINP cap_cmim w=60u l=60u      ; bottom plates (MINUS) face the pin, as in tripler_input
XC1B V1 RFINP cap_cmim w=60u l=60u
XC1C V1 RFINP cap_cmim w=60u l=60u
XC1D V1 RFINP cap_cmim w=60u l=60u
XC2A V1N RFINN cap_cmim w=60u l=60u
XC2B V1N RFINN cap_cmim w=60u l=60u
XC2C V1N RFINN cap_cmim w=60u l=60u
XC2D V1N RFINN cap_cmim w=60u l=60u

* TERMINATION BETWEEN THE PINS
* Two rppd halves meet at the centre tap CT, the common mode. A balanced LO drives
* no current into CT, so each pin sees its half, with the core's load about 48 ohm, to an AC ground; the halves carry only signal,
* 9 mA peak at +3 dBm a pin, 0.8 mA/um of rppd's 1.2 mA/um at 8 um (SG13G2 process
* specification, Rppd). rppd measured 73.7 ohm at w = 8 um, l = 2 um and 110 ohm at l = 3.12
* um (tt), 259 ohm a square and 9 ohm of contacts at this width
XRTP V1 CT VSS rppd w=8u l=1.27u b=0    ; 50 ohm typ
XRTN V1N CT VSS rppd w=8u l=1.55u b=0   ; 59 ohm typ: with the inner feeds' 3.9 mS, V1N sees 48 ohm as V1 does

* CENTRE TAP AT VDD/2
* The divider holds CT, and through the halves V1 and V1N, at VDD/2 with no DC through the
* termination. 3 kohm a side (0.2 mA) charges the tap's 10.8 pF with 16 ns at power-up,
* inside the start-up row's 200 ns, and is 60 times the termination, so it does not load it
XRU VDD CT VSS rppd w=1u l=11.3u b=0    ; 3 kohm
XRL CT VSS VSS rppd w=1u l=11.3u b=0    ; 3 kohm
* An unbalanced LO drives a common-mode current into CT. 10.8 pF is 7.8 ohm at 1.9 GHz,
* against the 5 pF floor below which a pin's return loss with the other pin terminated
* falls toward 10 dB
XCT1 CT VSS cap_cmim w=60u l=60u        ; 5.4 pF each
XCT2 CT VSS cap_cmim w=60u l=60u

.ends tripler_input_diff
