.subckt hpf_inductor A B l=1n
L1 A M {l}
R1 M B {6.2832*6.6e9*l/8} tc1=3.5e-3                       ; Q 8 at 6.6 GHz and 27 C
.ends hpf_inductor
