import math

import numpy as np
import pytest

from tripler.harmonics import CaptureError
from tripler.measure import combiner_cut_db, phasors, return_loss_db, settle_time, sideband_dbc, skew_deg

F0 = 2.2e9
DURATION = 16 / F0


def uneven_times(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(stop / 0.5e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop + 5e-12]


# COMBINER CUT
def square_wave_current(t, notch_deg=0.0, peak=1e-3):
    """A square wave of current, zero within notch_deg of each peak of the fundamental."""
    phase = 2 * np.pi * F0 * t
    notch = np.abs(np.cos(phase)) < math.sin(math.radians(notch_deg))
    return np.where(notch, 0.0, peak * np.sign(np.sin(phase)))


def test_cut_of_a_square_wave():
    t = np.linspace(0.0, DURATION, 40001)
    assert combiner_cut_db(t, square_wave_current(t), F0, 0.0, DURATION) == pytest.approx(-9.54, abs=0.02)


def test_cut_of_a_notched_square_wave():
    # a notch of +-30 degrees about each peak: H3/H1 = (1 + sin 90) / (3 (1 - sin 30)) = 4/3
    t = np.linspace(0.0, DURATION, 40001)
    cut = combiner_cut_db(t, square_wave_current(t, 30.0), F0, 0.0, DURATION)
    assert cut == pytest.approx(20 * math.log10(4 / 3), abs=0.2)


def test_cut_orders_two_currents_and_ignores_scale():
    t = uneven_times(DURATION)
    deep = combiner_cut_db(t, square_wave_current(t, 30.0, peak=2e-3), F0, 0.0, DURATION)
    shallow = combiner_cut_db(t, square_wave_current(t, 10.0, peak=0.5e-3), F0, 0.0, DURATION)
    assert deep > shallow + 3
    assert combiner_cut_db(t, -square_wave_current(t, 30.0), F0, 0.0, DURATION) == pytest.approx(deep, abs=1e-9)


def test_cut_refuses_a_current_without_tones():
    t = uneven_times(DURATION)
    with pytest.raises(CaptureError, match="no fundamental"):
        combiner_cut_db(t, np.full_like(t, 1e-3), F0, 0.0, DURATION)


def test_cut_refuses_a_truncated_current():
    t = uneven_times(DURATION / 2)
    with pytest.raises(CaptureError, match="truncated"):
        combiner_cut_db(t, square_wave_current(t), F0, 0.0, DURATION)


# PHASORS
def test_phasors_known_amplitudes_and_phases():
    t = uneven_times(DURATION)
    v = 0.2 + 0.5 * np.cos(2 * np.pi * F0 * t + 0.3) + 0.05 * np.cos(2 * np.pi * 2 * F0 * t - 1.0)
    tones = phasors(t, v, [0, F0, 2 * F0], 0.0, DURATION)
    assert tones[0].real == pytest.approx(0.2, abs=1e-4)
    assert abs(tones[F0]) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(tones[F0]) == pytest.approx(0.3, abs=1e-3)
    assert abs(tones[2 * F0]) == pytest.approx(0.05, rel=1e-2)
    assert np.angle(tones[2 * F0]) == pytest.approx(-1.0, abs=1e-2)


def test_phasors_refuse_non_whole_cycles():
    t = uneven_times(DURATION)
    with pytest.raises(CaptureError, match="whole number"):
        phasors(t, np.sin(2 * np.pi * F0 * t), [F0 * 1.01], 0.0, DURATION)


def test_phasors_refuse_truncated_capture():
    t = uneven_times(DURATION / 2)
    with pytest.raises(CaptureError, match="truncated"):
        phasors(t, np.sin(2 * np.pi * F0 * t), [F0], 0.0, DURATION)


def test_phasors_refuse_nan():
    t = uneven_times(DURATION)
    v = np.sin(2 * np.pi * F0 * t)
    v[100] = np.nan
    with pytest.raises(CaptureError, match="NaN"):
        phasors(t, v, [F0], 0.0, DURATION)


# RETURN LOSS
@pytest.mark.parametrize("load, expected", [(50.0, math.inf), (100.0, 20 * math.log10(3)),
                                            (25.0, 20 * math.log10(3))])
def test_return_loss_of_resistive_loads(load, expected):
    source = 1.0 + 0j
    port = source * load / (load + 50.0)
    assert return_loss_db(source, port) == pytest.approx(expected, abs=1e-9)


def test_return_loss_orders_two_mismatches():
    # 60 ohm is the better match of 60 and 90 ohm, in both orders of the call
    near, far = (return_loss_db(1.0, load / (load + 50.0)) for load in (60.0, 90.0))
    assert near > far
    assert near == pytest.approx(-20 * math.log10(10 / 110), abs=1e-9)


# SKEW
def test_skew_sign_and_size():
    v2 = -np.exp(1j * math.radians(-20))      # inverse of V2 lags by 20 degrees
    gate = np.exp(1j * 0.0)
    assert skew_deg(v2, gate) == pytest.approx(20.0)
    assert skew_deg(gate * -1, v2 * -1) == pytest.approx(-20.0)


# SIDEBANDS
def test_sidebands_of_a_phase_modulated_tone():
    index, fm = 0.03, 20e6
    duration = 1 / fm
    t = uneven_times(duration)
    v = np.sin(2 * np.pi * F0 * t + index * np.sin(2 * np.pi * fm * t))
    tones = phasors(t, v, [F0 - fm, F0, F0 + fm], 0.0, duration)
    expected = 20 * math.log10(index / 2)
    assert sideband_dbc(tones[F0], tones[F0 - fm], tones[F0 + fm]) == pytest.approx(expected, abs=0.02)
    tripled = np.sin(3 * (2 * np.pi * F0 * t + index * np.sin(2 * np.pi * fm * t)))
    third = phasors(t, tripled, [3 * F0 - fm, 3 * F0, 3 * F0 + fm], 0.0, duration)
    growth = sideband_dbc(third[3 * F0], third[3 * F0 - fm], third[3 * F0 + fm]) - expected
    assert growth == pytest.approx(20 * math.log10(3), abs=0.02)


# SETTLING
def rising_tone(stop, rise, tau):
    t = uneven_times(stop)
    envelope = np.where(t < rise, 0.0, 1 - np.exp(-(t - rise) / tau))
    return t, 0.2 * envelope * np.sin(2 * np.pi * 3 * F0 * t)


def test_settle_time_of_a_known_envelope():
    # 1 dB below the final level is an envelope of 0.891, reached 2.22 tau after the rise
    t, v = rising_tone(60e-9, 5e-9, 4e-9)
    window = 4 / F0
    settled = settle_time(t, v, 3 * F0, window)
    assert 5e-9 + 2.22 * 4e-9 < settled <= 5e-9 + 2.22 * 4e-9 + 2 * window


def test_settle_time_orders_two_envelopes():
    window = 4 / F0
    fast = settle_time(*rising_tone(60e-9, 5e-9, 2e-9), 3 * F0, window)
    slow = settle_time(*rising_tone(60e-9, 5e-9, 5e-9), 3 * F0, window)
    assert fast < slow


def test_settle_time_refuses_an_unsettled_capture():
    t, v = rising_tone(30e-9, 5e-9, 20e-9)
    with pytest.raises(CaptureError, match="settled"):
        settle_time(t, v, 3 * F0, 4 / F0)
