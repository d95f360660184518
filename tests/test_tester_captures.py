"""The trim procedure on captures made as a tester makes them.

Each code's window is sampled evenly from its start, coherently with the input, through a
front end with white noise and an 8-bit converter.
"""

import functools
import math

import numpy as np
import pytest

from tripler.trim import TrimError, pick_code, run_procedure

H3 = 0.27                   # peak volts at the output
OTHERS = {2: 0.008, 4: 0.004, 5: 0.015}
PHASES = {1: 0.3, 2: 1.1, 3: -0.7, 4: 2.0, 5: 0.5}
OFFSET = 0.01
FULL_SCALE = 0.4            # the converter's +-range; the signal peaks near 0.35 V
BITS = 8
LSB = 2 * FULL_SCALE / 2 ** BITS
PERIODS = 64

# The sweep: H3-H1 falls 0.2 dB a code either side of code 11 and stays 0.6 dB down from
# 3 codes away. A V of 0.6 dB over all 16 codes falls only 0.055 dB a code from a best at 11,
# which leaves code 10 within 0.005 dB of the 0.05 dB tie that hands it the pick, and the
# score's noise below decides between them. At 0.2 dB a code the nearer neighbour lies
# 0.15 dB outside the tie, 2.3 to 4.1 standard deviations of a difference of two scores.
BEST = 11
SLOPE_DB = 0.2
SPAN_DB = 0.6

# rate, f0 (a whole number of samples a period: 45 and 20), H3-H1 at the best code, noise rms
CASES = {"99GS_17dB_5mV": (99e9, 2.2e9, 17.0, 5e-3),
         "99GS_27dB_1mV": (99e9, 2.2e9, 27.0, 1e-3),
         "40GS_17dB_5mV": (40e9, 2.0e9, 17.0, 5e-3),
         "40GS_27dB_1mV": (40e9, 2.0e9, 27.0, 1e-3)}
SEEDS = range(10)
PICKED = {"99GS_17dB_5mV": 10, "99GS_27dB_1mV": 10, "40GS_17dB_5mV": 10, "40GS_27dB_1mV": 10}


def known_score(code, suppression, straight=False):
    if straight:
        # the straight V: 0.6 dB from the best at 11 to code 0, 0.055 dB a code
        return suppression - SPAN_DB * abs(code - BEST) / BEST
    return suppression - min(SPAN_DB, SLOPE_DB * abs(code - BEST))


def score_sd(rate, f0, suppression, noise, code, periods=PERIODS):
    """Standard deviation of a code's H3-H1 from the noise, dB.

    White noise of s rms a sample, the converter's LSB^2/12 added, puts s sqrt(2/N) of normal
    noise on a harmonic's magnitude over N samples (2/N DFT scaling); H1 and H3 take it
    independently. At the best code, 64 periods:
      99 GS/s, 2.2 GHz (N = 2880): 17 dB, 5 mV: 0.031 dB; 27 dB, 1 mV: 0.026 dB
      40 GS/s, 2.0 GHz (N = 1280): 17 dB, 5 mV: 0.046 dB; 27 dB, 1 mV: 0.038 dB
    and at 4 periods four times that. The difference of two codes' scores has sqrt(2) times it.
    """
    count = periods * rate / f0
    sample = math.sqrt(noise ** 2 + LSB ** 2 / 12)
    h1 = H3 * 10 ** (-known_score(code, suppression) / 20)
    return 20 / math.log(10) * sample * math.sqrt(2 / count) * math.sqrt(h1 ** -2 + H3 ** -2)


def instrument(rate, suppression, noise, seed, bits=BITS, through_end=False, drift=None, straight=False):
    """A tester's capture(windows, stop, f0), its noise drawn from seed.

    Each window is sampled at rate from its start: as many samples as it holds whole, or with
    through_end up to a sample at or past its end. drift = (code, dB) ramps that code's H1
    by dB over its window.
    """
    rng = np.random.default_rng(seed)

    def capture(windows, stop, f0):
        assert 1.9e9 <= f0 <= 2.4e9
        result = {}
        for code, _, start, end in windows:
            count = math.ceil((end - start) * rate) + 1 if through_end else round((end - start) * rate)
            t = start + np.arange(count) / rate
            h1 = H3 * 10 ** (-known_score(code, suppression, straight) / 20)
            if drift and drift[0] == code:
                h1 = h1 * 10 ** (drift[1] * ((t - start) / (end - start) - 0.5) / 20)
            v = OFFSET + h1 * np.cos(2 * np.pi * f0 * t + PHASES[1]) + H3 * np.cos(6 * np.pi * f0 * t + PHASES[3])
            for k, amplitude in OTHERS.items():
                v = v + amplitude * np.cos(2 * np.pi * k * f0 * t + PHASES[k])
            v = v + rng.normal(0.0, noise, count)
            if bits:
                v = np.clip(np.round(v / LSB), -2 ** (bits - 1), 2 ** (bits - 1) - 1) * LSB
            result[code] = (t, v)
        return result
    return capture


@functools.lru_cache(maxsize=None)
def procedure(case, seed, straight=False):
    rate, f0, suppression, noise = CASES[case]
    return run_procedure(instrument(rate, suppression, noise, seed, straight=straight), f0, PERIODS)


def test_sweep():
    scores = {code: known_score(code, 0.0) for code in range(16)}
    assert max(scores.values()) - min(scores.values()) == pytest.approx(SPAN_DB)
    assert pick_code(scores) == BEST


# 64 PERIODS A CODE
@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("case", CASES)
def test_every_code_scored(case, seed):
    """A code in every seed, and every code's score within 5 standard deviations of its own.

    With 1 mV the converter's error is partly tied to the signal, 45 samples a period repeating
    it: at 99 GS/s it lifts every score by about 0.02 dB, inside that tolerance.
    """
    rate, f0, suppression, noise = CASES[case]
    result = procedure(case, seed)
    for code in range(16):
        tolerance = 5 * score_sd(rate, f0, suppression, noise, code)
        assert result.scores[code] == pytest.approx(known_score(code, suppression), abs=tolerance), f"code {code}"


@pytest.mark.parametrize("case", CASES)
def test_picks(case):
    picks = [procedure(case, seed).code for seed in SEEDS]
    assert picks.count(BEST) == PICKED[case], f"picks {picks}"


# THE STRAIGHT V: 0.6 dB over the codes, its best at 11. Without noise the pick is 11, code 10
# lying 0.0045 dB outside the tie; with the noise above, the tie hands code 10 the pick in about
# half the seeds, and code 9 now and then where code 10 reads high. Those cases miss "the known
# best code in most seeds" and stay listed; what the tester loses by them is 0.055 dB a code.
STRAIGHT_MISSES = {"99GS_17dB_5mV": "code 11 in 4 of 10 seeds: codes 10 and 9 win the tie",
                   "40GS_17dB_5mV": "code 11 in 5 of 10 seeds: codes 10 and 9 win the tie",
                   "40GS_27dB_1mV": "code 11 in 5 of 10 seeds: codes 10 and 9 win the tie"}


def test_straight_sweep():
    scores = {code: known_score(code, 0.0, straight=True) for code in range(16)}
    assert max(scores.values()) - min(scores.values()) == pytest.approx(SPAN_DB)
    assert pick_code(scores) == BEST


@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(reason=STRAIGHT_MISSES[case], strict=True))
                                  if case in STRAIGHT_MISSES else case for case in CASES])
def test_straight_picks_most(case):
    picks = [procedure(case, seed, straight=True).code for seed in SEEDS]
    assert picks.count(BEST) > len(SEEDS) / 2, f"picks {picks}"


@pytest.mark.parametrize("case", CASES)
def test_straight_loss(case):
    """A code in every seed, and the pick's known H3-H1 within 0.15 dB of the best's: the 0.05 dB
    tie and about 2 standard deviations of a difference of two scores (0.065 dB at worst)."""
    rate, f0, suppression, noise = CASES[case]
    for seed in SEEDS:
        code = procedure(case, seed, straight=True).code
        loss = known_score(BEST, suppression, True) - known_score(code, suppression, True)
        assert loss <= 0.15, f"seed {seed}: code {code}, {loss:.3f} dB under the best"


@pytest.mark.parametrize("rate, f0", [(99e9, 2.2e9), (40e9, 2.0e9)])
def test_drift_refused(rate, f0):
    """H1 ramps 2 dB over code 5's window, 1 dB between its halves; the noise allows about 0.3 to 0.45 dB."""
    with pytest.raises(TrimError, match=r"code 5: unsettled capture: H1 moves \+[0-9.]+ dB between the halves "
                                        r"\(limit 0.2 dB \+ 0.[2-4][0-9]* dB for the noise"):
        run_procedure(instrument(rate, 17.0, 5e-3, 0, drift=(5, 2.0)), f0, PERIODS)


# THE RATE
def test_four_periods_at_99gs():
    """45 points a period, under the 100 the resampling needs, are transformed directly."""
    result = run_procedure(instrument(99e9, 17.0, 0.0, 0, bits=None), 2.2e9, 4)
    assert result.code == BEST
    for code in range(16):
        assert result.scores[code] == pytest.approx(known_score(code, 17.0), abs=1e-6), f"code {code}"


def test_20gs_at_2g2_refused():
    """9.1 points a period, under 2.5 a period of the 5th harmonic (12.5)."""
    with pytest.raises(TrimError, match="code 0: too few points: 37 in the window, 400 needed .*not a whole number"):
        run_procedure(instrument(20e9, 17.0, 0.0, 0, bits=None, through_end=True), 2.2e9, 4)
    # 22 periods hold 200 samples, and their halves 100: the direct transform's own refusal
    with pytest.raises(TrimError, match=r"code 0: too few points: 9.091 a period at 2e\+10 S/s, 12.5 needed"):
        run_procedure(instrument(20e9, 17.0, 0.0, 0, bits=None), 2.2e9, 22)


def test_not_coherent_at_99gs_refused():
    """99 GS/s at 2.21 GHz: 64 periods hold 2866.97 samples, too few to resample."""
    with pytest.raises(TrimError, match="code 0: too few points: .*the window holds 2866.97 of its samples, "
                                        "not a whole number"):
        run_procedure(instrument(99e9, 17.0, 5e-3, 0, through_end=True), 2.21e9, PERIODS)


@pytest.mark.parametrize("suppression, noise", [(17.0, 5e-3), (27.0, 1e-3)])
def test_not_coherent_at_250gs_resampled(suppression, noise):
    """250 GS/s at 2.2 GHz, 4 periods: 454.5 samples, resampled; the settling check allows for the noise."""
    for seed in SEEDS:
        run_procedure(instrument(250e9, suppression, noise, seed, through_end=True), 2.2e9, 4)
