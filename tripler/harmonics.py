"""Coherent extraction of the output harmonics from a transient capture."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

POINTS_PER_PERIOD = 128     # resampling grid: 25.6 points per period of the 5th harmonic
MIN_POINTS = 20             # raw and resampled points per period of the highest harmonic
EVEN_MIN_POINTS = 2.5       # points per period of the highest harmonic, evenly sampled and transformed directly
WHOLE_TOLERANCE = 1e-6      # of an input period
EVEN_TOLERANCE = 1e-6       # of a step: how far a sample may lie off an even grid
TIME_DIGITS = 1e-7          # of a time: at least its last place when written with 8 significant digits
SETTLED_DB = 0.2            # largest H1 or H3 change between the window's halves, noise aside
# On a noisy capture the bound widens by NOISE_SIGMAS standard deviations of the change that
# the noise alone makes. That change is near normal, and beyond 5 of them (either sign) with a
# chance of 5.7e-7: the 32 checks of a trim procedure (H1 and H3 at 16 codes) refuse a settled
# part at most once in 55,000 runs with the noise known. It is estimated from the window's
# own bins: over 64 periods at 45 points (1,370 bins kept) the estimate scatters by 2.5 % rms,
# which makes it at most once in 45,000; over 4 periods (22 bins) by 15 %, once in 800.
NOISE_SIGMAS = 5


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


def _even_grid(t):
    """(step, misplacement, tolerance) of a capture whose samples lie on one even grid, else None.

    The grid is fitted to every sample; each must lie on it within EVEN_TOLERANCE of a step
    plus TIME_DIGITS of the largest time (at least twice the rounding of times written with
    8 significant digits), and never more than a hundredth of a step off.
    """
    if len(t) < 3:
        return None
    n = np.arange(len(t)) - (len(t) - 1) / 2
    centre = float(np.mean(t))
    step = float(np.dot(n, t - centre) / np.dot(n, n))
    misplaced = float(np.max(np.abs(t - centre - n * step)))
    tolerance = min(EVEN_TOLERANCE * step + TIME_DIGITS * float(np.max(np.abs(t))), 0.01 * step)
    return (step, misplaced, tolerance) if misplaced <= tolerance else None


def _lags(index, weight, taper=None):
    """Sums along the diagonals of T W W^T T for a linear interpolation W and a taper T, lag 0 first.

    Grid point n is (1 - weight[n]) of capture sample index[n] and weight[n] of the next one,
    times taper[n]; for capture samples of white noise of variance s^2, the noise on
    sum_n taper_n x_n exp(-i theta n) has variance s^2 (lags[0] + 2 sum_d lags[d] cos(theta d)).
    """
    taper = np.ones(len(index)) if taper is None else taper
    lags = [float(np.sum(taper ** 2 * ((1 - weight) ** 2 + weight ** 2)))]
    for d in range(1, len(index)):
        same = index[d:] == index[:-d]
        following = index[d:] == index[:-d] + 1
        if not (same.any() or following.any()):
            break
        shared = ((1 - weight[:-d]) * (1 - weight[d:]) + weight[:-d] * weight[d:]) * same \
            + weight[:-d] * (1 - weight[d:]) * following
        lags.append(float(np.sum(taper[:-d] * taper[d:] * shared)))
    return lags


def _gain(lags, theta):
    theta = np.asarray(theta, float)
    return lags[0] + 2 * sum((lag * np.cos(theta * d) for d, lag in enumerate(lags[1:], 1)), np.zeros_like(theta))


class _Noise:
    """White noise on the capture's samples, estimated from the window's bins that hold no harmonic.

    The window is tapered (periodic Hann) so that a harmonic, and the leakage of its drift,
    stay within about a bin of it; from 4 periods on, the bins next to a harmonic are left out
    too (under 4 every other bin is next to one, and the window is not tapered). The median
    of |X|^2 over the bins kept, each divided by its noise gain, is s^2 ln 2 for complex
    normal noise.
    """

    def __init__(self, samples, periods, index, weight):
        self.index, self.weight = index, weight
        count = len(samples)
        bins = np.arange(1, (count + 1) // 2)               # DC and Nyquist left out
        distance = np.minimum(bins % periods, -bins % periods)  # in bins, to the nearest harmonic of f0
        if periods >= 4:
            taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
            bins = bins[distance >= 2]
        else:
            taper = np.ones(count)
            bins = bins[distance >= 1]
        spectrum = np.fft.rfft(samples * taper)
        gain = _gain(_lags(index, weight, taper), 2 * np.pi * bins / count)
        kept = gain > 0.01 * np.mean(gain)
        power = np.abs(spectrum[bins[kept]]) ** 2 / gain[kept]
        self.sigma = math.sqrt(float(np.median(power)) / math.log(2)) if power.size else 0.0

    def change_sd(self, k, per_period, early, late):
        """Standard deviation of |H_k| late minus |H_k| early, from slices of the grid."""
        variance = 0.0
        for part in (early, late):
            lags = _lags(self.index[part], self.weight[part])
            n = len(self.index[part])
            # complex noise on 2/n sum(...), half of it along the harmonic's own phase
            variance += 0.5 * (2 / n) ** 2 * self.sigma ** 2 * float(_gain(lags, 2 * np.pi * k / per_period))
        return math.sqrt(variance)


def extract(t, v, f0, start, periods, load_ohm=50.0, harmonics=5):
    """Harmonics of v over [start, start + periods/f0], checked for trust.

    A capture on an even grid whose window holds a whole number of its samples, and each half
    of the window too, is transformed directly; any other capture is resampled onto
    POINTS_PER_PERIOD points a period. The settling check compares the first and the last
    floor(periods/2) periods; on an evenly sampled capture it allows for the capture's own noise.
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

    # an evenly sampled capture, coherent with the window: its own samples, transformed directly
    even, note = _even_grid(t), ""
    if even is not None:
        step, misplaced, tolerance = even
        count = periods * period / step
        points = int(round(count))
        half = periods // 2
        # times read from text carry their rounding: a step fitted to them is as good as the
        # worst misplacement at either end of the window
        coherent = abs(points * step - periods * period) <= WHOLE_TOLERANCE * period + 2 * misplaced
        if coherent and points > 0 and half * points % periods == 0:
            return _direct(t, v, f0, start, periods, points, step, tolerance, load_ohm, harmonics)
        note = (f" (evenly sampled at {1 / step:.6g} S/s, the window holds {count:.6g} of its samples"
                + (", not a whole number" if not coherent else
                   f", its halves of {half} periods {half * count / periods:.6g}, not whole numbers")
                + f"; it is transformed directly when they are whole, "
                  f"{EVEN_MIN_POINTS * harmonics:g} or more a period)")

    if t[0] > start + WHOLE_TOLERANCE * period:
        raise CaptureError(f"truncated capture: starts at {t[0]:.6g} s, after the window start {start:.6g} s")
    if t[-1] < end - WHOLE_TOLERANCE * period:
        raise CaptureError(f"truncated capture: ends at {t[-1]:.6g} s, before the window end {end:.6g} s{note}")

    # raw sampling inside the window
    inside = (t >= start) & (t <= end)
    needed = MIN_POINTS * harmonics * periods
    if np.count_nonzero(inside) < needed:
        raise CaptureError(f"too few points: {np.count_nonzero(inside)} in the window, {needed} needed{note}")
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

    # noise is allowed for on an evenly sampled capture only: an uneven time base is a
    # simulator's, and what departs from the tone between its points is the interpolation's
    noise = None
    if even is not None:
        below = np.clip(np.searchsorted(t, grid, "right") - 1, 0, len(t) - 2)
        noise = _Noise(samples, periods, below, (grid - t[below]) / (t[below + 1] - t[below]))
    _check_settled(samples, per_period, periods, spectrum, harmonics, noise)
    return spectrum


def _direct(t, v, f0, start, periods, points, step, tolerance, load_ohm, harmonics):
    """Harmonics from the capture's own samples, the window holding whole periods of them."""
    period = 1 / f0
    slack = WHOLE_TOLERANCE * period + tolerance
    if t[0] > start + slack:
        raise CaptureError(f"truncated capture: starts at {t[0]:.6g} s, after the window start {start:.6g} s")
    first = int(np.searchsorted(t, start - slack))          # the first sample at or after the start
    if first + points > len(t):
        last = (t[first] if first < len(t) else start) + (points - 1) * step
        raise CaptureError(f"truncated capture: ends at {t[-1]:.6g} s, before the window's last sample "
                           f"at {last:.6g} s (the window end {start + periods * period:.6g} s)")
    per_period = points / periods
    if per_period < EVEN_MIN_POINTS * harmonics:
        raise CaptureError(f"too few points: {per_period:.4g} a period at {1 / step:.6g} S/s, "
                           f"{EVEN_MIN_POINTS * harmonics:g} needed ({EVEN_MIN_POINTS:g} a period of the "
                           f"{harmonics}th harmonic)")
    samples = v[first:first + points]
    # phases referred to the window start, as on the resampling grid
    shift = np.exp(-2j * np.pi * f0 * (t[first] - start))
    spectrum = Spectrum({k: h * shift ** k for k, h in _dft(samples, per_period, harmonics).items()}, load_ohm)
    noise = _Noise(samples, periods, np.arange(points), np.zeros(points))
    _check_settled(samples, per_period, periods, spectrum, harmonics, noise)
    return spectrum


def _check_settled(samples, per_period, periods, spectrum, harmonics, noise):
    """Refuse a capture whose H1 or H3 changes between the window's halves.

    The bound is SETTLED_DB; with noise it widens by NOISE_SIGMAS standard deviations of the
    change that the noise alone makes.
    """
    half = periods // 2
    width = int(round(half * per_period))
    early = _dft(samples[:width], per_period, harmonics)
    late = _dft(samples[-width:], per_period, harmonics)
    for k in (1, 3):
        drift = _change_db(abs(early[k]), abs(late[k]))
        if noise is None:
            if abs(drift) > SETTLED_DB:
                raise CaptureError(f"unsettled capture: H{k} moves {drift:+.3f} dB between the halves "
                                   f"(limit {SETTLED_DB} dB)")
            continue
        spread = NOISE_SIGMAS * noise.change_sd(k, per_period, slice(0, width),
                                                slice(len(samples) - width, len(samples)))
        level = abs(spectrum.H[k])
        allowance = 20 * math.log10(1 + spread / level) if level > 0 else math.inf
        if abs(drift) > SETTLED_DB + allowance:
            raise CaptureError(f"unsettled capture: H{k} moves {drift:+.3f} dB between the halves "
                               f"(limit {SETTLED_DB} dB + {allowance:.3f} dB for the noise, "
                               f"{noise.sigma * 1e3:.3g} mV rms a sample)")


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
