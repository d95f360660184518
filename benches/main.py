"""Main bench: trim, then long captures at 1.9, 2.2 and 2.4 GHz at the picked code, and S11.

Both return losses are also given at codes 0 and 15, the ends of V1's load, and the band's
least fundamental suppression at code 8, before trim.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from tripler.capture import CAPTURE, COMBINER, bench_main, run_code, run_ngspice, write_deck
from tripler.harmonics import extract, read_wrdata
from tripler.measure import combiner_cut_db, phasors, return_loss_db, skew_deg
from tripler.trim import trim_on_ngspice

FREQUENCIES = (1.9e9, 2.2e9, 2.4e9)
SETTLE = 25e-9
PERIODS = 16
TAIL = 20e-12
END_CODES = (0, 15)
END_PERIODS = 4
UNTRIMMED = 8
SAVES = ("v(RFOUT)", "v(RFIN)", "v(src)", "v(VDD)", "i(Vdd)", "v(xdut.iout)",
         "v(xdut.xcore.v2b)", "v(xdut.gn)", "v(xdut.v1)", "v(xdut.bin)")


def nominal_header(folder):
    """The corner's header, with the kit's nominal sections in place of the mismatch ones."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not os.environ.get("SIGNOFF_SEED"):
        return header
    nominal = folder / "nominal_header.spice"
    nominal.write_text(header.read_text().replace("_mismatch", ""))
    return nominal


def long_capture(folder, code, f0, saves=SAVES, name="long"):
    """Waveforms of the saves over 16 periods after 25 ns of settling."""
    return run_code(folder / f"{name}_{f0 / 1e9:.1f}.sp", SETTLE + PERIODS / f0 + TAIL, code, f0, saves=saves)


def untrimmed_suppression(folder, code, fund):
    """The band's least fundamental suppression at code 8; the picked code's own figures if it is 8."""
    if code == UNTRIMMED:
        return min(fund)
    least = []
    for f0 in FREQUENCIES:
        t, waves = long_capture(folder, UNTRIMMED, f0, saves=("v(RFOUT)",), name="untrimmed")
        least.append(extract(t, waves["v(RFOUT)"], f0, SETTLE, PERIODS).fund_sup_db)
    return min(least)


def small_signal_return_loss(folder, code, name="s11"):
    deck = folder / f"{name}.sp"
    write_deck(deck, None, code, 2.2e9, saves=("v(RFIN)",),
               extra_lines=["ac lin 26 1.9e9 2.4e9", "let rl = -db(2*v(RFIN)-1)", f"wrdata {name}.txt rl"])
    run_ngspice(deck, folder / f"{name}.log", outputs=[f"{name}.txt"])
    frequency, loss = read_wrdata(folder / f"{name}.txt")
    if len(loss) != 26:
        raise RuntimeError(f"S11 sweep gave {len(loss)} points, not 26")
    return float(np.min(loss))


def driven_return_loss(folder, code, f0):
    """Return loss at +3 dBm over a few periods after 25 ns of settling."""
    saves = ("v(src)", "v(RFIN)")
    duration = END_PERIODS / f0
    deck = folder / f"driven_c{code}.sp"
    write_deck(deck, SETTLE + duration + TAIL, code, f0, saves=saves)
    run_ngspice(deck, deck.with_suffix(".log"), outputs=[CAPTURE])
    t, source = read_wrdata(folder / CAPTURE, 4, 1)
    _, port = read_wrdata(folder / CAPTURE, 4, 3)
    source = phasors(t, source, [f0], SETTLE, duration)[f0]
    port = phasors(t, port, [f0], SETTLE, duration)[f0]
    return return_loss_db(source, port)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = trim_on_ngspice(workdir=folder, header=nominal_header(folder)).code
    print(f"code = {code}")

    h3, fund, second, driven, power, ripple_f, ripple_2f, iout = [], [], [], [], [], [], [], []
    for f0 in FREQUENCIES:
        t, waves = long_capture(folder, code, f0, SAVES + ((COMBINER,) if f0 == 2.2e9 else ()))
        tag = f"{f0 / 1e9:.1f}".replace(".", "g")
        spectrum = extract(t, waves["v(RFOUT)"], f0, SETTLE, PERIODS)
        for k in (1, 2, 3):
            print(f"h{k}_dbm_{tag} = {spectrum.dbm(k):.3f}")
        h3.append(spectrum.dbm(3))
        fund.append(spectrum.fund_sup_db)
        second.append(spectrum.h2_sup_db)

        duration = PERIODS / f0
        tones = lambda name, freqs: phasors(t, waves[name], freqs, SETTLE, duration)
        source, port = tones("v(src)", [f0])[f0], tones("v(RFIN)", [f0])[f0]
        driven.append(return_loss_db(source, port))
        power.append(-tones("i(Vdd)", [0])[0].real * vdd * 1e3)
        supply = tones("v(VDD)", [f0, 2 * f0])
        ripple_f.append(abs(supply[f0]) * 1e3)
        ripple_2f.append(abs(supply[2 * f0]) * 1e3)
        iout.append(tones("v(xdut.iout)", [0])[0].real / vdd)
        print(f"v1_mv_{tag} = {abs(tones('v(xdut.v1)', [f0])[f0]) * 1e3:.2f}")
        print(f"bin_h3_mv_{tag} = {abs(tones('v(xdut.bin)', [3 * f0])[3 * f0]) * 1e3:.2f}")
        print(f"rfout_h3_mv_{tag} = {abs(spectrum.H[3]) * 1e3:.2f}")
        if f0 == 2.2e9:
            combiner = tones(COMBINER, [f0, 3 * f0])
            print(f"combiner_h1_ma = {abs(combiner[f0]) * 1e3:.4f}")
            print(f"combiner_h3_ma = {abs(combiner[3 * f0]) * 1e3:.4f}")
            print(f"combiner_cut_db = {combiner_cut_db(t, waves[COMBINER], f0, SETTLE, duration):.3f}")
        if f0 == max(FREQUENCIES):
            drive = tones("v(xdut.xcore.v2b)", [f0])[f0]
            gate = tones("v(xdut.gn)", [f0])[f0]
            print(f"skew_deg_2g4 = {skew_deg(drive, gate):.2f}")

    print(f"h3_min_dbm = {min(h3):.3f}")
    print(f"fund_sup_min_db = {min(fund):.3f}")
    print(f"h2_sup_min_db = {min(second):.3f}")
    print(f"rl_driven_min_db = {min(driven):.3f}")
    print(f"power_mw = {max(power):.3f}")
    print(f"vdd_ripple_f_mv = {max(ripple_f):.3f}")
    print(f"vdd_ripple_2f_mv = {max(ripple_2f):.3f}")
    print(f"iout_dc_min_frac = {min(iout):.4f}")
    print(f"iout_dc_max_frac = {max(iout):.4f}")
    print(f"rl_min_db = {small_signal_return_loss(folder, code):.3f}")

    # CODE ENDS AND THE UNTRIMMED BAND
    # V1's load spread over the codes and the untrimmed figure belong to the corner; a
    # mismatch sample skips them
    if os.environ.get("SIGNOFF_SEED"):
        return
    print(f"fund_sup_code8_min_db = {untrimmed_suppression(folder, code, fund):.3f}")
    for end in END_CODES:
        print(f"rl_c{end}_db = {small_signal_return_loss(folder, end, f's11_c{end}'):.3f}")
    for end in END_CODES:
        print(f"rl_driven_c{end}_db = {driven_return_loss(folder, end, max(FREQUENCIES)):.3f}")


if __name__ == "__main__":
    bench_main(main)
