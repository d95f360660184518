import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from make_cases import F0, PERIODS, START, TONES, times, tone
from tripler import harmonics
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


# UNEVEN CAPTURES: THE RESAMPLING, TO THE LAST BIT
def resampled(t, v, start, periods, per_period=128):
    """The transform of an uneven capture written out: linear onto 128 points a period, then the DFT."""
    grid = start + np.arange(periods * per_period) * ((1 / F0) / per_period)
    samples = np.interp(grid, t, v)
    n = np.arange(len(samples))
    return {k: complex(2 / len(samples) * np.sum(samples * np.exp(-2j * np.pi * k * n / per_period)))
            for k in range(1, 6)}


@pytest.mark.parametrize("name, periods", [("h3_over_h1", PERIODS), ("h1_over_h3", PERIODS), ("clean_short", 4)])
def test_uneven_capture_resampled_exactly(name, periods):
    t, v = read_wrdata(CASES / f"{name}.txt")
    assert extract(t, v, F0, START, periods).H == resampled(t, v, START, periods)


@pytest.mark.parametrize("seed", range(5))
def test_uneven_drifting_capture_resampled_exactly(seed):
    t = times(START - 50e-12, START + 8 / F0 + 50e-12, seed=seed)
    v = tone(t, TONES["h1_over_h3"], drift=0.02, window=8 / F0)
    assert extract(t, v, F0, START, 8).H == resampled(t, v, START, 8)


# EVENLY SAMPLED CAPTURES
RATE = 99e9                 # 45 points a period at 2.2 GHz


def even_times(start, count, rate=RATE):
    return start + np.arange(count) / rate


def test_even_known_tones():
    t = even_times(START, 45 * PERIODS)
    for name, amplitudes in TONES.items():
        spectrum = extract(t, tone(t, amplitudes), F0, START, PERIODS)
        for k in range(1, 6):
            assert spectrum.dbm(k) == pytest.approx(dbm(amplitudes[k]), abs=1e-9), f"{name} H{k}"


def test_even_phases_referred_to_window_start():
    """A grid that does not meet the window start gives the same complex amplitudes."""
    aligned = even_times(START, 45 * 4)
    offset = even_times(START - 0.7 / RATE, 45 * 4 + 1)
    expected = extract(aligned, tone(aligned, TONES["h3_over_h1"]), F0, START, 4).H
    got = extract(offset, tone(offset, TONES["h3_over_h1"]), F0, START, 4).H
    for k in range(1, 6):
        assert got[k] == pytest.approx(expected[k], abs=1e-12), f"H{k}"


def test_even_window_ends_one_sample_short():
    t = even_times(START, 45 * 4)
    assert t[-1] < START + 4 / F0 - 0.5 / RATE
    assert extract(t, tone(t, TONES["h3_over_h1"]), F0, START, 4).dbm(3) == pytest.approx(dbm(0.3), abs=1e-9)


def test_even_truncated():
    t = even_times(START, 45 * 4 - 1)
    with pytest.raises(CaptureError, match="truncated capture: ends"):
        extract(t, tone(t, TONES["h3_over_h1"]), F0, START, 4)


def test_even_starts_late():
    t = even_times(START + 1 / RATE, 45 * 4)
    with pytest.raises(CaptureError, match="truncated capture: starts"):
        extract(t, tone(t, TONES["h3_over_h1"]), F0, START, 4)


@pytest.mark.parametrize("digits", [8, 9])
def test_even_capture_from_text(tmp_path, digits):
    """Times written with 8 significant digits, late in a long run, still make an even grid."""
    start = 540e-9 + 1 / 3 * 1e-9
    t = even_times(start, 45 * 4)
    v = tone(t, TONES["h3_over_h1"])
    path = tmp_path / "capture.txt"
    np.savetxt(path, np.column_stack([t, v]), fmt=f" %.{digits - 1}e")
    read = read_wrdata(path)
    assert not np.array_equal(read[0], t)
    # 180 points: only the direct transform takes them, resampling needs 400
    spectrum = extract(*read, F0, start, 4)
    in_memory = extract(t, v, F0, start, 4)
    for k in range(1, 6):
        assert spectrum.dbm(k) == pytest.approx(in_memory.dbm(k), abs=1e-4), f"H{k}"


def test_even_too_few_points():
    t = even_times(START, 10 * 4, rate=20e9)
    with pytest.raises(CaptureError, match=r"too few points: 10 a period at 2e\+10 S/s, 12.5 needed"):
        extract(t, tone(t, TONES["h3_over_h1"], f0=2e9), 2e9, START, 4)


def test_even_not_whole_samples():
    t = even_times(START, 200)
    with pytest.raises(CaptureError, match="too few points: .*the window holds 179.186 of its samples, "
                                           "not a whole number"):
        extract(t, tone(t, TONES["h3_over_h1"], f0=2.21e9), 2.21e9, START, 4)


def test_even_halves_not_whole_samples():
    """40 GS/s at 2.2 GHz: 11 periods hold 200 samples, but their halves of 5 periods 90.9."""
    t = even_times(START, 201, rate=40e9)
    with pytest.raises(CaptureError, match="too few points: .*halves of 5 periods 90.9"):
        extract(t, tone(t, TONES["h3_over_h1"]), F0, START, 11)
    t = even_times(START, 400, rate=40e9)
    assert extract(t, tone(t, TONES["h3_over_h1"]), F0, START, 22).dbm(3) == pytest.approx(dbm(0.3), abs=1e-9)


def allowance_db(message):
    return float(message.split(" dB + ")[1].split(" dB")[0])


def test_even_noiseless_drift_keeps_the_bound():
    """The window is tapered for the noise: a drift's own leakage stays beside its harmonic."""
    t = even_times(START, 45 * 4)
    with pytest.raises(CaptureError, match="unsettled capture: H3") as refused:
        extract(t, tone(t, TONES["h3_over_h1"], drift=0.06, window=4 / F0), F0, START, 4)
    assert allowance_db(str(refused.value)) < 0.005
    extract(t, tone(t, TONES["h3_over_h1"], drift=0.03, window=4 / F0), F0, START, 4)


@pytest.mark.parametrize("periods", [4, 64])
def test_quantized_settled_tone_is_noiseless(periods):
    """45 points a period: an 8-bit converter's error repeats every period and falls on the harmonics."""
    t = even_times(START, 45 * periods)
    step = 0.8 / 2 ** 8
    samples = np.round(tone(t, TONES["h3_over_h1"]) / step) * step
    noise = harmonics._Noise(samples, periods, np.arange(len(t)), np.zeros(len(t)))
    assert noise.sigma < 1e-9


def test_even_resampled_noise_allowance():
    """An even capture not coherent with the window, with the points to be resampled, allows for its noise."""
    rate = 250e9
    t = START + np.arange(-2, int(4 / F0 * rate) + 3) / rate
    noise = np.random.default_rng(7).normal(0, 5e-3, len(t))
    clean = tone(t, TONES["h3_over_h1"])
    extract(t, clean + noise, F0, START, 4)
    with pytest.raises(CaptureError, match=r"unsettled capture: H3 .* dB for the noise, [3-6]\.[0-9]* mV rms a sample"):
        extract(t, tone(t, TONES["h3_over_h1"], drift=0.2, window=4 / F0) + noise, F0, START, 4)
