"""Decks of the model bench: the block simulations that the model is fitted to, and the model's own runs."""

import math
from pathlib import Path

from .capture import MAX_STEP, ROOT, SUPPLY, _environment, source_amplitude, trim_sources

EDGE = 20e-12               # amplitude and code steps

# Probes of the characterisation run, in the order written to its capture
PROBES = ("v(V1)", "v(xcore.v2b)", "v(IOUT)", "i(VPV1)", "i(VPIO)", "v(BIN)", "v(RFOUT)")
CAPTURE = "characterisation.txt"


def _pwl(times, values):
    return ", ".join(f"{t:.12g}, {v:.12g}" for t, v in zip(times, values))


def stepped_lo(steps, stop):
    """Breakpoints (times, amplitudes, phases) of an LO stepped at [(t, f0, pin_dbm), ...] from t = 0.

    The phase is the integral of the frequency, so the tone stays continuous where its
    frequency steps; between steps it is linear, so PWL points at the steps are exact. The
    amplitude moves to each new level over one 20 ps edge.
    """
    if not steps or steps[0][0] != 0:
        raise ValueError("the LO's steps must start at time 0")
    times, amplitudes, phases = [], [], []
    phase, last = 0.0, 0.0
    frequency = steps[0][1]
    for t, f0, pin_dbm in steps:
        phase += 2 * math.pi * frequency * (t - last)
        if times:
            times.append(t)
            amplitudes.append(amplitudes[-1])
            phases.append(phase)
        frequency = f0
        phase += 2 * math.pi * frequency * (EDGE if times else 0)
        times.append(t + EDGE if times else 0.0)
        amplitudes.append(source_amplitude(pin_dbm))
        phases.append(phase)
        last = times[-1]
    times.append(stop)
    amplitudes.append(amplitudes[-1])
    phases.append(phase + 2 * math.pi * frequency * (stop - last))
    return times, amplitudes, phases


def characterisation_deck(path, codes, conditions, warmup=20e-9, dwell=3e-9, injection=((0.3e-3, 5.9e9), (0.3e-3, 7.3e9)),
                          header=None, netlist=None):
    """The tripler's blocks as transistors, with probes for the fit, stepped through codes and LO conditions.

    Each code holds each (f0, pin_dbm) condition for one dwell. The core's current into
    the filter and at V1 is read through zero-volt probes. Two small tones injected at
    IOUT, at no harmonic of the LO, move IOUT apart from V1 and V2, so that the fit can
    tell IOUT's own conductance and capacitance from the core's transfer.

    Returns the windows [(code, f0, pin_dbm, t_start, t_end)] and the stop time.
    """
    windows, schedule, steps = [], [(0.0, 8)], [(0.0, *conditions[0])]
    t = warmup
    for code in codes:
        schedule.append((t, code))
        for f0, pin_dbm in conditions:
            steps.append((t, f0, pin_dbm))
            windows.append((code, f0, pin_dbm, t, t + dwell))
            t += dwell
    stop = t
    times, amplitudes, phases = stepped_lo(steps, stop)
    tones = " + ".join(f"{a:.6g}*sin({2 * math.pi * f:.12g}*time)" for a, f in injection)
    lines = ["* tripler blocks as transistors, probed for the model's fit",
             *_includes(header, netlist),
             *SUPPLY,
             "* STEPPED LO FROM 50 OHM",
             f"Bsrc src 0 V = pwl(time, {_pwl(times, amplitudes)}) * sin(pwl(time, {_pwl(times, phases)}))",
             "Rsrc src RFIN 50",
             "Rload RFOUT 0 50",
             "* TRIM PINS",
             *trim_sources(schedule),
             "* BLOCKS, AS IN THE TRIPLER'S TOP, WITH PROBES AT V1 AND IOUT",
             "XINPUT RFIN V1I VDD 0 tripler_input",
             "VPV1 V1I V1 0",
             "XBIAS VBN VBP VBPB VDD 0 tripler_bias",
             "XCORE V1 IOUTC T0 T1 T2 T3 GN GP VDD 0 tripler_core",
             "XCOREP V1 IOUTC T0 T1 T2 T3 GN GP VBN VBP VDD 0 tripler_core_passives",
             "VPIO IOUTC IOUT 0",
             "XHPF IOUT BIN MIDDLE 0 tripler_hpf",
             "XL MIDDLE 0 tripler_inductor",
             "XBUFFER BIN BIN RFOUT VBPB VDD 0 tripler_buffer",
             "XWIRES RFIN V1 GN GP IOUT MIDDLE BIN RFOUT VBN VBP VBPB 0 tripler_wires",
             "XDECAP1 VDD 0 tripler_decap",
             "XDECAP2 VDD 0 tripler_decap",
             "* TEST TONES INTO IOUT",
             f"Binj 0 IOUT I = {tones}",
             f".save {' '.join(PROBES)}",
             ".control",
             f"tran 1p {stop:.12g} 0 {MAX_STEP * 1e12:g}p",
             f"linearize {' '.join(PROBES)}",
             f"wrdata {CAPTURE} {' '.join(PROBES)}",
             ".endc",
             ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return windows, stop


def _includes(header, netlist):
    # the top's file also holds the wires between blocks
    return [f".include {header or _environment('SIGNOFF_HEADER')}", f".include {netlist or _environment('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'netlist' / 'tripler.spice'}"]


def small_signal_deck(path, start=1e9, stop=10e9, points=37, header=None, netlist=None):
    """Y parameters of the input block and the filter, and the buffer's input and gain, at the operating point.

    Each port is held by a source with its DC level; the second copy of each block takes
    the AC drive at its other port. The buffer is driven through a large bench capacitor
    so that its self-bias sets BIN's DC, and it drives 50 ohm.
    """
    ports = [("in", "XIN{k} P1{k} P2{k} VDD 0 tripler_input", ("0", "{vdd/2}")),
             ("hpf", "XHPF{k} P1{k} P2{k} M{k} 0 tripler_hpf\nXL{k} M{k} 0 tripler_inductor", ("0", "0"))]
    # the wires between blocks as the top loads them, each counted once: BIN's with the filter
    wires = {"in": "XW{k} P1{k} P2{k} 0 0 0 0 0 0 0 0 0 0 tripler_wires",
             "hpf": "XW{k} 0 0 0 0 P1{k} M{k} P2{k} 0 0 0 0 0 tripler_wires"}
    lines = ["* small-signal sweeps of the input block, the filter and the buffer for the model's fit",
             *_includes(header, netlist),
             "Vdd VDD 0 {vdd}",
             "XBIAS VBN VBP VBPB VDD 0 tripler_bias"]
    saves = []
    for name, instance, levels in ports:
        for k, driven in ((f"{name}a", 1), (f"{name}b", 2)):
            lines += [instance.format(k=k), wires[name].format(k=k)]
            for port in (1, 2):
                ac = " AC 1" if port == driven else ""
                lines.append(f"VP{port}{k} P{port}{k} 0 DC {levels[port - 1]}{ac}")
                saves.append(f"i(VP{port}{k})")
    lines += ["* BUFFER",
              "VBUF SRC 0 DC 0 AC 1",
              "CBIG SRC BSENSE 1n",
              "VSENSE BSENSE BIN 0",
              "XBUF BIN BIN RFOUT VBPB VDD 0 tripler_buffer",
              "RLOAD RFOUT 0 50",
              "XW 0 0 0 0 0 0 0 RFOUT 0 0 0 0 tripler_wires"]
    saves += ["i(VSENSE)", "v(BIN)", "v(RFOUT)"]
    columns = " ".join(f"real({probe}) imag({probe})" for probe in saves)
    lines += [".control",
              f"ac lin {points} {start:.12g} {stop:.12g}",
              f"wrdata small_signal.txt {columns}",
              ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return saves


def model_deck(path, cards, instances, stop, osdi):
    """Copies of the model side by side, each from 50 ohm into 50 ohm.

    cards maps a card's name to its .model text; instances lists (label, card name, f0,
    pin_dbm). Returns the saved vectors, one an instance, in order.
    """
    lines = [f"* tripler model, {len(instances)} copies"]
    lines += [card.rstrip() for card in cards.values()]
    saves = []
    for label, card, f0, pin_dbm in instances:
        if card not in cards:
            raise ValueError(f"instance {label}: no card {card}")
        lines += [f"Vin_{label} src_{label} 0 SIN(0 {source_amplitude(pin_dbm):.6g} {f0:.12g})",
                  f"Rsrc_{label} src_{label} rfin_{label} 50",
                  f"N_{label} rfin_{label} rfout_{label} 0 {card}",
                  f"Rload_{label} rfout_{label} 0 50"]
        saves.append(f"v(rfout_{label})")
    lines += [".option method=gear reltol=1e-4", f".save {' '.join(saves)}", ".control", f"pre_osdi {osdi}",
              f"tran 1p {stop:.12g} 0 {MAX_STEP * 1e12:g}p", f"wrdata model_capture.txt {' '.join(saves)}", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return saves
