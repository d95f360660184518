"""ngspice back end: the bench fixture around the tripler, its run and its capture."""

import math
import os
import re
import resource
import subprocess
import sys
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


class SimulationError(RuntimeError):
    """ngspice failed, or left no usable output."""


def source_amplitude(pin_dbm, source_ohm=50.0):
    """Open-circuit peak volts of a source that makes pin_dbm available."""
    return 2 * math.sqrt(2 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set; run under the sign-off command")
    return value


def trim_sources(code_schedule):
    """VT0..VT3 lines: levels 0 or vdd, 20 ps edges, T0 the LSB.

    code_schedule is a code, or [(time, code), ...] starting at time 0.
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
    lines = []
    for bit in range(4):
        levels = ["{vdd}" if code >> bit & 1 else "0" for _, code in code_schedule]
        points = [f"0 {levels[0]}"]
        for time, before, after in zip(times[1:], levels, levels[1:]):
            if after != before:
                points += [f"{time:.12g} {before}", f"{time + EDGE:.12g} {after}"]
        lines.append(f"VT{bit} T{bit} 0 PWL({' '.join(points)})")
    return lines


def write_deck(path, stop, code_schedule, f0, pin_dbm=3.0, extra_lines=(), saves=("v(RFOUT)",),
               header=None, netlist=None, top=None, source=None):
    """Deck of the tripler in its fixture.

    With a stop time the .control block runs the transient and writes the saves
    to capture.txt; extra_lines follow inside .control (other analyses, prints).
    """
    includes = [header or _environment("SIGNOFF_HEADER"),
                netlist or _environment("SIGNOFF_NETLIST"),
                top or ROOT / "netlist" / "tripler.spice"]
    lines = [f"* tripler in its fixture, {f0:.6g} Hz, {pin_dbm:g} dBm available",
             *(f".include {include}" for include in includes),
             *SUPPLY,
             "* SOURCE AND LOAD",
             f"Vin src 0 {source or f'SIN(0 {source_amplitude(pin_dbm):.6g} {f0:.12g})'} AC 1",
             "Rsrc src RFIN 50",
             "Rload RFOUT 0 50",
             "* TRIM PINS",
             *trim_sources(code_schedule),
             "Xdut RFIN RFOUT T0 T1 T2 T3 VDD 0 tripler",
             *([f".save {' '.join(saves)}"] if saves else []),
             ".control"]
    if stop is not None:
        # the fourth field is the 2 ps maximum step; the third, tstart, stays 0
        lines += [f"tran 1p {stop:.12g} 0 2p", f"wrdata {CAPTURE} {' '.join(saves)}"]
    lines += [*extra_lines, ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def probed_top(folder):
    """A copy of the top with a zero-volt probe between the core's IOUT and the filter's input.

    It is made from the top itself at every run, so that a change to the top reaches the probed
    copy too. The probe reads the combiner's own current as COMBINER.
    """
    text = (ROOT / "netlist" / "tripler.spice").read_text()
    found = list(re.finditer(r"(?im)^(XHPF\s+)IOUT(\s)", text))
    if len(found) != 1:
        raise SimulationError(f"the top has {len(found)} filter instances on IOUT, not one, to probe")
    at = found[0]
    text = (text[:at.start()] + "Vcombiner IOUT IOUT_FILTER 0\n" + at.group(1) + "IOUT_FILTER" + at.group(2)
            + text[at.end():])
    path = Path(folder) / "tripler_probed.spice"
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


def run_code(deck, stop, code, f0, pin_dbm=3.0, saves=("v(RFOUT)",), header=None):
    """One run of the tripler at one code from its operating point: {save: v} and the time.

    Saving COMBINER runs the top with its combiner probe.
    """
    deck = Path(deck)
    top = probed_top(deck.parent) if COMBINER in saves else None
    write_deck(deck, stop, code, f0, pin_dbm, saves=saves, header=header, top=top)
    run_ngspice(deck, deck.with_suffix(".log"), outputs=[CAPTURE])
    waves = {}
    for index, name in enumerate(saves):
        t, waves[name] = read_wrdata(deck.parent / CAPTURE, 2 * len(saves), 2 * index + 1)
    return t, waves


def children_cpu_seconds():
    """CPU seconds, user and system, of the finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice_capture(windows, stop, f0, pin_dbm=3.0, workdir=None, first_code=8, header=None, combiner=False):
    """The trim procedure's capture: one run, {code: (t, v) of RFOUT over its window}.

    With combiner, each window also holds the combiner's own current: (t, v, i).
    """
    folder = Path(workdir or _environment("SIGNOFF_DIR"))
    deck = folder / "trim_capture.sp"
    codes = [(0.0, first_code)] + [(t_switch, code) for code, t_switch, _, _ in windows]
    saves = ("v(RFOUT)", COMBINER) if combiner else ("v(RFOUT)",)
    write_deck(deck, stop, codes, f0, pin_dbm, saves=saves, header=header,
               top=probed_top(folder) if combiner else None)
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
