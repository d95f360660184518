"""The model's fits: known blocks recovered, and block results that are missing or garbled refused."""

import math

import numpy as np
import pytest

from tripler import model_fit as fit
from tripler.model import _load

DT = 1e-12


def sine(f0, amplitude, span=4e-9, offset=0.6):
    t = np.arange(0, span, DT)
    return t, offset + amplitude * np.sin(2 * np.pi * f0 * t)


def test_linear_fit_recovers_a_polynomial():
    x = np.linspace(-1, 1, 400)
    y = 0.3 - 1.2 * x + 0.7 * x ** 3 - 0.05 * x ** 6
    coefficients = fit.linear_fit([x ** k for k in range(7)], y)
    assert coefficients == pytest.approx([0.3, -1.2, 0, 0.7, 0, 0, -0.05], abs=1e-6)


def test_lag_is_the_first_order_response():
    t = np.arange(0, 1e-9, DT)
    step = np.where(t > 0, 1.0, 0.0)
    response = fit.lag(step, DT, 100e-12)
    assert response[np.searchsorted(t, 100e-12)] == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_driver_recovered():
    known = fit.Driver(tau_in=40e-12, v_trip=0.62, v_width=0.12, tau_out=15e-12)
    v1 = np.concatenate([sine(2.2e9, 0.45)[1], sine(2.2e9, 0.2)[1]])
    v2 = 0.6 * (1 + known.s(v1, DT))
    found, rms = fit.fit_driver(v1, v2, DT, 1.2)
    assert rms < 1e-3
    assert found.v_trip == pytest.approx(0.62, abs=2e-3)
    assert found.tau_in + found.tau_out == pytest.approx(55e-12, rel=0.05)


def test_driver_that_does_not_switch_is_refused():
    _, v1 = sine(2.2e9, 0.45)
    with pytest.raises(fit.FitError, match="not rail to rail"):
        fit.fit_driver(v1, 0.6 + 0.01 * (v1 - 0.6), DT, 1.2)


def combiner_case(g_out=1.4e-3):
    """A known combiner, driven by two tones and a V2 that switches, IOUT moved by a third tone."""
    t = np.arange(0, 6e-9, DT)
    u = 0.45 * np.sin(2 * np.pi * 2.2e9 * t) + 0.1 * np.sin(2 * np.pi * 1.9e9 * t)
    s = -np.tanh(np.sin(2 * np.pi * 2.2e9 * t - 0.6) * 4)
    vo = 0.03 * np.sin(2 * np.pi * 5.9e9 * t) + 0.02 * np.sin(2 * np.pi * 7.3e9 * t)
    known = fit.Combiner(static={(0, 0): 1e-5, (2, 0): 2e-3, (1, 1): -1.5e-3, (3, 1): 4e-3},
                         slope_v1={(0, 0): 40e-15, (1, 1): 10e-15}, slope_v2={(0, 0): 20e-15, (2, 0): 30e-15},
                         g_out=g_out, c_out=60e-15)
    du, ds, dvo = (np.gradient(x, DT) for x in (u, s, vo))
    return u, s, vo, known.current(u, s, vo, du, ds, dvo), known


def test_combiner_recovered():
    u, s, vo, current, known = combiner_case()
    found = fit.fit_combiner(u, s, vo, current, DT)
    # one trajectory does not pin each term of the surface, only the current along it and IOUT's own G and C
    assert found.rms < 1e-4
    assert found.g_out == pytest.approx(known.g_out, rel=0.01)
    assert found.c_out == pytest.approx(known.c_out, rel=0.01)


def test_combiner_that_would_not_hold_iout_is_refused():
    u, s, vo, current, _ = combiner_case(g_out=-1e-3)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_combiner(u, s, vo, current, DT)


def test_combiner_with_nan_is_refused():
    u, s, vo, current, _ = combiner_case()
    current[100] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_combiner(u, s, vo, current, DT)


def test_filter_recovered_from_its_y_parameters():
    known = {"c2": 2.05e-12, "l1": 1.25e-9, "r_l1": 6.0, "c3": 1.2e-12, "c_mid": 40e-15, "c_iout": 10e-15,
             "c_bin": 10e-15}
    frequency = np.linspace(1e9, 10e9, 37)
    y11, y12, y22 = fit.filter_y(2 * np.pi * frequency, known)
    start = {"c2": 2.17e-12, "l1": 1.2e-9, "r_l1": 6.2, "c3": 1.26e-12, "c_mid": 43e-15, "c_iout": 10e-15,
             "c_bin": 10e-15}
    found, error = fit.fit_filter(frequency, y11, y12, y22, start)
    assert error < 1e-4
    for name in ("c2", "l1", "r_l1", "c3", "c_mid"):
        assert found[name] == pytest.approx(known[name], rel=1e-3)


def test_input_recovered():
    known = {"c1": 20e-12, "c_rfin": 0.17e-12, "c_v1": 40e-15, "r_term": 56.0}
    frequency = np.linspace(1e9, 10e9, 10)
    found, error = fit.fit_input(frequency, *fit._input_y(2 * np.pi * frequency, known))
    assert error < 1e-9
    assert found == pytest.approx(known)


def test_garbled_sweep_is_refused():
    frequency = np.linspace(1e9, 10e9, 10)
    y = np.ones(10, dtype=complex)
    with pytest.raises(fit.FitError, match="sweep's length"):
        fit.fit_input(frequency, y, y[:9], y)


def test_missing_and_garbled_block_results_are_refused(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        _load(tmp_path / "absent.txt", 4, "characterisation")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2 3\n1e-12 1 2\n")
    with pytest.raises(fit.FitError, match="cannot read"):
        _load(garbled, 4, "characterisation")
    short = tmp_path / "short.txt"
    short.write_text("\n".join("0 1 2" for _ in range(10)) + "\n")
    with pytest.raises(fit.FitError, match="3 columns"):
        _load(short, 4, "characterisation")


def test_card_refuses_a_value_that_is_not_finite():
    with pytest.raises(fit.FitError, match="not finite"):
        fit.model_card("tripler_c8", {"c1": 20e-12, "gm": math.nan})
