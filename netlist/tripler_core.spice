.subckt tripler_core V1 IOUT T0 T1 T2 T3 GN GP VDD VSS

* Drawn in layout/tripler_core.py. Its couplings, DC feeds, IOUT divider and pin ties are
* undrawn and stand in tripler_core_passives; extraction supplies the wiring.

* OUTER PAIR
XMP3 pd GP VDD VDD sg13_lv_pmos w=150u l=0.13u ng=30   ; mirrors the VBP replica, 19.9 uA/um at tt
XMN6 nd GN VSS VSS sg13_lv_nmos w=90u l=0.13u ng=18    ; mirrors the VBN replica, 24.6 uA/um at tt

* BASE INNER PAIR AND ITS DRIVER
* The drivers see V1 directly, so V2 lags V1 by one gate delay only. A chain of
* pre-drivers put V2 half a period late at 2.2 GHz.
* The base is built from the bits' own cell, 8 units like bit 3, with its enables tied on,
* so that base and bits switch their fingers with one delay. An inverter driving P and N
* base fingers from one node turned them off 8 to 15 ps ahead of the bits (bit_delay).
XNPBA v2b V1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=16     ; NAND, fanout 2
XNPBB v2b VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=16    ; enable tied on, held off
XNNBA v2b V1 snb VSS sg13_lv_nmos w=8u l=0.13u ng=16
XNNBB snb VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
XRPBA spb VSS VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16    ; NOR, enable tied on
XRPBB v2bn V1 spb VDD sg13_lv_pmos w=16u l=0.13u ng=16
XRNBA v2bn V1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=16
XRNBB v2bn VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=16   ; held off
XMP4B IOUT v2b pd VDD sg13_lv_pmos w=16u l=0.13u ng=16    ; base, 8 units; inner P fingers are 1 um
XMN5B IOUT v2bn nd VSS sg13_lv_nmos w=8u l=0.13u ng=16   ; base, 8 units; inner N fingers are 0.5 um

* TRIM BITS
* Bit k is k units of two fingers each, so bit 0 splits about the centre line like the
* others. A NAND drives the P fingers and a NOR the N fingers, so a cleared bit holds both
* off with no switch in V2's path. Drivers scale with the bit, fanout 2 at every weight.

* BIT 0, 1 unit
XTP0 tb0 T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; static enable inverter
XTN0 tb0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP0A v2p0 V1 VDD VDD sg13_lv_pmos w=1.7u l=0.13u ng=2    ; NAND, fanout 2
XNP0B v2p0 T0 VDD VDD sg13_lv_pmos w=1.7u l=0.13u ng=2
XNN0A v2p0 V1 sn0 VSS sg13_lv_nmos w=1.7u l=0.13u ng=2   ; doubled for the stack
XNN0B sn0 T0 VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=2
XRP0A sp0 tb0 VDD VDD sg13_lv_pmos w=3.4u l=0.13u ng=2   ; NOR, doubled for the stack
XRP0B v2n0 V1 sp0 VDD sg13_lv_pmos w=3.4u l=0.13u ng=2
XRN0A v2n0 V1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XRN0B v2n0 tb0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XMP40 IOUT v2p0 pd VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; inner P fingers
XMN50 IOUT v2n0 nd VSS sg13_lv_nmos w=1u l=0.13u ng=2   ; inner N fingers

* BIT 1, 2 units
XTP1 tb1 T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XTN1 tb1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP1A v2p1 V1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=4
XNP1B v2p1 T1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=4
XNN1A v2p1 V1 sn1 VSS sg13_lv_nmos w=2.8u l=0.13u ng=4
XNN1B sn1 T1 VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=4
XRP1A sp1 tb1 VDD VDD sg13_lv_pmos w=5.6u l=0.13u ng=4
XRP1B v2n1 V1 sp1 VDD sg13_lv_pmos w=5.6u l=0.13u ng=4
XRN1A v2n1 V1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=4
XRN1B v2n1 tb1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=4
XMP41 IOUT v2p1 pd VDD sg13_lv_pmos w=4u l=0.13u ng=4
XMN51 IOUT v2n1 nd VSS sg13_lv_nmos w=2u l=0.13u ng=4

* BIT 2, 4 units
XTP2 tb2 T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XTN2 tb2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP2A v2p2 V1 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8
XNP2B v2p2 T2 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8
XNN2A v2p2 V1 sn2 VSS sg13_lv_nmos w=4.8u l=0.13u ng=8
XNN2B sn2 T2 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=8
XRP2A sp2 tb2 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8
XRP2B v2n2 V1 sp2 VDD sg13_lv_pmos w=9.6u l=0.13u ng=8
XRN2A v2n2 V1 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XRN2B v2n2 tb2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XMP42 IOUT v2p2 pd VDD sg13_lv_pmos w=8u l=0.13u ng=8
XMN52 IOUT v2n2 nd VSS sg13_lv_nmos w=4u l=0.13u ng=8

* BIT 3, 8 units
XTP3 tb3 T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XTN3 tb3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNP3A v2p3 V1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=16
XNP3B v2p3 T3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=16
XNN3A v2p3 V1 sn3 VSS sg13_lv_nmos w=8u l=0.13u ng=16
XNN3B sn3 T3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
XRP3A sp3 tb3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
XRP3B v2n3 V1 sp3 VDD sg13_lv_pmos w=16u l=0.13u ng=16
XRN3A v2n3 V1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=16
XRN3B v2n3 tb3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=16
XMP43 IOUT v2p3 pd VDD sg13_lv_pmos w=16u l=0.13u ng=16
XMN53 IOUT v2n3 nd VSS sg13_lv_nmos w=8u l=0.13u ng=16
.ends tripler_core
