.subckt tripler_hpf IN OUT VSS

* T SECTION
XC2 IN MIDDLE cap_cmim w=38u l=38u                         ; 2.17 pF
XL1 MIDDLE VSS hpf_inductor l=0.875n
XC3 MIDDLE OUT cap_cmim w=29u l=29u                        ; 1.26 pF

* PLATE PARASITICS (ESTIMATES)
CP2 MIDDLE VSS 17f                                         ; bottom plate of C2
CP3 MIDDLE VSS 11f                                         ; bottom plate of C3

* WIRE ESTIMATES
CW1 IN VSS 10f
CW2 MIDDLE VSS 15f
CW3 OUT VSS 10f
.ends tripler_hpf
