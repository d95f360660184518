.subckt hpf_inductor A B l=1n
L1 A SERIES {l}
R1 SERIES B {2*3.14159265*6.6e9*l/8} tc1=3.5e-3   ; Q 8 at 6.6 GHz and 27 C, tc1 of the kit's metal
.ends hpf_inductor
