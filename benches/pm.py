"""Phase-modulation bench: sideband growth through the tripler, and the additive noise floor.

--top takes another top by name; a differential top's pins carry the same modulated tone in
anti-phase, and the input's sidebands are read from the difference of its pins.
"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tripler.capture import (CAPTURE, COMPARISON_STEP, add_top_argument, bench_main, pins, run_ngspice, top_saves,
                             write_deck)
from tripler.harmonics import read_wrdata
from tripler.measure import phasors, sideband_dbc
from tripler.trim import trim_on_ngspice

CARRIER = 2.2e9
MODULATION = 20e6
INDEX = 0.03                # rad
SETTLE = 15e-9             # lead-in, many times the 1.1 ns of IOUT and BIN
WINDOW = 1 / MODULATION     # 50 ns: whole periods of the carrier, its third harmonic and the tone


def modulated(amplitude, phase_deg):
    """The source's waveform: the carrier phase-modulated by the tone, at the pin's amplitude and phase."""
    # ngspice orders SFFM as (offset, amplitude, modulating tone, index, carrier, delay, tone's
    # phase, carrier's phase); its phase term is INDEX * sin(2 pi fm t), a phase modulation of
    # that index. The carrier at 180 degrees is the whole waveform inverted, the anti-phase pin's
    phase = f" 0 0 {phase_deg:.12g}" if phase_deg else ""
    return f"SFFM(0 {amplitude:.6g} {MODULATION:.12g} {INDEX} {CARRIER:.12g}{phase})"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_top_argument(parser)
    top = parser.parse_args().top
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = trim_on_ngspice(workdir=folder, top=top).code
    print(f"code = {code}")

    deck = folder / "pm.sp"
    saves = top_saves(("v(RFIN)", "v(RFOUT)"), top)
    write_deck(deck, SETTLE + WINDOW + 20e-12, code, CARRIER, saves=saves, source=modulated, top=top,
               max_step=COMPARISON_STEP)
    run_ngspice(deck, folder / "pm.log", outputs=[CAPTURE])
    waves = {}
    for index, name in enumerate(saves):
        t, waves[name] = read_wrdata(folder / CAPTURE, 2 * len(saves), 2 * index + 1)
    rfout = waves["v(RFOUT)"]
    # the LO as the top takes it: its only pin, or the first pin less the anti-phase one
    ports = [waves[f"v({pin.port})"] for pin in pins(top)]
    rfin = ports[0] - ports[1] if len(ports) == 2 else ports[0]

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
    write_deck(deck, None, code, CARRIER, saves=(), top=top,
               extra_lines=[f"noise v(RFOUT) {pins(top)[0].source} lin 1 {third:.6g} {third:.6g}",
                            "setplot noise1", "wrdata noise.txt onoise_spectrum"])
    run_ngspice(deck, folder / "noise.log", outputs=["noise.txt"])
    _, density = read_wrdata(folder / "noise.txt")
    carrier_ms = abs(tones_out[third]) ** 2 / 2
    print(f"noise_floor_dbchz = {10 * math.log10(density[0] ** 2 / carrier_ms):.2f}")


if __name__ == "__main__":
    bench_main(main)
