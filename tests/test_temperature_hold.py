import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "doc"))
bench = load("temperature_hold_bench", "benches/temperature_hold.py")
record = load("temperature_hold_record", "doc/temperature_hold.py")

HEADER = "* tt temp=27\n.lib models.lib mos_tt\n.option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.2\n"


# HEADER
def test_only_the_temp_line_changes():
    changed = bench.at_temperature(HEADER, -20)
    assert bench.header_temperature(changed) == -20
    assert changed == HEADER.replace(".temp 27", ".temp -20")


@pytest.mark.parametrize("text", [".param vdd=1.2\n", ".temp 27\n.temp 85\n", ".temp 27\n.options temp=85\n",
                                  ".temp 27 85\n"])
def test_unclear_temperature_fails(text):
    with pytest.raises(ValueError):
        bench.at_temperature(text, 85)


# LOG
def test_rows_keep_a_failed_temperature_with_its_reason(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("held_code = 12\nh3_dbm_27c = -1.1\nfund_sup_db_27c = 15.9\n"
                   "error at -20 C: trim_capture.sp failed: timestep too small\n"
                   "h3_dbm_85c = -2.5\nfund_sup_db_85c = 14.2\nbest_code_85c = 15\n"
                   "best_fund_sup_db_85c = 14.5\nloss_db_85c = 0.3\nerror: the runs at -20 C failed\n")
    cold, room, hot = record.rows("tt", log)
    assert cold["status"] == "trim_capture.sp failed: timestep too small" and cold["held_code"] == 12
    assert room["status"] == "ok" and "best_code" not in room
    assert hot["status"] == "ok" and hot["best_code"] == 15 and hot["loss_db"] == 0.3


def test_rows_without_figures_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("held_code = 12\n")
    assert all(row["status"].startswith("printed no") for row in record.rows("tt", log))
    assert all(row["status"] == "the bench left no log" for row in record.rows("tt", tmp_path / "none.log"))
