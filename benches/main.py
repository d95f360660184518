"""Main bench: trim, then captures at 1.9, 2.2 and 2.4 GHz at the picked code, and S11.

Both return losses are also given at codes 0 and 15, the ends of V1's load, and the band's
least fundamental suppression at code 8, before trim. --top tripler_diff drives the
differential top, whose return losses are given for each pin and as the least of the two;
--phase and --gain unbalance its LO. --spectrum-only stops after the long captures' spectrum
figures, as a mismatch sample does; --no-ends leaves out the code ends and the untrimmed band.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from tripler.capture import COMBINER, add_top_argument, bench_main, pins, run_code, run_ngspice, write_deck
from tripler.harmonics import extract, read_wrdata
from tripler.measure import combiner_cut_db, phasors, return_loss_db, skew_deg
from tripler.trim import trim_on_ngspice

FREQUENCIES = (1.9e9, 2.2e9, 2.4e9)
# Lead-in from the operating point and periods captured, per top. The single-ended top's
# harmonics come within 0.04 dB of their level at 55 ns by 10 ns (tt at 2.4 GHz, ss_cold at
# 1.9 GHz, every block extracted). The differential top's inner gates settle through their
# feeds, and near its cut's null H1 still moved 0.21 dB between the halves of 8 periods after
# 15 ns (sf_hot, pins +10 degrees and +1 dB apart), so it keeps 25 ns.
CAPTURES = {"tripler": (10e-9, 8), "tripler_diff": (25e-9, 8)}
TAIL = 20e-12
END_CODES = (0, 15)
END_PERIODS = 4
UNTRIMMED = 8
# v(RFIN) and v(src) stand for each LO pin's; the skew reads the single-ended core's inverse of V1
SAVES = {"tripler": ("v(RFOUT)", "v(RFIN)", "v(src)", "v(VDD)", "i(Vdd)", "v(xdut.iout)",
                     "v(xdut.xcore.v2b)", "v(xdut.gn)", "v(xdut.v1)", "v(xdut.bin)"),
         "tripler_diff": ("v(RFOUT)", "v(RFIN)", "v(src)", "v(VDD)", "i(Vdd)", "v(xdut.iout)",
                          "v(xdut.v1)", "v(xdut.v1n)", "v(xdut.bin)")}


def nominal_header(folder):
    """The corner's header, with the kit's nominal sections in place of the mismatch ones."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not os.environ.get("SIGNOFF_SEED"):
        return header
    nominal = folder / "nominal_header.spice"
    nominal.write_text(header.read_text().replace("_mismatch", ""))
    return nominal


def long_capture(folder, code, f0, setting, saves, name="long"):
    """Waveforms of the saves over the top's captured periods after its lead-in."""
    settle, periods = CAPTURES[setting["top"]]
    return run_code(folder / f"{name}_{f0 / 1e9:.1f}.sp", settle + periods / f0 + TAIL, code, f0, saves=saves,
                    **setting)


def untrimmed_suppression(folder, code, fund, setting):
    """The band's least fundamental suppression at code 8; the picked code's own figures if it is 8."""
    if code == UNTRIMMED:
        return min(fund)
    least = []
    for f0 in FREQUENCIES:
        t, waves = long_capture(folder, UNTRIMMED, f0, setting, ("v(RFOUT)",), name="untrimmed")
        least.append(extract(t, waves["v(RFOUT)"], f0, *CAPTURES[setting["top"]]).fund_sup_db)
    return min(least)


def small_signal_return_loss(folder, code, setting, name="s11", single=False):
    """Least return loss over the band of each LO pin, {tag: dB}.

    The differential top's pins are driven in anti-phase, so each one's is its active
    reflection; with single, also each pin's with the other pin's AC source off, {TAG_single: dB}.
    """
    top = setting["top"]
    sweep = "ac lin 26 1.9e9 2.4e9"
    if len(pins(top)) == 1:
        lines, files = [sweep, "let rl = -db(2*v(RFIN)-1)", f"wrdata {name}.txt rl"], {"": f"{name}.txt"}
    else:
        # each pin's AC source is 1 at its nominal phase, 0 or 180 degrees
        loss = {pin.tag: f"-db(2*v({pin.port})/{'1' if pin.phase_deg == 0 else '(-1)'} - 1)" for pin in pins(top)}
        lines = [sweep]
        files = {pin.tag: f"{name}_{pin.tag}.txt" for pin in pins(top)}
        for pin in pins(top):
            lines += [f"let rl{pin.tag} = {loss[pin.tag]}", f"wrdata {files[pin.tag]} rl{pin.tag}"]
        if single:
            for pin in pins(top):
                other = next(other.source for other in pins(top) if other != pin)
                files[f"{pin.tag}_single"] = f"{name}_{pin.tag}_single.txt"
                lines += [f"alter @{other}[acmag] = 0", sweep, f"let rl{pin.tag} = {loss[pin.tag]}",
                          f"wrdata {files[f'{pin.tag}_single']} rl{pin.tag}", f"alter @{other}[acmag] = 1"]
    deck = folder / f"{name}.sp"
    write_deck(deck, None, code, 2.2e9, saves=("v(RFIN)",), extra_lines=lines, **setting)
    run_ngspice(deck, folder / f"{name}.log", outputs=list(files.values()))
    least = {}
    for key, file in files.items():
        frequency, loss = read_wrdata(folder / file)
        if len(loss) != 26:
            raise RuntimeError(f"S11 sweep gave {len(loss)} points, not 26")
        least[key] = float(np.min(loss))
    return least


def driven_return_loss(folder, code, f0, setting):
    """Return loss of each LO pin, {tag: dB}, at +3 dBm over a few periods after the top's lead-in."""
    settle, _ = CAPTURES[setting["top"]]
    duration = END_PERIODS / f0
    t, waves = run_code(folder / f"driven_c{code}.sp", settle + duration + TAIL, code, f0,
                        saves=("v(src)", "v(RFIN)"), **setting)
    losses = {}
    for pin in pins(setting["top"]):
        source = phasors(t, waves[f"v({pin.node})"], [f0], settle, duration)[f0]
        port = phasors(t, waves[f"v({pin.port})"], [f0], settle, duration)[f0]
        losses[pin.tag] = return_loss_db(source, port)
    return losses


def print_losses(name, losses, suffix):
    """The least over the pins as name, then each pin's, name_TAG, for a top with two pins."""
    print(f"{name}{suffix} = {min(losses.values()):.3f}")
    if len(losses) > 1:
        for tag, loss in losses.items():
            print(f"{name}_{tag}{suffix} = {loss:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_top_argument(parser)
    parser.add_argument("--phase", type=float, default=0.0,
                        help="the N pin's phase less the P pin's, beyond 180 degrees, degrees")
    parser.add_argument("--gain", type=float, default=0.0, help="the P pin's amplitude over the N pin's, dB")
    parser.add_argument("--spectrum-only", action="store_true",
                        help="after the procedure, only the long captures' spectrum figures")
    parser.add_argument("--no-ends", action="store_true",
                        help="leave out the code ends' return losses and the untrimmed band, which no row reads")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    setting = {"top": args.top, "imbalance": (args.phase, args.gain)}
    settle, periods = CAPTURES[args.top]
    # a mismatch sample's rows read the spectrum alone
    full = not (args.spectrum_only or os.environ.get("SIGNOFF_SEED"))
    code = trim_on_ngspice(workdir=folder, header=nominal_header(folder), **setting).code
    print(f"code = {code}")

    h3, fund, second, power, ripple_f, ripple_2f, iout = [], [], [], [], [], [], []
    driven = {pin.tag: [] for pin in pins(args.top)}
    for f0 in FREQUENCIES:
        t, waves = long_capture(folder, code, f0, setting, SAVES[args.top] + ((COMBINER,) if f0 == 2.2e9 else ()))
        tag = f"{f0 / 1e9:.1f}".replace(".", "g")
        spectrum = extract(t, waves["v(RFOUT)"], f0, settle, periods)
        for k in (1, 2, 3):
            print(f"h{k}_dbm_{tag} = {spectrum.dbm(k):.3f}")
        h3.append(spectrum.dbm(3))
        fund.append(spectrum.fund_sup_db)
        second.append(spectrum.h2_sup_db)

        duration = periods / f0
        tones = lambda name, freqs: phasors(t, waves[name], freqs, settle, duration)
        for pin in pins(args.top):
            source, port = tones(f"v({pin.node})", [f0])[f0], tones(f"v({pin.port})", [f0])[f0]
            driven[pin.tag].append(return_loss_db(source, port))
        power.append(-tones("i(Vdd)", [0])[0].real * vdd * 1e3)
        supply = tones("v(VDD)", [f0, 2 * f0])
        ripple_f.append(abs(supply[f0]) * 1e3)
        ripple_2f.append(abs(supply[2 * f0]) * 1e3)
        iout.append(tones("v(xdut.iout)", [0])[0].real / vdd)
        if full:
            print(f"v1_mv_{tag} = {abs(tones('v(xdut.v1)', [f0])[f0]) * 1e3:.2f}")
            if "v(xdut.v1n)" in waves:
                print(f"v1n_mv_{tag} = {abs(tones('v(xdut.v1n)', [f0])[f0]) * 1e3:.2f}")
            print(f"bin_h3_mv_{tag} = {abs(tones('v(xdut.bin)', [3 * f0])[3 * f0]) * 1e3:.2f}")
            print(f"rfout_h3_mv_{tag} = {abs(spectrum.H[3]) * 1e3:.2f}")
        if f0 == 2.2e9:
            if full:
                combiner = tones(COMBINER, [f0, 3 * f0])
                print(f"combiner_h1_ma = {abs(combiner[f0]) * 1e3:.4f}")
                print(f"combiner_h3_ma = {abs(combiner[3 * f0]) * 1e3:.4f}")
            print(f"combiner_cut_db = {combiner_cut_db(t, waves[COMBINER], f0, settle, duration):.3f}")
        if full and f0 == max(FREQUENCIES) and "v(xdut.xcore.v2b)" in waves:
            drive = tones("v(xdut.xcore.v2b)", [f0])[f0]
            gate = tones("v(xdut.gn)", [f0])[f0]
            print(f"skew_deg_2g4 = {skew_deg(drive, gate):.2f}")

    print(f"h3_min_dbm = {min(h3):.3f}")
    print(f"fund_sup_min_db = {min(fund):.3f}")
    print(f"h2_sup_min_db = {min(second):.3f}")
    if full:
        print_losses("rl_driven", {tag: min(losses) for tag, losses in driven.items()}, "_min_db")
        print(f"power_mw = {max(power):.3f}")
        print(f"vdd_ripple_f_mv = {max(ripple_f):.3f}")
        print(f"vdd_ripple_2f_mv = {max(ripple_2f):.3f}")
    print(f"iout_dc_min_frac = {min(iout):.4f}")
    print(f"iout_dc_max_frac = {max(iout):.4f}")
    if not full:
        return
    if len(pins(args.top)) > 1:
        print(f"iout_dc_dev_frac = {max(abs(level - 0.5) for level in iout):.4f}")
        losses = small_signal_return_loss(folder, code, setting, single=True)
        print_losses("rl", {pin.tag: losses[pin.tag] for pin in pins(args.top)}, "_min_db")
        for pin in pins(args.top):
            print(f"rl_{pin.tag}_single_db = {losses[f'{pin.tag}_single']:.3f}")
    else:
        print(f"rl_min_db = {small_signal_return_loss(folder, code, setting)['']:.3f}")

    # CODE ENDS AND THE UNTRIMMED BAND
    if args.no_ends:
        return
    print(f"fund_sup_code8_min_db = {untrimmed_suppression(folder, code, fund, setting):.3f}")
    for end in END_CODES:
        print_losses("rl", small_signal_return_loss(folder, end, setting, f"s11_c{end}"), f"_c{end}_db")
    for end in END_CODES:
        print_losses("rl_driven", driven_return_loss(folder, end, max(FREQUENCIES), setting), f"_c{end}_db")


if __name__ == "__main__":
    bench_main(main)
