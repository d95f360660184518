# alrey-tripler

alrey-tripler is a hard-macro CMOS frequency tripler on IHP SG13G2 for a 5.7 to 7.2 GHz
synthesizer. It takes a 1.9 to 2.4 GHz LO tone at +3 dBm from a 50 ohm source and delivers its
third harmonic into a 50 ohm load. The fundamental is cut on chip by a third-harmonic
enhanced combiner (You Zheng and Carlos E. Saavedra, "A Broadband CMOS Frequency Tripler Using
a Third-Harmonic Enhanced Technique", IEEE Journal of Solid-State Circuits, 2007, sections II
and III) and by a T high-pass filter. A 4-bit static trim sets the depth of the combiner's
cuts, and the Python procedure in `tripler/trim.py` picks its code. Every device is an sg13_lv
transistor or a kit passive, except the filter's inductor, which is a lumped model with Q = 8
because the kit has none.

```
 VDD ──┬─────────── tripler_decap x2 (161 pF, 3 ohm damping) ──────────────────────┐
       R1 rsil      tripler_bias: VBN VBP (outer pair) VBPB (buffer PMOS)          │
RFIN ─┤C1├── V1 ──┬── drivers: base inverter + NAND/NOR per trim bit ── V2[k]      │
       R2 rsil    │   (T0..T3 enable bits of 1, 2, 4, 8 units)                     │
 VSS ──┘          ├── 300 fF ── MP3 (VBP) ─ MP4[k] ─ IOUT ─ MN5[k] ─ MN6 (VBN)     │
                  │                                   │    rppd divider to VDD/2   │
                  │                        IOUT ┤C2├─┬─┤C3├── BIN ── tripler_buffer ── RFOUT
                  │                                  L 1.2 nH, Q 8                 (MN7 self-biased,
                  │                                  to VSS                        MP8 from VBPB)
```

## Results

<!-- results: begin -->
<!-- results: end -->

Rows marked missed stand in `signoff/pending` with their reason. The model row has no bench
yet.

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | LO input, 50 ohm, AC-coupled, 1.9 to 2.4 GHz at +3 dBm |
| RFOUT | out | third harmonic into 50 ohm, AC-coupled |
| T0..T3 | in | static trim code, T0 the LSB; open pins read code 8 (T3 tied high, the rest low, 50 kohm) |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |

## Blocks

| block | file | contents |
|---|---|---|
| tripler_input | netlist/tripler_input.spice | C1 21.6 pF cap_cmim, R1 and R2 rsil of 100 ohm (50 ohm termination, V1 at VDD/2) |
| tripler_bias | netlist/tripler_bias.spice | rppd-fed diode replicas for VBN, VBP and VBPB, one stable state |
| tripler_core | netlist/tripler_core.spice | drivers, trim fingers, the stacked inverter pair, IOUT's DC divider |
| tripler_hpf | netlist/tripler_hpf.spice, models/inductor.spice | T high-pass: C2 2.17 pF, L 1.2 nH (Q 8 at 6.6 GHz, 27 C), C3 1.26 pF |
| tripler_buffer | netlist/tripler_buffer.spice | MN7 self-biased through Rfb, MP8 AC-coupled and biased from VBPB, C4 6.9 pF to RFOUT |
| tripler_decap | netlist/tripler_decap.spice | 80 pF of sg13_lv MOS, 30 pF of it behind 6 ohm; two instances |
| tripler | netlist/tripler.spice | the top, included by the testbenches |

The trim only touches the inner pair of the combiner. Each bit drives its own fingers through
a NAND (PMOS fingers) and a NOR (NMOS fingers) from V1, so a cleared bit holds its fingers off
with no switch in V2's path.

## Signal budget per corner

SIGNAL_BUDGET

## Commands

Run the tripler at the typical corner, code 8, 2.2 GHz, and print its output spectrum:

    make tripler

Run the tests and the whole sign-off (the command CI runs):

    make test

`make tables` prints the sg13_lv device tables at every corner, `make readme` renews the
results table above from the last whole run, and `make plots` draws the figures in doc/img.

## Tools

- `signoff`, the sign-off command, installed on the machine. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on the
  pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (PSP models through OSDI).
- Python 3.11 with numpy, matplotlib and pytest.

## What does not apply

The tripler has no logic. The trim pins are static levels held by the host (fuses or a
register), and nothing is clocked, so the logic checks of the specification (a self-checking
bench, a reset test in Icarus, the OpenROAD flow and its slack) have nothing to judge.

## Notes

- doc/design_review.rst: the review findings, their fixes and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
- doc/device_tables.rst: the sg13_lv tables that size the devices.
