import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import MeasureError, deck_params, param, read_wrdata, spice_number  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, text):
    path.write_text(text)
    return path


# Waveform files

def test_good_file_reads_named_columns():
    wave = read_wrdata(CASES / "wave_good.dat", ["i_line", "I(VPROBE)"])
    assert set(wave) == {"time", "i_line", "I(VPROBE)"}
    assert wave["time"].tolist() == [0.0, 1e-6, 2e-6, 3e-6]
    assert wave["i_line"][-1] == pytest.approx(6.3e-6, rel=1e-12)
    assert wave["I(VPROBE)"][1] == pytest.approx(-2e-6, rel=1e-12)


def test_repeated_time_keeps_the_later_row():
    wave = read_wrdata(CASES / "wave_good.dat", ["i_line"])
    assert wave["i_line"][2] == pytest.approx(5e-6, rel=1e-12)


def test_branch_name_matches_current_name():
    wave = read_wrdata(CASES / "wave_good.dat", ["vprobe#branch"])
    assert wave["vprobe#branch"][1] == pytest.approx(-2e-6, rel=1e-12)


def test_garbled_number_fails_with_its_line():
    with pytest.raises(MeasureError, match=r":3: not a number"):
        read_wrdata(CASES / "wave_garbled.dat", ["i_line"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column 'i_line'"):
        read_wrdata(CASES / "wave_no_column.dat", ["i_line"])


def test_truncated_row_fails():
    with pytest.raises(MeasureError, match=r":4: 3 fields"):
        read_wrdata(CASES / "wave_truncated.dat", ["i_line"])


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", ["i"])
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path / "empty.dat", "\n"), ["i"])


@pytest.mark.parametrize("body, message", [
    ("0 1\n1e-6 nan\n", "not a number"),
    ("0 1\n1e-6 inf\n", "not a number"),
    ("0 1\n1e-6 1_0\n", "not a number"),
    ("0 1\n1e-6 1e999\n", "out of range"),
    ("0 1\n", "at least 2"),
    ("0 1\n0 2\n", "fewer than 2 distinct"),
    ("0 1\n2e-6 2\n1e-6 3\n", "backwards"),
])
def test_bad_data_fails(tmp_path, body, message):
    path = write(tmp_path / "bad.dat", "time i\n" + body)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["i"])


def test_first_column_must_be_time(tmp_path):
    path = write(tmp_path / "ac.dat", "frequency i\n1 2\n2 3\n")
    with pytest.raises(MeasureError, match="expected time"):
        read_wrdata(path, ["i"])


# Deck parameters

def test_spice_numbers():
    assert spice_number("34.72us") == pytest.approx(34.72e-6, rel=1e-12)
    assert spice_number("1MEG") == pytest.approx(1e6, rel=1e-12)
    assert spice_number("10mV") == pytest.approx(0.01, rel=1e-12)
    assert spice_number("1M") == pytest.approx(1e-3, rel=1e-12)
    assert spice_number(".5u") == pytest.approx(5e-7, rel=1e-12)
    assert spice_number("1e3k") == pytest.approx(1e6, rel=1e-12)
    assert spice_number("-2.5e-3") == pytest.approx(-2.5e-3, rel=1e-12)
    for text in ["2k5", "tline*2", "", "1.2.3", "1e999"]:
        assert spice_number(text) is None


def test_deck_params():
    params = deck_params(CASES / "deck_good.sp")
    assert params["t0"] == pytest.approx(5e-6, rel=1e-12)
    assert params["tline"] == pytest.approx(34.72e-6, rel=1e-12)
    assert params["tread"] == pytest.approx(30e-6, rel=1e-12)
    assert params["tread_end"] == pytest.approx(34e-6, rel=1e-12)
    assert params["nlines"] == 64
    assert params["supply"] == pytest.approx(3.3, rel=1e-12)
    assert params["iref"] == pytest.approx(100e-9, rel=1e-12)
    assert params["rload"] == pytest.approx(1e6, rel=1e-12)
    assert params["vstep"] == pytest.approx(0.01, rel=1e-12)
    assert params["late"] == 3
    assert params["tail"] == pytest.approx(1e-6, rel=1e-12)
    assert params["head"] == pytest.approx(2e-9, rel=1e-12)
    assert params["inline"] == pytest.approx(4e-6, rel=1e-12)
    assert params["quoted"] == pytest.approx(7e-12, rel=1e-12)
    assert "commented" not in params


def test_unreadable_parameters_are_left_out():
    params = deck_params(CASES / "deck_good.sp")
    assert "tend" not in params and "ratio" not in params
    assert param(params, "TLINE") == pytest.approx(34.72e-6, rel=1e-12)
    with pytest.raises(MeasureError, match="tend"):
        param(params, "tend")
    with pytest.raises(MeasureError, match="nothere"):
        param(params, "nothere")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        deck_params(tmp_path / "run.sp")


def test_later_expression_replaces_an_earlier_number(tmp_path):
    deck = write(tmp_path / "run.sp", "title\n.param t0=1u\n.param t0={tstart*2}\n")
    assert "t0" not in deck_params(deck)
