import math
import re
import sys
from pathlib import Path

import pytest

import make_decks
from tripler import capture
from tripler.capture import pin_drives, pins, source_amplitude, top_saves, write_deck

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

F0 = 2.2e9
REFERENCE = Path(__file__).resolve().parent / "cases" / "decks_tripler.txt"


@pytest.fixture
def corner(monkeypatch):
    """The fixed root and corner files that tests/cases/make_decks.py writes its decks with."""
    monkeypatch.setattr(capture, "ROOT", make_decks.ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", make_decks.HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", make_decks.NETLIST)


def reference():
    """{name: deck text} of tests/cases/decks_tripler.txt."""
    lines = REFERENCE.read_text().splitlines()
    assert lines[0] == "* written by tests/cases/make_decks.py: python3 tests/cases/make_decks.py"
    decks, name = {}, None
    for line in lines[1:]:
        if line.startswith("=== "):
            name = line[4:]
            decks[name] = ""
        else:
            decks[name] += line + "\n"
    return decks


def deck_text(tmp_path, *arguments, **keywords):
    deck = tmp_path / "deck.sp"
    write_deck(deck, *arguments, **keywords)
    return deck.read_text()


def sources(text):
    """{source name: (node, peak volts, phase in degrees, AC field)} of the LO sources in a deck."""
    found = {}
    for match in re.finditer(r"^(Vin\w*) (\w+) 0 SIN\(0 (\S+) 2200000000 0 0 (\S+)\) (AC .*)$", text, re.M):
        found[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)), match.group(5))
    return found


# THE SINGLE-ENDED TOP, AS BEFORE
def test_default_decks_are_the_reference(corner):
    expected = reference()
    assert list(expected) == [name for name, _, _ in make_decks.cases()]
    assert make_decks.decks() == expected


def test_default_top_by_name_is_the_default(corner, tmp_path):
    expected = reference()
    for name, arguments, keywords in make_decks.cases():
        assert deck_text(tmp_path, *arguments, top="tripler", imbalance=(0.0, 0.0), **keywords) == expected[name], name


def test_benches_write_the_reference_decks(corner, tmp_path):
    import main
    import pm
    assert main.SAVES["tripler"] == make_decks.MAIN_SAVES
    _, arguments, keywords = next(case for case in make_decks.cases() if case[0] == "pm")
    keywords = dict(keywords, source=pm.modulated)
    assert deck_text(tmp_path, *arguments, **keywords) == reference()["pm"]


# THE DIFFERENTIAL TOP
def test_diff_deck_drives_both_pins(corner, tmp_path):
    text = deck_text(tmp_path, 100e-9, 8, F0, top="tripler_diff")
    lines = text.splitlines()
    assert f".include {make_decks.ROOT / 'netlist' / 'tripler_diff.spice'}" in lines
    for line in ["VinP srcp 0 SIN(0 0.893367 2200000000 0 0 0) AC 1",
                 "VinN srcn 0 SIN(0 0.893367 2200000000 0 0 180) AC 1 180",
                 "RsrcP srcp RFINP 50", "RsrcN srcn RFINN 50", "Rload RFOUT 0 50",
                 "Xdut RFINP RFINN RFOUT T0 T1 T2 T3 VDD 0 tripler_diff"]:
        assert line in lines
    assert not any(line.startswith(("Vin ", "Rsrc ")) for line in lines)
    assert "Vdd vsup 0 {vdd}" in lines and "VT3 T3 0 PWL(0 {vdd})" in lines


@pytest.mark.parametrize("phase, gain", [(10.0, 1.0), (-10.0, -1.0), (0.0, 3.0), (25.0, 0.0)])
def test_imbalance_split_evenly(corner, tmp_path, phase, gain):
    found = sources(deck_text(tmp_path, 100e-9, 8, F0, top="tripler_diff", imbalance=(phase, gain)))
    (node_p, amplitude_p, phase_p, ac_p), (node_n, amplitude_n, phase_n, ac_n) = found["VinP"], found["VinN"]
    assert (node_p, node_n, ac_p, ac_n) == ("srcp", "srcn", "AC 1", "AC 1 180")
    assert phase_n - phase_p == pytest.approx(180 + phase)
    assert phase_p == pytest.approx(-phase / 2)
    assert 20 * math.log10(amplitude_p / amplitude_n) == pytest.approx(gain, abs=1e-4)
    assert (amplitude_p * amplitude_n) ** 0.5 == pytest.approx(source_amplitude(3.0), rel=1e-5)


def test_each_pin_driven_as_the_single_ended_pin(corner, tmp_path):
    found = sources(deck_text(tmp_path, 100e-9, 8, F0, 6.0, top="tripler_diff"))
    assert found["VinP"][1] == found["VinN"][1] == pytest.approx(source_amplitude(6.0), rel=1e-5)
    assert [drive[1] for drive in pin_drives("tripler_diff", 6.0)] == [source_amplitude(6.0)] * 2


def test_source_function_drives_both_pins(corner, tmp_path):
    import pm
    seen = []

    def source(amplitude, phase_deg):
        seen.append((amplitude, phase_deg))
        return pm.modulated(amplitude, phase_deg)
    lines = deck_text(tmp_path, 100e-9, 8, F0, top="tripler_diff", source=source).splitlines()
    assert seen == [(pytest.approx(source_amplitude(3.0)), 0.0), (pytest.approx(source_amplitude(3.0)), 180.0)]
    assert "VinP srcp 0 SFFM(0 0.893367 20000000 0.03 2200000000) AC 1" in lines
    assert "VinN srcn 0 SFFM(0 0.893367 20000000 0.03 2200000000 0 0 180) AC 1 180" in lines


def test_refusals(corner, tmp_path):
    with pytest.raises(ValueError, match="one LO pin"):
        deck_text(tmp_path, 100e-9, 8, F0, imbalance=(10.0, 0.0))
    with pytest.raises(ValueError, match="unknown top 'tripler_quad'"):
        deck_text(tmp_path, 100e-9, 8, F0, top="tripler_quad")
    with pytest.raises(ValueError, match="two LO pins"):
        deck_text(tmp_path, 100e-9, 8, F0, top="tripler_diff", source="SIN(0 1 2.2e9)")


# NAMES THAT BENCHES SAVE
def test_saved_names_per_top():
    saves = ("v(RFOUT)", "v(RFIN)", "v(src)", "i(Vdd)")
    assert top_saves(saves) == top_saves(saves, "tripler") == saves
    assert top_saves(saves, "tripler_diff") == ("v(RFOUT)", "v(RFINP)", "v(RFINN)", "v(srcp)", "v(srcn)", "i(Vdd)")
    assert [(pin.node, pin.port, pin.tag) for pin in pins("tripler_diff")] == [("srcp", "RFINP", "p"),
                                                                             ("srcn", "RFINN", "n")]


def test_diff_deck_saves_each_pin(corner, tmp_path):
    lines = deck_text(tmp_path, 100e-9, 8, F0, saves=("v(RFOUT)", "v(RFIN)", "v(src)"), top="tripler_diff").splitlines()
    assert ".save v(RFOUT) v(RFINP) v(RFINN) v(srcp) v(srcn)" in lines
    assert "wrdata capture.txt v(RFOUT) v(RFINP) v(RFINN) v(srcp) v(srcn)" in lines


# THE COMBINER PROBE ON THE CHOSEN TOP
def test_probed_top_reads_the_chosen_top(tmp_path, monkeypatch):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "tripler.spice").write_text(".subckt tripler\nXHPF IOUT BIN MIDDLE VSS tripler_hpf\n.ends\n")
    (tmp_path / "netlist" / "tripler_diff.spice").write_text(
        ".subckt tripler_diff\nXHPF IOUT BIN MIDDLE VSS tripler_hpf\nXL MIDDLE VSS tripler_inductor\n.ends\n")
    monkeypatch.setattr(capture, "ROOT", tmp_path)
    path = capture.probed_top(tmp_path, "tripler_diff")
    assert path.name == "tripler_diff_probed.spice"
    text = path.read_text()
    assert ".subckt tripler_diff" in text and "XHPF IOUT_FILTER BIN MIDDLE VSS tripler_hpf" in text
    assert "Vcombiner IOUT IOUT_FILTER 0" in text
    assert capture.probed_top(tmp_path).name == "tripler_probed.spice"


# SUPPLY RAMP
def test_supply_ramp(corner, tmp_path):
    lines = deck_text(tmp_path, 150e-9, 8, F0, saves=("v(RFOUT)", "v(VDD)"), top="tripler_diff",
                      ramp=20e-9).splitlines()
    assert "Vdd vsup 0 PWL(0 0 2e-08 {vdd})" in lines and "Vdd vsup 0 {vdd}" not in lines
    assert "VT3 T3 0 PWL(0 0 2e-08 {vdd})" in lines and "VT0 T0 0 PWL(0 0)" in lines
    with pytest.raises(ValueError, match="after it"):
        deck_text(tmp_path, 150e-9, [(0.0, 8), (10e-9, 9)], F0, ramp=20e-9)
