"""Coherent extraction of the output harmonics from a transient capture."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

POINTS_PER_PERIOD = 128     # resampling grid: 25.6 points per period of the 5th harmonic
MIN_POINTS = 20             # raw and resampled points per period of the highest harmonic
WHOLE_TOLERANCE = 1e-6      # of an input period
SETTLED_DB = 0.2            # largest H1 or H3 change between the window's halves


class CaptureError(ValueError):
    """A capture that cannot give trustworthy harmonics."""


@dataclass(frozen=True)
class Spectrum:
    H: dict                 # k -> complex amplitude at k*f0, peak volts
    load_ohm: float = 50.0

    def dbm(self, k):
        power = abs(self.H[k]) ** 2 / (2 * self.load_ohm)
        return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf

    @property
    def fund_sup_db(self):
        return self.dbm(3) - self.dbm(1)

    @property
    def h2_sup_db(self):
        return self.dbm(3) - self.dbm(2)

    @property
    def h3_lead_db(self):
        return self.dbm(3) - max(self.dbm(k) for k in self.H if k != 3)


def read_wrdata(path, columns=2, column=1):
    """Return time and one value column of an ngspice wrdata file."""
    if not 1 <= column < columns:
        raise CaptureError(f"{path}: no value column {column} among {columns}")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: cannot read the capture ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise CaptureError(f"{path}:{number}: garbled line, {len(fields)} columns, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CaptureError(f"{path}:{number}: garbled line, not a number: {line.strip()!r}") from None
    if not rows:
        raise CaptureError(f"{path}: empty capture")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        number = int(np.argmin(np.all(np.isfinite(table), axis=1))) + 1
        raise CaptureError(f"{path}: NaN or inf in data row {number}")
    t, v = table[:, 0], table[:, column]
    if np.any(np.diff(t) <= 0):
        number = int(np.argmax(np.diff(t) <= 0)) + 2
        raise CaptureError(f"{path}: time not strictly increasing at data row {number}")
    return t, v


def _dft(samples, per_period, harmonics):
    n = np.arange(len(samples))
    return {k: complex(2 / len(samples) * np.sum(samples * np.exp(-2j * np.pi * k * n / per_period)))
            for k in range(1, harmonics + 1)}


def _change_db(before, after):
    if before == after:
        return 0.0
    return 20 * math.log10(after / before) if before > 0 and after > 0 else math.inf


def extract(t, v, f0, start, periods, load_ohm=50.0, harmonics=5):
    """Harmonics of v over [start, start + periods/f0], checked for trust.

    The settling check compares the first and the last floor(periods/2) periods.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if harmonics < 5:
        raise ValueError("harmonics: at least 5, for the figures against the 1st, 2nd, 4th and 5th")
    if len(t) != len(v) or len(t) < 2:
        raise CaptureError("capture: time and value differ in length or hold under two points")
    if abs(periods - round(periods)) > WHOLE_TOLERANCE:
        raise CaptureError(f"window of {periods} periods is not a whole number of input periods")
    periods = int(round(periods))
    if periods < 2:
        raise CaptureError(f"window of {periods} periods: at least two are needed")
    period = 1 / f0
    end = start + periods * period
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CaptureError("capture holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise CaptureError("capture: time not strictly increasing")
    if t[0] > start + WHOLE_TOLERANCE * period:
        raise CaptureError(f"truncated capture: starts at {t[0]:.6g} s, after the window start {start:.6g} s")
    if t[-1] < end - WHOLE_TOLERANCE * period:
        raise CaptureError(f"truncated capture: ends at {t[-1]:.6g} s, before the window end {end:.6g} s")

    # raw sampling inside the window
    inside = (t >= start) & (t <= end)
    needed = MIN_POINTS * harmonics * periods
    if np.count_nonzero(inside) < needed:
        raise CaptureError(f"too few points: {np.count_nonzero(inside)} in the window, {needed} needed")
    index = np.flatnonzero(inside)
    first, last = max(index[0] - 1, 0), min(index[-1] + 1, len(t) - 1)
    widest = float(np.max(np.diff(t[first:last + 1])))
    if widest > period / (MIN_POINTS * harmonics):
        raise CaptureError(f"gap in the capture: a {widest:.3g} s step, over 1/({MIN_POINTS * harmonics} f0)")

    # uniform grid and coherent DFT
    per_period = max(POINTS_PER_PERIOD, MIN_POINTS * harmonics)
    grid = start + np.arange(periods * per_period) * (period / per_period)
    samples = np.interp(grid, t, v)
    spectrum = Spectrum(_dft(samples, per_period, harmonics), load_ohm)

    # settling between the halves
    half = periods // 2
    early = _dft(samples[:half * per_period], per_period, harmonics)
    late = _dft(samples[-half * per_period:], per_period, harmonics)
    for k in (1, 3):
        drift = _change_db(abs(early[k]), abs(late[k]))
        if abs(drift) > SETTLED_DB:
            raise CaptureError(f"unsettled capture: H{k} moves {drift:+.3f} dB between the halves "
                               f"(limit {SETTLED_DB} dB)")
    return spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tripler.harmonics",
                                     description="Harmonics of an ngspice wrdata capture, in dBm.")
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True, help="input frequency, Hz")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--periods", type=float, required=True, help="window length, input periods")
    parser.add_argument("--column", type=int, default=1, help="value column, 0 being time")
    parser.add_argument("--columns", type=int, default=2, help="columns in the file")
    parser.add_argument("--load", type=float, default=50.0, help="load, ohm")
    args = parser.parse_args(argv)
    try:
        t, v = read_wrdata(args.file, args.columns, args.column)
        spectrum = extract(t, v, args.f0, args.start, args.periods, args.load)
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for k in sorted(spectrum.H):
        print(f"h{k}_dbm = {spectrum.dbm(k):.4f}")
    print(f"fund_sup_db = {spectrum.fund_sup_db:.4f}")
    print(f"h2_sup_db = {spectrum.h2_sup_db:.4f}")
    print(f"h3_lead_db = {spectrum.h3_lead_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
