import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from datasheet_records import outermost  # noqa: E402


def test_two_sided_row_takes_the_value_outside():
    assert outermost([6, 8, 15, 8, 8], 3, 12) == 15
    assert outermost([1, 8, 11], 3, 12) == 1


def test_one_sided_rows_take_the_worst_in_both_orders():
    assert outermost([-1.5, -3.3], least=0) == -3.3
    assert outermost([-3.3, -1.5], least=0) == -3.3
    assert outermost([0.2, 0.6], greatest=1.5) == 0.6
    assert outermost([0.6, 0.2], greatest=1.5) == 0.6


def test_no_values_give_none():
    assert outermost([], 0) is None
