* tripler_hpf
.subckt tripler_hpf IN OUT MIDDLE VSS

* T SECTION
* The shunt inductor is a block of its own (tripler_inductor) from MIDDLE to VSS. Both bottom
* plates face MIDDLE, where the inductor tunes their capacitance out.
* L trades the third harmonic at 5.7 GHz against the cut of the fundamental at 2.4 GHz.
* With every block extracted and the devices' whole capacitance, 1.10 nH holds -8.9 dBm of
* third harmonic at sf_hot, 1.9 GHz, and 11.8 dB of fundamental suppression at fs_hot,
* 2.4 GHz; 1.05 nH took the first to -9.7 dBm for 12.7 dB, and 1.15 nH left the second at
* 10.9 dB. 0.875 nH left 5.7 GHz 4 dB short at sf_hot and ss_cold.
XC2 IN MIDDLE cap_cmim w=38u l=38u                ; 2.17 pF, IOUT tau stays near 0.9 ns with the core's divider
XC3 OUT MIDDLE cap_cmim w=29u l=29u               ; 1.26 pF, part of BIN's bias tau

.ends tripler_hpf
