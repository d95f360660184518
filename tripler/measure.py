"""Phasors and the figures built on them: return loss, skew, sideband growth."""

import math

import numpy as np

from .harmonics import CaptureError

WHOLE_TOLERANCE = 1e-6
POINTS_PER_CYCLE = 32       # of the highest frequency asked for


def phasors(t, v, freqs, start, duration):
    """Complex peak amplitudes of v at each frequency over [start, start + duration].

    Every frequency must fit a whole number of cycles in the window.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CaptureError("capture holds NaN or inf")
    if t[0] > start or t[-1] < start + duration * (1 - WHOLE_TOLERANCE):
        raise CaptureError(f"truncated capture: {t[0]:.6g}..{t[-1]:.6g} s does not cover "
                           f"{start:.6g}..{start + duration:.6g} s")
    for f in freqs:
        cycles = f * duration
        if f > 0 and abs(cycles - round(cycles)) > WHOLE_TOLERANCE * max(1.0, cycles):
            raise CaptureError(f"{f:.6g} Hz makes {cycles:.6f} cycles in the window, not a whole number")
    points = max(int(math.ceil(POINTS_PER_CYCLE * max(freqs) * duration)), 1024)
    grid = start + np.arange(points) * (duration / points)
    samples = np.interp(grid, t, v)
    return {f: complex(np.mean(samples) if f == 0 else
                       2 * np.mean(samples * np.exp(-2j * np.pi * f * (grid - start))))
            for f in freqs}


def combiner_cut_db(t, current, f0, start, duration):
    """The combiner's own third harmonic against its fundamental, dB, from its output current."""
    tones = phasors(t, current, [f0, 3 * f0], start, duration)
    floor = 1e-9 * float(np.max(np.abs(current)))
    if abs(tones[f0]) <= floor or abs(tones[3 * f0]) <= floor:
        raise CaptureError("the combiner's current has no fundamental or no third harmonic")
    return 20 * math.log10(abs(tones[3 * f0]) / abs(tones[f0]))


def return_loss_db(source, port):
    """Return loss of a port fed from a 50 ohm source, from the source's open voltage and the port's."""
    gamma = abs((2 * port - source) / source)
    return -20 * math.log10(gamma) if gamma > 0 else math.inf


def skew_deg(v2, gate):
    """Phase of the outer gate's swing against the inverse of V2, wrapped to +-180 degrees."""
    return math.degrees(np.angle(gate / -v2))


def sideband_dbc(carrier, lower, upper):
    """Mean of the two sidebands' powers against the carrier, dB."""
    return 10 * math.log10((abs(lower) ** 2 + abs(upper) ** 2) / 2 / abs(carrier) ** 2)


def settle_time(t, v, f, window, band_db=1.0, final_windows=4):
    """End of the last window whose tone at f lies outside band_db of its final level.

    The final level is the mean of the last final_windows windows, which must agree within
    a quarter of the band, and the tone must settle before them; otherwise the run was
    too short to tell.
    """
    t = np.asarray(t, float)
    starts = np.arange(t[0], t[-1] - window, window)
    if len(starts) < 2 * final_windows:
        raise CaptureError("capture too short for a settling time")
    level = np.array([20 * math.log10(abs(phasors(t, v, [f], start, window)[f]) + 1e-30) for start in starts])
    final = level[-final_windows:]
    if np.ptp(final) > band_db / 4:
        raise CaptureError("the tone has not settled by the end of the capture")
    outside = np.flatnonzero(np.abs(level - np.mean(final)) > band_db)
    settled = starts[outside[-1] + 1] + window if len(outside) else starts[0]
    if settled > starts[-final_windows]:
        raise CaptureError("the tone settles only in the final windows; the capture is too short to tell")
    return float(settled)
