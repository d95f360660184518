* tripler_inductor
.subckt tripler_inductor A B

* The kit has no inductor model, so this lumped model stands for the filter's shunt coil until
* it is drawn; it stays a schematic in every configuration.
L1 A SERIES 1.10n                  ; shunt resonance near 5.7 GHz with the buffer's input
R1 SERIES B 5.702 tc1=3.5e-3        ; Q 8 at 6.6 GHz and 27 C, tc1 of the kit's metal

.ends tripler_inductor
