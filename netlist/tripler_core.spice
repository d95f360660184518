.subckt tripler_core V1 IOUT T0 T1 T2 T3 VBN VBP VDD VSS

* OUTER PAIR
* 300 fF couples V1 onto the outer gates so that their swing (0.25 V peak at tt)
* is near their overdrive, which makes the cut at each peak. The gates get their
* DC from the replica bias through 20 kohm (tau near 11 ns, far below 1.9 GHz).
XCCN V1 gn cap_cmim w=14.2u l=14.2u            ; 300 fF, swing at gn near its overdrive
XCCP V1 gp cap_cmim w=14.2u l=14.2u            ; 300 fF, same for gp
XRBN VBN gn VSS rppd w=0.5u l=38.5u            ; 20 kohm DC feed
XRBP VBP gp VSS rppd w=0.5u l=38.5u            ; 20 kohm DC feed
XMP3 pd gp VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30   ; 16 uA/um from VBP, 2.4 mA at the crossing
XMN6 nd gn VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18    ; 20 uA/um from VBN, 1.8 mA at the crossing

* BASE INNER PAIR AND ITS DRIVER
* The drivers see V1 directly, so V2 lags V1 by one gate delay only. A chain of
* pre-drivers put V2 half a period late at 2.2 GHz.
XDPB v2b V1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2     ; fanout 2 into the base fingers
XDNB v2b V1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP4B IOUT v2b pd VDD sg13_lv_pmos w=8u l=0.13u ng=4   ; base, 4 units of 2 um
XMN5B IOUT v2b nd VSS sg13_lv_nmos w=4u l=0.13u ng=4   ; base, 4 units of 1 um

* TRIM FINGERS, BINARY WEIGHTED
XBIT0 V1 IOUT T0 pd nd VDD VSS tripler_core_bit k=1
XBIT1 V1 IOUT T1 pd nd VDD VSS tripler_core_bit k=2
XBIT2 V1 IOUT T2 pd nd VDD VSS tripler_core_bit k=4
XBIT3 V1 IOUT T3 pd nd VDD VSS tripler_core_bit k=8

* WEAK TIES, OPEN PINS READ CODE 8
XTIE0 T0 VSS VSS rhigh w=0.5u l=18.4u          ; 50 kohm
XTIE1 T1 VSS VSS rhigh w=0.5u l=18.4u
XTIE2 T2 VSS VSS rhigh w=0.5u l=18.4u
XTIE3 VDD T3 VSS rhigh w=0.5u l=18.4u

* IOUT DC LEVEL
* C2 blocks DC at IOUT, so this divider holds it at VDD/2 (1 kohm, 0.3 mA).
XRU VDD IOUT VSS rppd w=1u l=7.7u              ; 2 kohm
XRL IOUT VSS VSS rppd w=1u l=7.7u              ; 2 kohm

* WIRE ESTIMATES
CW1 V1 VSS 10f
CW2 gn VSS 5f
CW3 gp VSS 5f
CW4 pd VSS 15f
CW5 nd VSS 15f
CW6 IOUT VSS 25f
CW7 v2b VSS 5f
.ends tripler_core

* One trim bit: a NAND drives the P fingers and a NOR the N fingers, so that a
* cleared bit holds both off with no switch in the V2 path.
.subckt tripler_core_bit V1 IOUT T pd nd VDD VSS k=1
XTP tb T VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XTN tb T VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* NAND TO THE P FINGERS
XNP1 gpk V1 VDD VDD sg13_lv_pmos w={k*1u} l=0.13u ng={k}       ; fanout 2
XNP2 gpk T VDD VDD sg13_lv_pmos w={k*1u} l=0.13u ng={k}
XNN1 gpk V1 x1 VSS sg13_lv_nmos w={k*1u} l=0.13u ng={k}        ; doubled for the stack
XNN2 x1 T VSS VSS sg13_lv_nmos w={k*1u} l=0.13u ng={k}

* NOR TO THE N FINGERS
XRP1 y1 tb VDD VDD sg13_lv_pmos w={k*2u} l=0.13u ng={k}        ; doubled for the stack
XRP2 gnk V1 y1 VDD sg13_lv_pmos w={k*2u} l=0.13u ng={k}
XRN1 gnk V1 VSS VSS sg13_lv_nmos w={k*0.5u} l=0.13u ng={k}
XRN2 gnk tb VSS VSS sg13_lv_nmos w={k*0.5u} l=0.13u ng={k}

* FINGERS
XMP4 IOUT gpk pd VDD sg13_lv_pmos w={k*2u} l=0.13u ng={k}
XMN5 IOUT gnk nd VSS sg13_lv_nmos w={k*1u} l=0.13u ng={k}
CWP gpk VSS 3f
CWN gnk VSS 3f
.ends tripler_core_bit
