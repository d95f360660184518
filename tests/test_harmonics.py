import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from make_cases import F0, PERIODS, START, TONES, times, tone
from tripler.harmonics import CaptureError, extract, read_wrdata


def dbm(peak_volts):
    return 10 * math.log10(peak_volts ** 2 / 100 / 1e-3)


# KNOWN TONES
@pytest.mark.parametrize("name", sorted(TONES))
def test_known_tones(name):
    spectrum = extract(*read_wrdata(CASES / f"{name}.txt"), F0, START, PERIODS)
    amplitudes = TONES[name]
    for k in range(1, 6):
        assert spectrum.dbm(k) == pytest.approx(dbm(amplitudes[k]), abs=0.01), f"H{k}"
    assert spectrum.fund_sup_db == pytest.approx(dbm(amplitudes[3]) - dbm(amplitudes[1]), abs=0.01)
    assert spectrum.h2_sup_db == pytest.approx(dbm(amplitudes[3]) - dbm(amplitudes[2]), abs=0.01)
    lead = dbm(amplitudes[3]) - max(dbm(amplitudes[k]) for k in (1, 2, 4, 5))
    assert spectrum.h3_lead_db == pytest.approx(lead, abs=0.01)


def test_load_scales_dbm():
    spectrum = extract(*read_wrdata(CASES / "h3_over_h1.txt"), F0, START, PERIODS, load_ohm=100.0)
    assert spectrum.dbm(3) == pytest.approx(dbm(0.3) - 3.0103, abs=0.01)


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "tripler.harmonics", str(CASES / "h3_over_h1.txt"),
                             "--f0", str(F0), "--start", str(START), "--periods", str(PERIODS)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [f"h{k}_dbm" for k in range(1, 6)] + ["fund_sup_db", "h2_sup_db", "h3_lead_db"]
    assert float(figures["h3_dbm"]) == pytest.approx(dbm(0.3), abs=0.01)


def test_command_line_refusal():
    result = subprocess.run([sys.executable, "-m", "tripler.harmonics", str(CASES / "truncated.txt"),
                             "--f0", str(F0), "--start", str(START), "--periods", "4"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "truncated" in result.stderr and result.stdout == ""


# REFUSED FILES
@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("garbled_columns.txt", "3 columns"),
    ("garbled_number.txt", "not a number"),
    ("nan.txt", "NaN"),
    ("time_repeated.txt", "not strictly increasing"),
])
def test_refused_files(name, message):
    with pytest.raises(CaptureError, match=message):
        read_wrdata(CASES / name)


# REFUSED WINDOWS
def short_capture():
    return read_wrdata(CASES / "clean_short.txt")


def test_short_capture_accepted():
    assert extract(*short_capture(), F0, START, 4).dbm(3) == pytest.approx(dbm(0.3), abs=0.01)


def test_truncated():
    with pytest.raises(CaptureError, match="truncated capture: ends"):
        extract(*read_wrdata(CASES / "truncated.txt"), F0, START, 4)


def test_starts_late():
    with pytest.raises(CaptureError, match="truncated capture: starts"):
        extract(*short_capture(), F0, START - 0.2e-9, 4)


def test_not_whole_periods():
    with pytest.raises(CaptureError, match="not a whole number"):
        extract(*short_capture(), F0, START, 3.5)


def test_under_two_periods():
    with pytest.raises(CaptureError, match="at least two"):
        extract(*short_capture(), F0, START, 1)


def test_nan_in_memory():
    t, v = short_capture()
    v = v.copy()
    v[700] = np.nan
    with pytest.raises(CaptureError, match="NaN"):
        extract(t, v, F0, START, 4)


def test_too_few_points():
    t = np.arange(START - 10e-12, START + 4 / F0 + 10e-12, 5e-12)
    with pytest.raises(CaptureError, match="too few points"):
        extract(t, tone(t, TONES["h3_over_h1"]), F0, START, 4)


def test_gap():
    t, v = short_capture()
    keep = (t < START + 1e-9) | (t > START + 1e-9 + 6e-12)
    with pytest.raises(CaptureError, match="gap"):
        extract(t[keep], v[keep], F0, START, 4)


def test_drifting_capture():
    t = times(START - 50e-12, START + 4 / F0 + 50e-12, seed=4)
    v = tone(t, TONES["h3_over_h1"], drift=0.06, window=4 / F0)
    with pytest.raises(CaptureError, match="unsettled capture: H3"):
        extract(t, v, F0, START, 4)


def test_slight_drift_accepted():
    t = times(START - 50e-12, START + 4 / F0 + 50e-12, seed=4)
    v = tone(t, TONES["h3_over_h1"], drift=0.03, window=4 / F0)
    extract(t, v, F0, START, 4)
