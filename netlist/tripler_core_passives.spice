.subckt tripler_core_passives V1 IOUT T0 T1 T2 T3 GN GP VBN VBP VDD VSS

* The core's own passives, left undrawn beside the drawn core.

* OUTER GATE COUPLING
* The coupling sets the outer gates' swing, which must reach their overdrive to cut each
* peak. With the kit's whole device model the gates carry about 165 fF (N) and 260 fF (P),
* which left 300 fF at 0.28 and 0.24 V of swing at tt; 500 fF brings back 0.33 and 0.29 V
* for about 30 fF more on V1, since each coupling sits in series with its gate. The gates
* get their DC from the replica bias through 20 kohm (tau near 15 ns, far below 1.9 GHz).
XCCN V1 GN cap_cmim w=18.26u l=18.26u          ; 500 fF, swing at GN near its overdrive
XCCP V1 GP cap_cmim w=18.26u l=18.26u          ; 500 fF, same for GP
XRBN VBN GN VSS rppd w=0.5u l=38.5u            ; 20 kohm DC feed
XRBP VBP GP VSS rppd w=0.5u l=38.5u            ; 20 kohm DC feed

* IOUT DC LEVEL
* C2 blocks DC at IOUT, so this divider holds it at VDD/2 (1 kohm, 0.3 mA).
XRU VDD IOUT VSS rppd w=1u l=7.7u              ; 2 kohm
XRL IOUT VSS VSS rppd w=1u l=7.7u              ; 2 kohm

* WEAK TIES, OPEN PINS READ CODE 8
XTIE0 T0 VSS VSS rhigh w=0.5u l=18.4u          ; 50 kohm
XTIE1 T1 VSS VSS rhigh w=0.5u l=18.4u
XTIE2 T2 VSS VSS rhigh w=0.5u l=18.4u
XTIE3 VDD T3 VSS rhigh w=0.5u l=18.4u

.ends tripler_core_passives
