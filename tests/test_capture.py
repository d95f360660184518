import math
import re

import pytest

from tripler import capture, trim
from tripler.capture import SimulationError, run_ngspice, source_amplitude, write_deck

F0 = 2.2e9

# a behavioural stand-in for the top: H1 cut deepest at code 11, the Chebyshev cubic for H3
STAND_IN = """\
.subckt tripler RFIN RFOUT T0 T1 T2 T3 VDD VSS
Rin RFIN VSS 50
Bcode code VSS V = (V(T0) + 2*V(T1) + 4*V(T2) + 8*V(T3)) / 1.2
Bunit unit VSS V = V(RFIN) / 0.4467
Bout RFOUT VSS V = (0.002 + 0.01*abs(V(code) - 11))*V(unit) + 0.1*(4*V(unit)*V(unit)*V(unit) - 3*V(unit))
.ends tripler
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "tripler.spice").write_text(STAND_IN)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setattr(capture, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


def pwl_level(points, time):
    """Level of a PWL(...) of 0 / {vdd} points at a time between its corners."""
    level = None
    for corner, value in points:
        if corner <= time:
            level = value
    return level


# DECK TEXT
def test_deck_includes_and_fixture(project):
    deck = project / "run" / "deck.sp"
    write_deck(deck, 100e-9, 8, F0, 3.0)
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:4] == [f".include {project / 'header.spice'}", f".include {project / 'cells.spice'}",
                          f".include {project / 'netlist' / 'tripler.spice'}"]
    for line in ["Vdd vsup 0 {vdd}", "Lsup vsup vddl 1n", "Rsup vddl VDD 0.5", "Rsrc src RFIN 50",
                 "Rload RFOUT 0 50", "Xdut RFIN RFOUT T0 T1 T2 T3 VDD 0 tripler", ".save v(RFOUT)",
                 "tran 1p 1e-07 0 3p", "wrdata capture.txt v(RFOUT)"]:
        assert line in lines
    source = next(line for line in lines if line.startswith("Vin src 0 SIN(0 "))
    assert source.split()[5:] == ["2200000000)", "AC", "1"]
    assert float(source.split()[4]) == pytest.approx(source_amplitude(3.0), rel=1e-5)
    assert source_amplitude(3.0) == pytest.approx(0.8935, abs=5e-4)
    assert lines.index(".control") < lines.index("tran 1p 1e-07 0 3p") < lines.index(".endc")


def test_deck_pwl_spells_codes(project):
    windows, stop = trim.schedule(F0)
    changes = [(0.0, 8)] + [(switch, code) for code, switch, _, _ in windows]
    deck = project / "run" / "deck.sp"
    write_deck(deck, stop, changes, F0, 3.0, extra_lines=["echo done = 1"])
    text = deck.read_text()
    points = {}
    for bit in range(4):
        body = re.search(rf"^VT{bit} T{bit} 0 PWL\((.*)\)$", text, re.M).group(1).split()
        points[bit] = [(float(time), {"0": 0, "{vdd}": 1}[level]) for time, level in zip(body[::2], body[1::2])]
        times = [time for time, _ in points[bit]]
        assert times == sorted(times) and times[0] == 0
        for corner, following in zip(times, times[1:]):
            assert following - corner == pytest.approx(20e-12) or following - corner > 1e-9
    ends = [switch for switch, _ in changes[1:]] + [stop]
    for (switch, code), end in zip(changes, ends):
        middle = (switch + end) / 2
        assert sum(pwl_level(points[bit], middle) << bit for bit in range(4)) == code
    assert "echo done = 1" in text.split(".control")[1]


def test_deck_needs_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        write_deck(tmp_path / "deck.sp", 1e-9, 8, F0, 3.0)


def test_schedule_too_close_refused(project):
    with pytest.raises(ValueError, match="20 ps"):
        write_deck(project / "deck.sp", 1e-9, [(0.0, 8), (1e-9, 3), (1.01e-9, 4)], F0, 3.0)


# NGSPICE RUNS
def test_failing_deck_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nX1 a 0 nosuchthing\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="unknown subckt"):
        run_ngspice(deck, tmp_path / "bad.log")


def test_missing_output_raises(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    run_ngspice(deck, tmp_path / "quiet.log")
    with pytest.raises(SimulationError, match="no output capture.txt"):
        run_ngspice(deck, tmp_path / "quiet.log", outputs=["capture.txt"])


def test_procedure_through_ngspice(project, capsys):
    assert trim.main(["--f0", str(F0)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["code"] == "11"
    assert len(figures) == 17
    assert max(range(16), key=lambda code: float(figures[f"score_c{code}"])) == 11
    assert float(figures["score_c11"]) == pytest.approx(20 * math.log10(0.1 / 0.002), abs=0.2)


def test_procedure_fails_without_top(project, capsys):
    (project / "netlist" / "tripler.spice").unlink()
    assert trim.main(["--f0", str(F0)]) == 1
    assert "capture failed" in capsys.readouterr().err


# COMBINER PROBE
TOP = """\
.subckt tripler RFIN RFOUT T0 T1 T2 T3 VDD VSS
XCORE V1 IOUT T0 T1 T2 T3 GN GP VDD VSS tripler_core
XHPF IOUT BIN MIDDLE VSS tripler_hpf
XL MIDDLE VSS tripler_inductor
.ends tripler
"""


def test_probed_top_puts_the_probe_between_core_and_filter(project):
    (project / "netlist" / "tripler.spice").write_text(TOP)
    text = capture.probed_top(project / "run").read_text()
    assert "Vcombiner IOUT IOUT_FILTER 0" in text
    assert "XHPF IOUT_FILTER BIN MIDDLE VSS tripler_hpf" in text
    assert "XCORE V1 IOUT T0" in text


def test_probed_top_refuses_a_top_without_the_filter_on_iout(project):
    (project / "netlist" / "tripler.spice").write_text(TOP.replace("XHPF IOUT", "XHPF OTHER"))
    with pytest.raises(SimulationError, match="0 filter instances"):
        capture.probed_top(project / "run")


def test_probed_top_refuses_two_filters(project):
    (project / "netlist" / "tripler.spice").write_text(TOP.replace(".ends", "XHPF IOUT BIN2 MIDDLE2 VSS tripler_hpf\n.ends"))
    with pytest.raises(SimulationError, match="2 filter instances"):
        capture.probed_top(project / "run")
