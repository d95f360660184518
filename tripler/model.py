"""The behavioural model at one corner: its block simulations, its fit into cards, and its runs."""

import math
from pathlib import Path

import numpy as np

from .capture import SimulationError, run_ngspice
from .harmonics import CaptureError, extract
from .model_decks import CAPTURE, PROBES, characterisation_deck, model_deck, small_signal_deck
from .model_fit import (FitError, fit_buffer, fit_buffer_swing, fit_combiner, fit_driver, fit_filter, fit_input,
                        fit_v1_load, model_card)

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "osdi" / "tripler.osdi"

# LO conditions of the characterisation run: the nominal first, then the power sweep's and
# the band's reach, so the fit holds from -5 to +10 dBm and from 1.8 to 2.5 GHz, and the
# band's ends at 0 and +6 dBm, the corners of the grid where the model is held within 1 dB
NOMINAL = (2.2e9, 3.0)
CONDITIONS = (NOMINAL, (2.2e9, -5.0), (2.2e9, 0.0), (2.2e9, 6.0), (2.2e9, 10.0), (1.8e9, 3.0), (2.5e9, 3.0),
              (1.9e9, 0.0), (2.4e9, 0.0), (1.9e9, 6.0), (2.4e9, 6.0))
WARMUP = 20e-9
DWELL = 3e-9
SKIP = 0.1e-9               # after each step, past the code's and the amplitude's edges
NOMINAL_WEIGHT = 4.0        # the nominal condition's weight in the combiner's fit
# Other conditions' weights, (f0, pin_dbm) -> weight, 1 where not named. At 0 dBm the third
# harmonic climbs steeply with the drive, so the drivers' and the combiner's errors cost most
# there (Model, in the failure notes)
WEIGHTS = {(2.2e9, 0.0): 3.0, (1.9e9, 0.0): 3.0, (2.4e9, 0.0): 3.0}
STEP = 1e-12                # the capture's grid

# The drawn values the filter's fit starts from (netlist/tripler_hpf.spice, netlist/tripler_inductor.spice)
FILTER_START = {"c2": 2.17e-12, "l1": 1.2e-9, "r_l1": 2 * math.pi * 6.6e9 * 1.2e-9 / 8, "c3": 1.26e-12,
                "c_mid": 43e-15, "c_iout": 10e-15, "c_bin": 10e-15}
# The buffer's output coupling and RFOUT's plate and wire (netlist/tripler_buffer.spice)
C4, C_RFOUT = 6.9e-12, 52e-15
OUTPUT_BAND = (5.4e9, 7.6e9)


def _load(path, columns, name):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{name}: cannot read {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 4:
        raise FitError(f"{name}: {path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                       f"not {columns} columns")
    return data


def characterise(folder, codes, conditions=CONDITIONS):
    """Runs the probed characterisation and the small-signal sweeps; returns their data."""
    folder = Path(folder)
    windows, stop = characterisation_deck(folder / "characterisation.sp", codes, conditions,
                                          warmup=WARMUP, dwell=DWELL)
    run_ngspice(folder / "characterisation.sp", folder / "characterisation.log", outputs=[CAPTURE])
    saves = small_signal_deck(folder / "small_signal.sp")
    run_ngspice(folder / "small_signal.sp", folder / "small_signal.log", outputs=["small_signal.txt"])

    raw = _load(folder / CAPTURE, 2 * len(PROBES), "characterisation")
    t = raw[:, 0]
    if t[-1] < stop - 2 * STEP:
        raise FitError(f"characterisation: capture ends at {t[-1]:.6g} s, the run at {stop:.6g} s")
    waves = dict(zip(("v1", "v2", "vo", "i_v1", "i_out", "v_bin", "v_rfout"), raw[:, 1::2].T))
    table = _load(folder / "small_signal.txt", 4 * len(saves), "small-signal sweeps")
    frequency = table[:, 0]
    values = {probe: table[:, 4 * k + 1] + 1j * table[:, 4 * k + 3] for k, probe in enumerate(saves)}
    return {"t": t, "waves": waves, "windows": windows, "frequency": frequency, "small": values,
            "codes": tuple(codes)}


def _mask(t, spans):
    mask = np.zeros(t.size, dtype=bool)
    for start, end in spans:
        mask |= (t >= start) & (t < end)
    return mask


def _whole_periods(t, end, f0, periods):
    return (t >= end - periods / f0) & (t < end)


def _weights(t, windows):
    """Each point's weight in the fits: its window's condition's, NOMINAL_WEIGHT at the nominal one."""
    weights = np.ones(t.size)
    for _, f0, pin, start, end in windows:
        weight = NOMINAL_WEIGHT if (f0, pin) == NOMINAL else WEIGHTS.get((f0, pin), 1.0)
        if weight != 1.0:
            weights[_mask(t, [(start + SKIP, end)])] = weight
    return weights


def fit_cards(data, vdd):
    """One card a code, named tripler_cCODE, from the block data; and a report of each fit's residual."""
    t, waves, windows, small = data["t"], data["waves"], data["windows"], data["small"]
    if np.any(np.abs(np.diff(t) - STEP) > STEP * 1e-3):
        raise FitError("characterisation: capture not on its uniform 1 ps grid")
    y = {key: -value for key, value in small.items() if key.startswith("i(VP")}

    def port(block, row, column):
        # copy a drives port 1, copy b port 2; y_rc is the current into port r per volt at port c
        copy = "a" if column == 1 else "b"
        return y[f"i(VP{row}{block}{copy})"]

    frequency = data["frequency"]
    input_values, input_error = fit_input(frequency, port("in", 1, 1), port("in", 1, 2), port("in", 2, 2))
    filter_values, filter_error = fit_filter(frequency, port("hpf", 1, 1), port("hpf", 1, 2), port("hpf", 2, 2),
                                             FILTER_START)
    v_bin = small["v(BIN)"]
    buffer_values, buffer_error = fit_buffer(frequency, small["i(VSENSE)"] / v_bin, small["v(RFOUT)"] / v_bin,
                                             C4, C_RFOUT, OUTPUT_BAND)

    spans = [slice(int(np.searchsorted(t, start + 0.5e-9)), int(np.searchsorted(t, end))) for *_, start, end in windows]
    swing, swing_rms = fit_buffer_swing(waves["v_bin"], waves["v_rfout"], STEP, spans, buffer_values)
    buffer_values.update(swing)

    # DC levels, from whole periods at the end of the warm-up (code 8, nominal LO)
    warm = _whole_periods(t, WARMUP, NOMINAL[0], 20)
    v1_dc = float(np.mean(waves["v1"][warm]))

    # the drivers are fitted at every condition, weighted and judged like the combiner at the nominal one
    after = t >= WARMUP - 2e-9
    nominal = _mask(t, [(start + SKIP, end) for _, f0, pin, start, end in windows if (f0, pin) == NOMINAL])
    driver, driver_rms = fit_driver(waves["v1"][after], waves["v2"][after], STEP, vdd,
                                    weights=_weights(t, windows)[after], judged=nominal[after])
    s = driver.s(waves["v1"], STEP)
    u = waves["v1"] - v1_dc

    shared = dict(vdd=vdd, v1_dc=v1_dc, **input_values, tau_in=driver.tau_in, v_trip=driver.v_trip,
                  v_width=driver.v_width, tau_out=driver.tau_out, **filter_values, **buffer_values)
    report = {"fit_input_err": input_error, "fit_filter_err": filter_error, "fit_buffer_err_db": buffer_error,
              "fit_buffer_swing_rms": swing_rms,
              "fit_driver_rms": driver_rms}
    cards = {}
    for code in data["codes"]:
        own = [window for window in windows if window[0] == code]
        if not own:
            raise FitError(f"characterisation: no window at code {code}")
        mask = _mask(t, [(start + SKIP, end) for _, _, _, start, end in own])
        nominal = [window for window in own if (window[1], window[2]) == NOMINAL]
        if not nominal:
            raise FitError(f"characterisation: no nominal window at code {code}")
        vo_dc = float(np.mean(waves["vo"][_whole_periods(t, nominal[0][4], NOMINAL[0], 4)]))
        weights = _weights(t, own)
        combiner = fit_combiner(u, s, waves["vo"] - vo_dc, waves["i_out"], STEP, mask, weights)
        load, load_rms = fit_v1_load(waves["v1"], vdd / 2 * (1 + s), waves["i_v1"], STEP, mask)
        report[f"fit_core_rms_c{code}"] = combiner.rms
        report[f"fit_v1_load_rms_c{code}"] = load_rms
        cards[f"tripler_c{code}"] = model_card(f"tripler_c{code}", dict(shared, vo_dc=vo_dc, **load,
                                                                       **combiner.parameters()))
    return cards, report


def run_model(folder, cards, instances, settle=20e-9, periods=16, name="model_run"):
    """The model's copies, [(label, card name, f0, pin_dbm)]: the output's harmonics over the last whole periods."""
    if not OSDI.exists():
        raise SimulationError(f"the compiled model {OSDI} is missing: run make model")
    folder = Path(folder)
    stop = settle + periods / min(f0 for _, _, f0, _ in instances)
    saves = model_deck(folder / f"{name}.sp", cards, instances, stop, OSDI)
    run_ngspice(folder / f"{name}.sp", folder / f"{name}.log", outputs=["model_capture.txt"])
    raw = _load(folder / "model_capture.txt", 2 * len(saves), "model run")
    spectra = {}
    for k, (label, _, f0, _) in enumerate(instances):
        try:
            spectra[label] = extract(raw[:, 2 * k], raw[:, 2 * k + 1], f0, stop - periods / f0, periods)
        except CaptureError as error:
            raise SimulationError(f"model run, {label}: {error}") from None
    return spectra
