* tripler_decap
.subckt tripler_decap VDD VSS

* The top places two instances: one at R1's VDD end in the input block, one between the core
* and the buffer. Two together give 161 pF, and their damping resistors in parallel give 3 ohm.

* UNDAMPED SHARE
* L = 1 um keeps the gate poly short across each 5 um finger; the channel's distributed
* resistance, which the quasi-static model leaves out, grows as L squared and keeps L from growing
XM1 VSS VDD VSS VSS sg13_lv_nmos w=4000u l=1u ng=800 as=0 ad=0   ; 50 pF at 12.6 fF/um2

* DAMPED SHARE
* Damps the resonance of the decap with the 1 nH supply feed near 0.4 GHz
XR1 VDD damped VSS rsil w=5u l=3u b=0                             ; 6 ohm
XM2 VSS damped VSS VSS sg13_lv_nmos w=2400u l=1u ng=480 as=0 ad=0 ; 30 pF

.ends tripler_decap
