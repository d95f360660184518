"""Start-up bench of a top by name: the supply ramped from 0 in 20 ns with the LO on, code 8.

One run as benches/startup.sp, 100 ns with T3 ramped with the supply, and settle_ns as
startup_post.py computes it for that deck.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from startup_post import settle_ns
from tripler.capture import CAPTURE, COMPARISON_STEP, add_top_argument, bench_main, run_ngspice, write_deck

F0 = 2.2e9
CODE = 8
RAMP = 20e-9
STOP = 100e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_top_argument(parser)
    top = parser.parse_args().top
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "startup.sp"
    write_deck(deck, STOP, CODE, F0, saves=("v(RFOUT)", "v(VDD)"), top=top, ramp=RAMP, max_step=COMPARISON_STEP)
    run_ngspice(deck, folder / "startup.log", outputs=[CAPTURE])
    print(f"settle_ns = {settle_ns(folder / CAPTURE, float(os.environ['SIGNOFF_VDD'])):.2f}")


if __name__ == "__main__":
    bench_main(main)
