"""ngspice back end: the bench fixture around the tripler, its run and its capture."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .harmonics import CaptureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
EDGE = 20e-12               # trim pin edges
CAPTURE = "capture.txt"
# The combiner's own current, read by a zero-volt probe between the core's IOUT and the filter
COMBINER = "i(v.xdut.vcombiner)"
# The supply fixture of every bench: {vdd} through 1 nH in series with 0.5 ohm
SUPPLY = ("* SUPPLY", "Vdd vsup 0 {vdd}", "Lsup vsup vddl 1n", "Rsup vddl VDD 0.5")
FAILURE = re.compile(r"error|doAnalyses|timestep too small", re.IGNORECASE)
# The transient's largest step, 50 points a period of the third harmonic. Against 2 ps it reads
# every harmonic a little low, most the highest (at tt, 2.2 GHz: H1 +0.02, H3 -0.06, H5 -0.15
# dB), so the third harmonic's leads over H1 and H2 read 0.05 to 0.08 dB low, and it takes 43%
# less time
MAX_STEP = 3e-12
# What compares the tones of one capture with each other (the procedure's codes, sidebands with
# their carrier, a tone with its own final level) steps at most 4 ps, which damps them alike
COMPARISON_STEP = 4e-12


class SimulationError(RuntimeError):
    """ngspice failed, or left no usable output."""


# THE TOPS
# A top is driven by name, its file netlist/NAME.spice. Each of its LO pins is fed from its own
# source through 50 ohm; a second pin is driven in anti-phase. An imbalance (phase_deg, gain_db)
# is split evenly between the two pins: the N pin's phase less the P pin's is 180 + phase_deg,
# and the P pin's amplitude is gain_db over the N pin's.
@dataclass(frozen=True)
class Pin:
    source: str             # the voltage source, Vin
    node: str               # the source's open-circuit node, src
    port: str               # the top's pin, RFIN
    tag: str                # the pin in figure names: "" for a top's only pin
    phase_deg: float        # nominal phase of its drive
    share: float            # share of the imbalance: its phase is phase_deg + share * phase,
                            # its amplitude share * gain dB below the balanced one


TOPS = {"tripler": (Pin("Vin", "src", "RFIN", "", 0.0, 0.0),),
        "tripler_diff": (Pin("VinP", "srcp", "RFINP", "p", 0.0, -0.5),
                         Pin("VinN", "srcn", "RFINN", "n", 180.0, 0.5))}


def add_top_argument(parser):
    """A bench's --top option: the top it runs, by name, the single-ended one by default."""
    parser.add_argument("--top", default="tripler", choices=sorted(TOPS), help="the top, by name")


def pins(top="tripler"):
    """The LO pins of a top, by its name."""
    if top not in TOPS:
        raise ValueError(f"unknown top {top!r}: one of {', '.join(TOPS)}")
    return TOPS[top]


def top_saves(saves, top="tripler"):
    """The saves of a top: v(src) and v(RFIN), the single-ended names, stand for each pin's."""
    mapped = []
    for name in saves:
        if name == "v(src)":
            mapped += [f"v({pin.node})" for pin in pins(top)]
        elif name == "v(RFIN)":
            mapped += [f"v({pin.port})" for pin in pins(top)]
        else:
            mapped.append(name)
    return tuple(mapped)


def pin_drives(top, pin_dbm=3.0, imbalance=(0.0, 0.0)):
    """(pin, peak open-circuit volts, phase in degrees) of each LO pin, each pin pin_dbm available."""
    phase, gain = imbalance
    if len(pins(top)) == 1 and (phase or gain):
        raise ValueError(f"{top} has one LO pin: an imbalance needs two")
    amplitude = source_amplitude(pin_dbm)
    return [(pin, amplitude * 10 ** (-pin.share * gain / 20), pin.phase_deg + pin.share * phase)
            for pin in pins(top)]


def source_amplitude(pin_dbm, source_ohm=50.0):
    """Open-circuit peak volts of a source that makes pin_dbm available."""
    return 2 * math.sqrt(2 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set; run under the sign-off command")
    return value


def trim_sources(code_schedule, ramp=None):
    """VT0..VT3 lines: levels 0 or vdd, 20 ps edges, T0 the LSB.

    code_schedule is a code, or [(time, code), ...] starting at time 0. With ramp, the pins
    set high at time 0 rise from 0 with the supply, over that time, and the code changes after it.
    """
    if isinstance(code_schedule, int):
        code_schedule = [(0.0, code_schedule)]
    times = [time for time, _ in code_schedule]
    if not times or times[0] != 0:
        raise ValueError("code schedule must start at time 0")
    if any(later - earlier < EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("code changes must be at least one 20 ps edge apart")
    if any(code not in range(16) for _, code in code_schedule):
        raise ValueError("codes must be 0..15")
    if ramp is not None and (ramp < EDGE or any(time < ramp + EDGE for time in times[1:])):
        raise ValueError("a supply ramp of at least 20 ps, and the code changes after it")
    lines = []
    for bit in range(4):
        levels = ["{vdd}" if code >> bit & 1 else "0" for _, code in code_schedule]
        if ramp is not None and levels[0] != "0":
            points = ["0 0", f"{ramp:.12g} {levels[0]}"]
        else:
            points = [f"0 {levels[0]}"]
        for time, before, after in zip(times[1:], levels, levels[1:]):
            if after != before:
                points += [f"{time:.12g} {before}", f"{time + EDGE:.12g} {after}"]
        lines.append(f"VT{bit} T{bit} 0 PWL({' '.join(points)})")
    return lines


def write_deck(path, stop, code_schedule, f0, pin_dbm=3.0, extra_lines=(), saves=("v(RFOUT)",),
               header=None, netlist=None, top_file=None, source=None, top="tripler", imbalance=(0.0, 0.0),
               ramp=None, max_step=MAX_STEP):
    """Deck of a top, by name, in its fixture.

    With a stop time the .control block runs the transient and writes the saves, named as
    top_saves names them, to capture.txt; extra_lines follow inside .control (other analyses,
    prints). top_file replaces the top's own file (the probed copy). source, in place of the
    sine, is the waveform of the only pin as text, or a function of the peak volts and the
    phase in degrees that gives each pin's. With ramp, the supply and the trim pins set high
    rise from 0 to {vdd} in that time.
    """
    drives = pin_drives(top, pin_dbm, imbalance)
    saves = top_saves(saves, top)
    includes = [header or _environment("SIGNOFF_HEADER"),
                netlist or _environment("SIGNOFF_NETLIST"),
                top_file or ROOT / "netlist" / f"{top}.spice"]
    if len(drives) == 1:
        title = f"* tripler in its fixture, {f0:.6g} Hz, {pin_dbm:g} dBm available"
    else:
        title = (f"* {top} in its fixture, {f0:.6g} Hz, {pin_dbm:g} dBm available a pin, the pins "
                 f"{180 + imbalance[0]:g} degrees and {imbalance[1]:g} dB apart")
    supply = list(SUPPLY)
    if ramp is not None:
        supply[:2] = ["* SUPPLY RAMP", f"Vdd vsup 0 PWL(0 0 {ramp:.12g} {{vdd}})"]
    lines = [title,
             *(f".include {include}" for include in includes),
             *supply,
             "* SOURCE AND LOAD" if len(drives) == 1 else "* SOURCES AND LOAD"]
    for pin, amplitude, phase in drives:
        if callable(source):
            waveform = source(amplitude, phase)
        elif source is not None and len(drives) == 1:
            waveform = source
        elif source is not None:
            raise ValueError(f"{top} has two LO pins: give the source as a function of volts and phase")
        elif len(drives) == 1:
            waveform = f"SIN(0 {amplitude:.6g} {f0:.12g})"
        else:
            waveform = f"SIN(0 {amplitude:.6g} {f0:.12g} 0 0 {phase:.12g})"
        ac = f"AC 1 {pin.phase_deg:g}" if pin.phase_deg else "AC 1"
        lines += [f"{pin.source} {pin.node} 0 {waveform} {ac}", f"Rsrc{pin.tag.upper()} {pin.node} {pin.port} 50"]
    lines += ["Rload RFOUT 0 50",
              "* TRIM PINS",
              *trim_sources(code_schedule, ramp),
              f"Xdut {' '.join(pin.port for pin, _, _ in drives)} RFOUT T0 T1 T2 T3 VDD 0 {top}",
              *([f".save {' '.join(saves)}"] if saves else []),
              ".control"]
    if stop is not None:
        # the fourth field is the maximum step; the third, tstart, stays 0
        lines += [f"tran 1p {stop:.12g} 0 {max_step * 1e12:g}p", f"wrdata {CAPTURE} {' '.join(saves)}"]
    lines += [*extra_lines, ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def probed_top(folder, top="tripler"):
    """A copy of a top, by name, with a zero-volt probe between the core's IOUT and the filter's input.

    It is made from the top itself at every run, so that a change to the top reaches the probed
    copy too. The probe reads the combiner's own current as COMBINER.
    """
    text = (ROOT / "netlist" / f"{top}.spice").read_text()
    found = list(re.finditer(r"(?im)^(XHPF\s+)IOUT(\s)", text))
    if len(found) != 1:
        raise SimulationError(f"the top has {len(found)} filter instances on IOUT, not one, to probe")
    at = found[0]
    text = (text[:at.start()] + "Vcombiner IOUT IOUT_FILTER 0\n" + at.group(1) + "IOUT_FILTER" + at.group(2)
            + text[at.end():])
    path = Path(folder) / f"{top}_probed.spice"
    path.write_text(text)
    return path


def run_ngspice(deck, log, outputs=()):
    """Run ngspice in the deck's folder; raise SimulationError on any sign of failure."""
    deck, log = Path(deck).resolve(), Path(log).resolve()
    for name in outputs:
        (deck.parent / name).unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck), "-o", str(log)], cwd=deck.parent,
                                capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from None
    problems = [f"exit code {result.returncode}"] if result.returncode else []
    text = log.read_text(errors="replace") if log.exists() else ""
    if not text:
        problems.append("no log")
    problems += [line.strip() for line in (text + result.stderr).splitlines() if FAILURE.search(line)]
    for name in outputs:
        output = deck.parent / name
        if not output.exists() or output.stat().st_size == 0:
            problems.append(f"no output {name}")
    if problems:
        raise SimulationError(f"{deck.name} failed ({log}): " + "; ".join(problems[:5]))


def run_code(deck, stop, code, f0, pin_dbm=3.0, saves=("v(RFOUT)",), header=None, top="tripler",
             imbalance=(0.0, 0.0)):
    """One run of a top at one code from its operating point: {save: v} and the time.

    The saves are named as top_saves names them. Saving COMBINER runs the top with its
    combiner probe.
    """
    deck = Path(deck)
    top_file = probed_top(deck.parent, top) if COMBINER in saves else None
    write_deck(deck, stop, code, f0, pin_dbm, saves=saves, header=header, top_file=top_file, top=top,
               imbalance=imbalance)
    run_ngspice(deck, deck.with_suffix(".log"), outputs=[CAPTURE])
    saves = top_saves(saves, top)
    waves = {}
    for index, name in enumerate(saves):
        t, waves[name] = read_wrdata(deck.parent / CAPTURE, 2 * len(saves), 2 * index + 1)
    return t, waves


def children_cpu_seconds():
    """CPU seconds, user and system, of the finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice_capture(windows, stop, f0, pin_dbm=3.0, workdir=None, first_code=8, header=None, combiner=False,
                    top="tripler", imbalance=(0.0, 0.0), max_step=MAX_STEP):
    """The trim procedure's capture of a top, by name: one run, {code: (t, v) of RFOUT over its window}.

    With combiner, each window also holds the combiner's own current: (t, v, i).
    """
    folder = Path(workdir or _environment("SIGNOFF_DIR"))
    deck = folder / "trim_capture.sp"
    codes = [(0.0, first_code)] + [(t_switch, code) for code, t_switch, _, _ in windows]
    saves = ("v(RFOUT)", COMBINER) if combiner else ("v(RFOUT)",)
    write_deck(deck, stop, codes, f0, pin_dbm, saves=saves, header=header,
               top_file=probed_top(folder, top) if combiner else None, top=top, imbalance=imbalance,
               max_step=max_step)
    run_ngspice(deck, folder / "trim_capture.log", outputs=[CAPTURE])
    try:
        t, v = read_wrdata(folder / CAPTURE, 2 * len(saves), 1)
        current = read_wrdata(folder / CAPTURE, 2 * len(saves), 3)[1] if combiner else None
    except CaptureError as error:
        raise SimulationError(str(error)) from None
    if t[-1] < stop - EDGE / 2:
        raise SimulationError(f"short capture: ends at {t[-1]:.6g} s, the run at {stop:.6g} s")
    captures = {}
    for code, _, start, end in windows:
        # one point either side, for the resampling at the window's edges
        first = max(int(np.searchsorted(t, start, "right")) - 1, 0)
        last = int(np.searchsorted(t, end, "left"))
        piece = slice(first, last + 1)
        captures[code] = (t[piece], v[piece], current[piece]) if combiner else (t[piece], v[piece])
    return captures


def bench_main(main):
    """Run a bench script's main; any failure prints its reason and exits 1, as the sign-off requires."""
    try:
        main()
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
