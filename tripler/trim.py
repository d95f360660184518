"""The trim procedure: one continuous run through the 16 codes, then the pick."""

import argparse
import math
import sys
from dataclasses import dataclass

from .capture import COMPARISON_STEP
from .harmonics import extract

CODES = range(16)
CENTRE = 8                  # design centre, and what unconnected trim pins read
TIE_DB = 0.05
PERIODS = 2                 # input periods captured at each code, as in simulation; more on a tester
TAIL = 20e-12               # run past the last window, so it lies wholly inside
LEAD = 15e-9                # code 8 before the first switch
HOLD = 3e-9                 # each code before its capture: the nodes that a code disturbs settle with 1.1 ns
# Lead, hold and periods of each top in simulation. The differential top's inner gates settle
# through their feeds, so it keeps its own lead and hold
SCHEDULES = {"tripler": (LEAD, HOLD, PERIODS), "tripler_diff": (25e-9, 5e-9, PERIODS)}
# The procedure's own capture in simulation steps at most 4 ps, where the benches' spectra take
# 3 ps: its scores sit about 0.1 dB lower at every code and corner, each code alike within 0.03
# dB. With 2 periods a code, 15 ns of lead and a 3 ns hold its scores lie within 0.05 dB of 4
# periods after 25 and 5 ns, and it picks the same code at four corners; at sf_hot it picks 7
# where codes 7 and 8 lie 0.05 dB apart
PROCEDURE_STEP = COMPARISON_STEP


class TrimError(RuntimeError):
    """The procedure could not pick a code; there is no default."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    h1_dbm: dict
    h3_dbm: dict
    scores: dict            # H3 - H1, dB


def pick_code(scores):
    """Code with the greatest H3-H1; ties within 0.05 dB go nearest 8, then lower."""
    missing = sorted(set(CODES) - set(scores))
    extra = sorted(set(scores) - set(CODES))
    if missing or extra:
        raise TrimError(f"scores must cover codes 0..15 exactly: missing {missing}, unexpected {extra}")
    bad = [code for code, score in sorted(scores.items()) if not math.isfinite(score)]
    if bad:
        raise TrimError(f"scores not finite for codes {bad}")
    best = max(scores.values())
    # 1e-9 keeps a spread of exactly 0.05 dB a tie despite rounding
    tied = [code for code, score in scores.items() if score >= best - TIE_DB - 1e-9]
    return min(tied, key=lambda code: (abs(code - CENTRE), code))


def schedule(f0, settle_first=LEAD, hold=HOLD, periods=PERIODS, codes=CODES):
    """Windows (code, t_switch, t_capture_start, t_capture_end) and the stop time.

    Code 8 runs from 0 to settle_first; each code then stays through its hold
    and its capture, and the next code switches in at the capture's end.
    """
    windows = []
    t_switch = settle_first
    for code in codes:
        start = t_switch + hold
        end = start + periods / f0
        windows.append((code, t_switch, start, end))
        t_switch = end
    return windows, t_switch + TAIL


def run_procedure(capture, f0=2.2e9, periods=PERIODS, lead=LEAD, hold=HOLD):
    """Run capture(windows, stop, f0) once and pick the code from what it returns.

    capture returns {code: (t, v)} of RFOUT over each code's window, code 8
    standing before the first switch, or raises. Each window holds periods input periods.
    """
    windows, stop = schedule(f0, settle_first=lead, hold=hold, periods=periods)
    try:
        captures = capture(windows, stop, f0)
    except Exception as error:
        raise TrimError(f"capture failed: {error}") from error
    h1, h3, scores = {}, {}, {}
    for code, _, start, _ in windows:
        if code not in captures:
            raise TrimError(f"capture returned nothing for code {code}")
        try:
            spectrum = extract(*captures[code], f0, start, periods)
        except Exception as error:
            raise TrimError(f"code {code}: {error}") from error
        h1[code], h3[code] = spectrum.dbm(1), spectrum.dbm(3)
        scores[code] = h3[code] - h1[code]
    return TrimResult(pick_code(scores), h1, h3, scores)


def trim_on_ngspice(f0=2.2e9, pin_dbm=3.0, workdir=None, header=None, periods=None, top="tripler",
                    imbalance=(0.0, 0.0)):
    """The procedure with the ngspice back end as its capture, on a top by name and its LO's imbalance.

    periods, if given, replaces the top's own.
    """
    from .capture import ngspice_capture
    lead, hold, own = SCHEDULES[top]
    periods = periods or own
    return run_procedure(lambda windows, stop, f: ngspice_capture(windows, stop, f, pin_dbm, workdir, header=header,
                                                                  top=top, imbalance=imbalance,
                                                                  max_step=PROCEDURE_STEP),
                         f0, periods, lead, hold)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tripler.trim",
                                     description="Trim procedure on the ngspice back end.")
    parser.add_argument("--f0", type=float, default=2.2e9, help="input frequency, Hz")
    parser.add_argument("--pin-dbm", type=float, default=3.0, help="available input power, dBm")
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"input periods captured at each code (default {PERIODS}, as in simulation)")
    args = parser.parse_args(argv)
    try:
        result = trim_on_ngspice(args.f0, args.pin_dbm, args.workdir, periods=args.periods)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    for code in CODES:
        print(f"score_c{code} = {result.scores[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
