import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES

SCRIPT = Path(__file__).resolve().parent.parent / "layout/merge_fingers.py"


def merge(source, tmp_path, *options):
    merged = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(merged), *options],
                            capture_output=True, text=True)
    return result, merged


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[2], words[4]] = (words[1], words[3], dict(word.split("=") for word in words[6:]))
    return found


@pytest.fixture
def merged(tmp_path):
    result, path = merge(CASES / "fingers.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    return path


def test_fingers_in_both_orientations_merge(merged):
    drain, source, size = devices(merged)["A", "VSS"]
    assert (drain, source) == ("Y", "VSS")
    assert size["w"] == "1u" and size["ng"] == "2"
    # X2 runs from VSS to Y, so its source side counts as drain
    assert (size["ad"], size["as"]) == ("0.2p", "0.5p")
    assert (size["pd"], size["ps"]) == ("2.4u", "5.4u")


def test_devices_on_different_gates_stay_apart(merged):
    found = devices(merged)
    assert set(found) == {("A", "VSS"), ("A", "VDD"), ("Y", "VSS")}
    assert found["Y", "VSS"][2]["ng"] == "1"
    assert found["A", "VDD"][2]["w"] == "1u"


def test_rail_dummy_dropped_and_capacitors_kept(merged):
    text = merged.read_text()
    assert "VSS VSS VSS VSS" not in text
    assert "Cw0 A VSS 1.5e-16" in text and "Cw1 Y VSS 2.5e-16" in text
    assert text.rstrip().endswith(".ends pair")


def test_garbled_device_fails(tmp_path):
    result, path = merge(CASES / "fingers_garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "line 6" in result.stderr and "X4" in result.stderr
    assert not path.exists()


def test_device_with_multiplier_fails(tmp_path):
    source = tmp_path / "multiplied.spice"
    source.write_text((CASES / "fingers.spice").read_text().replace("l=0.13u pre_layout=0\nX4", "l=0.13u m=2 pre_layout=0\nX4"))
    result, _ = merge(source, tmp_path)
    assert result.returncode != 0
    assert "m=2" in result.stderr


def test_kit_passives_are_kept_as_they_are(tmp_path):
    source = tmp_path / "with_passives.spice"
    source.write_text((CASES / "fingers.spice").read_text().replace(
        "Cw0", "X6 A Z VSS rppd w=1u l=7.7u b=0\nX7 Y Z cap_cmim l=14.2u w=14.2u\nCw0").replace(
        ".ends", "Rfloat0 body_6 0 1e15\n.ends"))
    result, merged = merge(source, tmp_path)
    assert result.returncode == 0, result.stderr
    text = merged.read_text()
    assert "X6 A Z VSS rppd w=1u l=7.7u b=0" in text and "X7 Y Z cap_cmim l=14.2u w=14.2u" in text
    assert "Rfloat0 body_6 0 1e15" in text
    assert set(devices(merged)) >= {("A", "VSS"), ("A", "VDD"), ("Y", "VSS")}


def test_merged_devices_keep_the_whole_device_model(merged):
    # Magic writes pre_layout=0 on every finger and extracts nothing inside a device
    assert {size["pre_layout"] for _, _, size in devices(merged).values()} == {"1"}


def test_merged_devices_as_magic_wrote_them_on_request(tmp_path):
    result, merged = merge(CASES / "fingers.spice", tmp_path, "--pre-layout", "0")
    assert result.returncode == 0, result.stderr
    assert {size["pre_layout"] for _, _, size in devices(merged).values()} == {"0"}


def test_device_not_from_an_extraction_fails(tmp_path):
    source = tmp_path / "schematic_like.spice"
    source.write_text((CASES / "fingers.spice").read_text().replace("w=1u l=0.13u pre_layout=0", "w=1u l=0.13u pre_layout=1"))
    result, path = merge(source, tmp_path)
    assert result.returncode != 0
    assert "pre_layout is not 0" in result.stderr and not path.exists()
