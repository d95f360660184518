"""Function bench of a top by name: its output spectrum at code 8, 2.2 GHz, +3 dBm a pin.

One run as benches/function.sp: 16 periods after 9.1 ns of settling, their figures printed by
the extractor's own command line, as function.sp's post-processing prints them.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler import harmonics
from tripler.capture import CAPTURE, add_top_argument, bench_main, run_ngspice, write_deck

F0 = 2.2e9
CODE = 8
START = 9.0909091e-9        # 20 input periods
PERIODS = 16
STOP = 16.41e-9             # the window's end, 16.4 ns, and 50 ps


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_top_argument(parser)
    top = parser.parse_args().top
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "spectrum.sp"
    write_deck(deck, STOP, CODE, F0, top=top)
    run_ngspice(deck, folder / "spectrum.log", outputs=[CAPTURE])
    if harmonics.main([str(folder / CAPTURE), "--f0", str(F0), "--start", str(START),
                       "--periods", str(PERIODS)]):
        raise RuntimeError("the capture gave no trustworthy spectrum")


if __name__ == "__main__":
    bench_main(main)
