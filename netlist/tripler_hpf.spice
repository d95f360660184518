* tripler_hpf
.subckt tripler_hpf IN OUT MIDDLE VSS

* T SECTION
* The shunt inductor is a block of its own (tripler_inductor) from MIDDLE to VSS. Both bottom
* plates face MIDDLE, where the inductor tunes their capacitance out.
* L trades the third harmonic at 5.7 GHz against the cut of the fundamental at 2.4 GHz.
* With the real core and buffer, 1.15 nH holds -9 dBm of third harmonic at sf_hot, 1.9 GHz,
* and 13 dB of fundamental suppression at fs_hot, 2.4 GHz, core extracted; 1.1 nH took
* the first to -9.1 dBm and 1.2 nH left the second at 12.4 dB. 0.875 nH left 5.7 GHz 4 dB
* short at sf_hot and ss_cold.
XC2 IN MIDDLE cap_cmim w=38u l=38u                ; 2.17 pF, IOUT tau stays near 0.9 ns with the core's divider
XC3 OUT MIDDLE cap_cmim w=29u l=29u               ; 1.26 pF, part of BIN's bias tau

.ends tripler_hpf
