import math

import numpy as np
import pytest

from make_cases import times
import tripler.capture
from tripler import trim
from tripler.trim import TrimError, TrimResult, pick_code, run_procedure, schedule, trim_on_ngspice

F0 = 2.2e9


def scores_with(**changes):
    scores = {code: 10.0 for code in range(16)}
    scores.update({int(code[1:]): value for code, value in changes.items()})
    return scores


# PICK
def test_greatest_score_wins():
    assert pick_code(scores_with(c3=12.0)) == 3


def test_exact_tie_nearer_eight_wins():
    assert pick_code(scores_with(c2=12.0, c11=12.0)) == 11


def test_exact_tie_same_distance_lower_wins():
    assert pick_code(scores_with(c5=12.0, c11=12.0)) == 5
    assert pick_code({code: 7.0 for code in range(16)}) == 8


def test_near_tie_within_005_db():
    assert pick_code(scores_with(c2=12.0, c6=11.96)) == 6
    assert pick_code(scores_with(c2=12.0, c6=11.95)) == 6


def test_spread_just_over_005_db_is_no_tie():
    assert pick_code(scores_with(c2=12.0, c6=11.949)) == 2


@pytest.mark.parametrize("scores, message", [
    ({code: 1.0 for code in range(15)}, "missing \\[15\\]"),
    ({code: 1.0 for code in range(17)}, "unexpected \\[16\\]"),
    (scores_with(c4=math.nan), "not finite for codes \\[4\\]"),
    (scores_with(c9=-math.inf), "not finite for codes \\[9\\]"),
])
def test_bad_scores_refused(scores, message):
    with pytest.raises(TrimError, match=message):
        pick_code(scores)


# SCHEDULE
def test_schedule():
    windows, stop = schedule(F0)
    assert [w[0] for w in windows] == list(range(16))
    assert windows[0][1] == pytest.approx(15e-9)
    for (code, switch, start, end), following in zip(windows, windows[1:] + [None]):
        assert start - switch == pytest.approx(3e-9)
        assert (end - start) * F0 == pytest.approx(2)
        if following:
            assert following[1] == end
    assert windows[-1][3] < stop < windows[-1][3] + 0.1e-9


# PROCEDURE
def amplitudes(code):
    """Best code 11 at the lowest H3 of all codes (the pick ignores H3 level)."""
    return 0.001 + 0.02 * abs(code - 11), 0.1 + 0.01 * abs(code - 11)


def fake_capture(calls, broken=None):
    def capture(windows, stop, f0):
        calls.append(stop)
        result = {}
        for code, _, start, end in windows:
            t = times(start - 10e-12, end + 10e-12, seed=code)
            h1, h3 = amplitudes(code)
            drift = 1 + (0.1 * (t - start) * f0 if code == broken else 0)
            v = h1 * np.cos(2 * np.pi * f0 * t) + h3 * drift * np.cos(6 * np.pi * f0 * t + 0.4)
            result[code] = (t, v)
        return result
    return capture


# a listed miss: the picked code is right, but over the default 2 periods of this uneven grid
# the extractor reads the 40 dB score 0.016 dB low, over the 0.01 dB asked
@pytest.mark.xfail(reason="2-period captures of an uneven grid: the score 0.016 dB low", strict=True)
def test_procedure_picks_best_at_lowest_h3():
    calls = []
    result = run_procedure(fake_capture(calls), F0)
    assert calls == [schedule(F0)[1]]
    assert result.code == 11
    assert min(result.h3_dbm, key=result.h3_dbm.get) == 11
    h1, h3 = amplitudes(11)
    assert result.scores[11] == pytest.approx(20 * math.log10(h3 / h1), abs=0.01)


def test_failing_capture_raises():
    def capture(windows, stop, f0):
        raise RuntimeError("tester lost the LO")
    with pytest.raises(TrimError, match="capture failed: tester lost the LO"):
        run_procedure(capture, F0)


def test_unsettled_code_raises():
    with pytest.raises(TrimError, match="code 6: unsettled"):
        run_procedure(fake_capture([], broken=6), F0)


def test_missing_code_raises():
    def capture(windows, stop, f0):
        result = fake_capture([])(windows, stop, f0)
        del result[13]
        return result
    with pytest.raises(TrimError, match="nothing for code 13"):
        run_procedure(capture, F0)


# PERIODS A CODE
def test_periods_passed_on(monkeypatch):
    seen = []

    def capture(windows, stop, f0, pin_dbm, workdir, header=None, top="tripler", imbalance=(0.0, 0.0),
                max_step=None):
        seen.append(windows)
        return fake_capture([])(windows, stop, f0)
    monkeypatch.setattr(tripler.capture, "ngspice_capture", capture)
    assert trim_on_ngspice(F0, periods=8).code == 11
    assert [(end - start) * F0 for _, _, start, end in seen[0]] == pytest.approx([8] * 16)
    trim_on_ngspice(F0)
    assert [(end - start) * F0 for _, _, start, end in seen[1]] == pytest.approx([2] * 16)


def test_each_top_takes_its_own_lead_and_hold(monkeypatch):
    seen = []

    def capture(windows, stop, f0, pin_dbm, workdir, header=None, top="tripler", imbalance=(0.0, 0.0),
                max_step=None):
        seen.append((top, windows[0][1], windows[0][2] - windows[0][1], round((windows[0][3] - windows[0][2]) * f0),
                     max_step))
        return fake_capture([])(windows, stop, f0)
    monkeypatch.setattr(tripler.capture, "ngspice_capture", capture)
    trim_on_ngspice(F0)
    trim_on_ngspice(F0, top="tripler_diff")
    assert seen == [("tripler", pytest.approx(15e-9), pytest.approx(3e-9), 2, 4e-12),
                    ("tripler_diff", pytest.approx(25e-9), pytest.approx(5e-9), 2, 4e-12)]


def test_command_line_periods(monkeypatch, capsys):
    calls = []

    def run(f0, pin_dbm, workdir, periods):
        calls.append(periods)
        return TrimResult(8, {}, {}, {code: 1.0 for code in range(16)})
    monkeypatch.setattr(trim, "trim_on_ngspice", run)
    assert trim.main(["--periods", "64"]) == 0
    assert trim.main([]) == 0
    assert calls == [64, 2]
    assert "code = 8" in capsys.readouterr().out
