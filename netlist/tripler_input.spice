* tripler_input
.subckt tripler_input RFIN V1 VDD VSS

* COUPLING CAPACITOR
* Bottom plates (Metal5, MINUS) face RFIN and the top plates shield V1 from the substrate.
* The plates' substrate capacitance costs the return loss about as much at RFIN as at V1:
* 1.8 dB at ff_cold, code 15, 2.4 GHz, or 0.1 dB for each 10 fF
XC1 V1 RFIN cap_cmim w=60u l=60u      ; four 5.4 pF tiles, 21.6 pF drawn, 19.4 pF at cap bcs
XC2 V1 RFIN cap_cmim w=60u l=60u
XC3 V1 RFIN cap_cmim w=60u l=60u
XC4 V1 RFIN cap_cmim w=60u l=60u

* TERMINATION DIVIDER
* rppd holds the termination at 49.8 to 60.5 ohm over the locked corners, where rsil spanned
* 36.8 to 67.3 ohm, and its body adds 3 fF at V1 against rsil's 50 fF. Each arm carries 5.5 mA
* DC at tt and 6.6 mA at ff_cold plus the signal, 7.3 mA rms at most; 8 um keeps that at
* 0.9 mA/um against rppd's 1.2 mA/um (SG13G2 process specification, Rppd)
XR1 VDD V1 VSS rppd w=8u l=3.12u b=0  ; 110 ohm typ; 55 ohm is ff_cold's best return loss at code 15
XR2 V1 VSS VSS rppd w=8u l=3.12u b=0  ; 110 ohm typ

.ends tripler_input
