import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow import corner_timing, main, route_violations  # noqa: E402
from measure.spice import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
SLOW = str(CASES / "time_slow.log")
FAST = str(CASES / "time_fast.log")
ROUTE = str(CASES / "route_good.log")


# One corner

def test_corner_reads_slack_and_cells():
    assert corner_timing(CASES / "time_slow.log") == (21.237, 0.4539, 1089, 10668.67)


def test_negative_hold_keeps_its_sign():
    assert corner_timing(CASES / "time_fast.log")[1] == -0.1912


@pytest.mark.parametrize("name, message", [
    ("time_warning.log", ":2: Warning: There is 1 output port"),
    ("time_unbounded.log", "unparsed slack line"),
    ("time_no_hold.log", "no hold slack"),
])
def test_bad_corner_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        corner_timing(CASES / name)


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(MeasureError):
        corner_timing(tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        corner_timing(tmp_path / "empty.log")


# Detailed router

def test_route_takes_the_last_iteration():
    assert route_violations(CASES / "route_good.log") == 3


@pytest.mark.parametrize("name, message", [
    ("route_unfinished.log", "0 ends of detailed routing"),
    ("route_garbled.log", "unparsed violation line"),
])
def test_bad_route_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        route_violations(CASES / name)


# Worst over the corners

@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_over_corners_in_either_order(order):
    assert main(["--timing", *order, "--route", ROUTE]) == [
        "setup_slack_ns = 21.2370",
        "hold_slack_ns = -0.1912",
        "route_violations = 3",
        "cell_count = 1089",
        "cell_area_um2 = 10668.67",
    ]


def test_corners_of_different_layouts_fail():
    with pytest.raises(MeasureError, match="disagree on the cells"):
        main(["--timing", SLOW, str(CASES / "time_other_cells.log"), "--route", ROUTE])
