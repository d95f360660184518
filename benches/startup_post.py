"""Start-up time: supply at 90% to the output third harmonic within 1 dB of its final level."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from tripler.harmonics import read_wrdata
from tripler.measure import phasors

F0 = 2.2e9
WINDOW = 4 / F0
FINAL_WINDOWS = 4           # the last 4 windows (7.3 ns) set the final level
BAND_DB = 1.0


def main():
    capture = Path(os.environ["SIGNOFF_DIR"]) / "startup.txt"
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, rfout = read_wrdata(capture, 4, 1)
    _, supply = read_wrdata(capture, 4, 3)

    above = np.flatnonzero(supply >= 0.9 * vdd)
    if not len(above):
        raise RuntimeError("the supply never reached 90%")
    t_supply = t[above[0]]

    starts = np.arange(0, t[-1] - WINDOW, WINDOW)
    level = np.array([20 * math.log10(abs(phasors(t, rfout, [3 * F0], start, WINDOW)[3 * F0]) + 1e-30)
                      for start in starts])
    final = float(np.mean(level[-FINAL_WINDOWS:]))
    if np.ptp(level[-FINAL_WINDOWS:]) > BAND_DB / 4:
        raise RuntimeError("the output has not settled by the end of the run")
    outside = np.flatnonzero(np.abs(level - final) > BAND_DB)
    settled = starts[outside[-1] + 1] + WINDOW if len(outside) else starts[0]
    if settled > starts[-FINAL_WINDOWS]:
        raise RuntimeError("the output settles only in the final windows; the run is too short to tell")
    print(f"settle_ns = {max(settled - t_supply, 0) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
