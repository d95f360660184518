"""Phase-modulation bench: sideband growth through the tripler, and the additive noise floor."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import CAPTURE, bench_main, run_ngspice, source_amplitude, write_deck
from tripler.harmonics import read_wrdata
from tripler.measure import phasors, sideband_dbc
from tripler.trim import trim_on_ngspice

CARRIER = 2.2e9
MODULATION = 20e6
INDEX = 0.03                # rad
SETTLE = 25e-9
WINDOW = 1 / MODULATION     # 50 ns: whole periods of the carrier, its third harmonic and the tone


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = trim_on_ngspice(workdir=folder).code
    print(f"code = {code}")

    # ngspice orders SFFM as (offset, amplitude, modulating tone, index, carrier); its phase
    # term is INDEX * sin(2 pi fm t), a phase modulation of that index
    source = f"SFFM(0 {source_amplitude(3.0):.6g} {MODULATION:.12g} {INDEX} {CARRIER:.12g})"
    deck = folder / "pm.sp"
    saves = ("v(RFIN)", "v(RFOUT)")
    write_deck(deck, SETTLE + WINDOW + 20e-12, code, CARRIER, saves=saves, source=source)
    run_ngspice(deck, folder / "pm.log", outputs=[CAPTURE])
    t, rfin = read_wrdata(folder / CAPTURE, 4, 1)
    _, rfout = read_wrdata(folder / CAPTURE, 4, 3)

    tones_in = phasors(t, rfin, [CARRIER - MODULATION, CARRIER, CARRIER + MODULATION], SETTLE, WINDOW)
    third = 3 * CARRIER
    tones_out = phasors(t, rfout, [third - MODULATION, third, third + MODULATION], SETTLE, WINDOW)
    sideband_in = sideband_dbc(tones_in[CARRIER], tones_in[CARRIER - MODULATION], tones_in[CARRIER + MODULATION])
    sideband_out = sideband_dbc(tones_out[third], tones_out[third - MODULATION], tones_out[third + MODULATION])
    print(f"sideband_in_dbc = {sideband_in:.3f}")
    print(f"sideband_out_dbc = {sideband_out:.3f}")
    print(f"growth_db = {sideband_out - sideband_in:.3f}")

    # .noise linearises at the quiescent point, which the driven circuit never sits in,
    # so this floor is an estimate
    deck = folder / "noise.sp"
    write_deck(deck, None, code, CARRIER, saves=(),
               extra_lines=[f"noise v(RFOUT) Vin lin 1 {third:.6g} {third:.6g}",
                            "setplot noise1", "wrdata noise.txt onoise_spectrum"])
    run_ngspice(deck, folder / "noise.log", outputs=["noise.txt"])
    _, density = read_wrdata(folder / "noise.txt")
    carrier_ms = abs(tones_out[third]) ** 2 / 2
    print(f"noise_floor_dbchz = {10 * math.log10(density[0] ** 2 / carrier_ms):.2f}")


if __name__ == "__main__":
    bench_main(main)
