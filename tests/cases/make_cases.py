"""Generated the capture files in tests/cases/ that the tests read; rerun it to remake them."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F0 = 2.2e9
START = 25e-9
PERIODS = 16
PHASES = {1: 0.3, 2: 1.1, 3: -0.7, 4: 2.0, 5: 0.5}
OFFSET = 0.01               # a little DC, which must not leak into H1

# known tones, peak volts, both orders of size
TONES = {"h3_over_h1": {1: 0.1, 2: 0.004, 3: 0.3, 4: 0.002, 5: 0.02},
         "h1_over_h3": {1: 0.3, 2: 0.004, 3: 0.1, 4: 0.002, 5: 0.02}}


def times(start, stop, seed=1, shortest=0.5e-12, longest=2e-12):
    """Non-uniform steps like ngspice's under a 2 ps maximum step."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int((stop - start) / shortest) + 2)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def tone(t, amplitudes, f0=F0, drift=0.0, window=PERIODS / F0):
    """Sum of harmonics of f0; drift grows H3 by that fraction over the window from START."""
    v = np.full_like(t, OFFSET)
    for k, amplitude in amplitudes.items():
        if k == 3:
            amplitude = amplitude * (1 + drift * (t - START) / window)
        v += amplitude * np.cos(2 * np.pi * k * f0 * t + PHASES[k])
    return v


def write(name, t, v):
    np.savetxt(HERE / name, np.column_stack([t, v]), fmt=" %.8e  %.8e ")


def main():
    margin = 50e-12
    for name, amplitudes in TONES.items():
        t = times(START - margin, START + PERIODS / F0 + margin)
        write(f"{name}.txt", t, tone(t, amplitudes))

    # refusals, on a 4-period window from START
    short = TONES["h3_over_h1"]
    t = times(START - margin, START + 3 / F0, seed=2)
    write("truncated.txt", t, tone(t, short))
    t = times(START - margin, START + 4 / F0 + margin, seed=3)
    v = tone(t, short)
    write("clean_short.txt", t, v)
    lines = (HERE / "clean_short.txt").read_text().splitlines()[:200]
    middle = 100
    nan = lines[:middle] + [f" {t[middle]:.8e}  -nan "] + lines[middle + 1:]
    (HERE / "nan.txt").write_text("\n".join(nan) + "\n")
    columns = lines[:middle] + [lines[middle] + " 1.00000000e+00"] + lines[middle + 1:]
    (HERE / "garbled_columns.txt").write_text("\n".join(columns) + "\n")
    number = lines[:middle] + [f" {t[middle]:.8e}  1.2345e-0x "] + lines[middle + 1:]
    (HERE / "garbled_number.txt").write_text("\n".join(number) + "\n")
    repeated = lines[:middle] + [lines[middle - 1]] + lines[middle + 1:]
    (HERE / "time_repeated.txt").write_text("\n".join(repeated) + "\n")
    (HERE / "empty.txt").write_text("")


if __name__ == "__main__":
    main()
