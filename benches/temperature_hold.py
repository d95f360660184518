"""Temperature hold bench: the trim procedure picks its code at 27 C, and the code is held
while the part goes to -20 and 85 C.

The run's own header sets the picking temperature (the runner gives --at temp=27); the
two hold temperatures change its .temp line and nothing else, so process, supply and
passives stay the corner's. At 27 C the held code is captured alone, after 25 ns of
settling; at -20 and 85 C one run steps all 16 codes at 2.2 GHz, +3 dBm, as the trim bench
does, and gives the held code's H3 and H3-H1 with the best code's H3-H1 and the loss of
holding (best less held).
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import bench_main, ngspice_capture, run_code
from tripler.harmonics import extract
from tripler.trim import CODES, schedule, trim_on_ngspice

F0 = 2.2e9
PICK_C = 27
HOLD_C = (-20, 85)          # the ends of the specification's temperature range
SETTLE = 25e-9              # from the operating point, as in the trim and main benches
DWELL = 10e-9               # 8 time constants of the code-disturbed nodes, against the trim
                            # bench's 25 ns; the 16-period settling check judges every code
PERIODS = 16
TAIL = 20e-12               # run past the capture, so it lies wholly inside
TEMP_LINE = re.compile(r"(?mi)^[ \t]*\.temp\b.*$")


def tag(temp_c):
    """Name suffix of a temperature: 27c, m20c, 85c."""
    return f"m{-temp_c:g}c" if temp_c < 0 else f"{temp_c:g}c"


def header_temperature(text):
    """The temperature of a header's one .temp line, in C."""
    lines = TEMP_LINE.findall(text)
    if len(lines) != 1:
        raise ValueError(f"the header holds {len(lines)} .temp lines, not one")
    if re.search(r"(?mi)^[ \t]*\.options?\b.*\btemp\s*=", text):
        raise ValueError("the header also sets temp in an .option line")
    fields = lines[0].split()
    if len(fields) != 2:
        raise ValueError(f"unread .temp line: {lines[0].strip()!r}")
    return float(fields[1])


def at_temperature(text, temp_c):
    """The header with its .temp line set to temp_c, every other line kept."""
    header_temperature(text)
    return TEMP_LINE.sub(f".temp {temp_c:g}", text)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"${name} is not set; run under signoff sim")
    return value


def held_alone(folder, header, code):
    """The held code from the operating point: its spectrum over 16 periods after 25 ns."""
    folder.mkdir(exist_ok=True)
    t, waves = run_code(folder / "held.sp", SETTLE + PERIODS / F0 + TAIL, code, F0, header=header)
    return extract(t, waves["v(RFOUT)"], F0, SETTLE, PERIODS)


def stepped(folder, header):
    """One run through the 16 codes: the held code's and the best code's figures."""
    folder.mkdir(exist_ok=True)
    windows, stop = schedule(F0, settle_first=SETTLE, hold=DWELL, periods=PERIODS)
    captures = ngspice_capture(windows, stop, F0, workdir=folder, header=header)
    spectra = {code: extract(*captures[code], F0, start, PERIODS) for code, _, start, _ in windows}
    best = max(CODES, key=lambda code: spectra[code].fund_sup_db)
    return spectra, best


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    run_c = float(environment("SIGNOFF_TEMP"))
    if run_c != PICK_C:
        raise RuntimeError(f"the code is picked at {PICK_C} C and this run is at {run_c:g} C; "
                           f"run it with --at temp={PICK_C}")
    if header_temperature(header) != run_c:
        raise RuntimeError(f"the header's .temp is {header_temperature(header):g} C, "
                           f"not the run's {run_c:g} C")

    headers = {}
    for temp_c in (PICK_C, *HOLD_C):
        headers[temp_c] = folder / f"header_{tag(temp_c)}.spice"
        headers[temp_c].write_text(at_temperature(header, temp_c))

    pick = folder / f"pick_{tag(PICK_C)}"
    pick.mkdir(exist_ok=True)
    held = trim_on_ngspice(F0, workdir=pick, header=headers[PICK_C]).code
    print(f"pick_temp_c = {PICK_C}")
    print(f"held_code = {held}")

    # every temperature is tried; any failure still fails the run at its end
    failed = []
    try:
        spectrum = held_alone(folder / f"held_{tag(PICK_C)}", headers[PICK_C], held)
        print(f"h3_dbm_{tag(PICK_C)} = {spectrum.dbm(3):.3f}")
        print(f"fund_sup_db_{tag(PICK_C)} = {spectrum.fund_sup_db:.3f}", flush=True)
    except Exception as error:
        print(f"error at {PICK_C:g} C: {error}", file=sys.stderr, flush=True)
        failed.append(f"{PICK_C:g} C")
    for temp_c in HOLD_C:
        name = tag(temp_c)
        try:
            spectra, best = stepped(folder / f"steps_{name}", headers[temp_c])
        except Exception as error:
            print(f"error at {temp_c:g} C: {error}", file=sys.stderr, flush=True)
            failed.append(f"{temp_c:g} C")
            continue
        for code in CODES:
            print(f"fund_sup_c{code}_db_{name} = {spectra[code].fund_sup_db:.3f}")
        print(f"h3_dbm_{name} = {spectra[held].dbm(3):.3f}")
        print(f"fund_sup_db_{name} = {spectra[held].fund_sup_db:.3f}")
        print(f"best_code_{name} = {best}")
        print(f"best_fund_sup_db_{name} = {spectra[best].fund_sup_db:.3f}")
        print(f"loss_db_{name} = {spectra[best].fund_sup_db - spectra[held].fund_sup_db:.3f}", flush=True)
    if failed:
        raise RuntimeError(f"the runs at {', '.join(failed)} failed")


if __name__ == "__main__":
    bench_main(main)
