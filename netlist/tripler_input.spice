* tripler_input
.subckt tripler_input RFIN V1 VDD VSS

* COUPLING CAPACITOR
* Bottom plates (Metal5, MINUS) face RFIN so their substrate capacitance loads the 50 ohm
* source and stays out of the shunt budget at V1; the top plates shield V1 from the substrate
XC1 V1 RFIN cap_cmim w=60u l=60u      ; four 5.4 pF tiles, 21.6 pF drawn, 19.4 pF at cap bcs
XC2 V1 RFIN cap_cmim w=60u l=60u
XC3 V1 RFIN cap_cmim w=60u l=60u
XC4 V1 RFIN cap_cmim w=60u l=60u
Cplate RFIN VSS 0.16p                 ; bottom-plate estimate, 14400 um2 of Metal5 at ~9 aF/um2 plus fringe

* TERMINATION DIVIDER
* 100 ohm each: 50 ohm to AC ground and V1 at VDD/2. They carry 6 mA DC at tt and 9 mA at
* ff_cold (bcs, cold, 1.32 V), plus the signal; 6 um keeps that under 1.6 mA/um rms against
* rsil's 2 mA/um
XR1 VDD V1 VSS rsil w=6u l=84.7u b=0  ; 100 ohm typ
XR2 V1 VSS VSS rsil w=6u l=84.7u b=0  ; 100 ohm typ

* WIRE ESTIMATES
Cwire_v1 V1 VSS 20f                   ; wire estimate, V1 to the core
Cwire_rfin RFIN VSS 10f               ; wire estimate, pad to C1

.ends tripler_input
