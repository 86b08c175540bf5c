import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import MeasureError  # noqa: E402
from measure import model  # noqa: E402
from measure.inl import interleaved_codes  # noqa: E402

BITS_NA = [100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0]


def scan_text(values, skip=None):
    return "\n".join(f"code {code} held {value:.6e}" for code, value in enumerate(values)
                     if code != skip) + "\n"


# Decks

def test_deck_takes_header_netlist_and_fixture():
    text = "* settle: a step\n\n.include fixture.spice\n.param tline=34.72u\n.end\n"
    deck = model.compose_deck("settle", text, "/run/header.spice", "/run/cells.spice",
                              "/project/benches/fixture.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* settle")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/benches/fixture.spice" in lines
    assert ".include fixture.spice" not in lines
    assert ".param tline=34.72u" in lines


def test_deck_drops_its_leaf_schematics():
    text = "* settle: a step\n.include leaves.spice\n.include fixture.spice\n.end\n"
    deck = model.compose_deck("settle", text, "h", "n", "/project/benches/fixture.spice")
    assert "leaves.spice" not in deck
    assert ".include /project/benches/fixture.spice" in deck.splitlines()


@pytest.mark.parametrize("text", ["", ".include fixture.spice\n", "* no fixture\n.end\n"])
def test_deck_without_title_or_fixture_fails(text):
    with pytest.raises(MeasureError):
        model.compose_deck("settle", text, "h", "n", "f")


# Printed figures

def test_printed_figures():
    text = "bit0 = 9.9e-08 from= 1e-05\nbit0_na = 99.393\n pixel_ratio = 102.24 \n"
    assert model.printed_figures(text, ["bit0_na", "pixel_ratio"]) == {
        "bit0_na": 99.393, "pixel_ratio": 102.24}


@pytest.mark.parametrize("text", ["bit0_na = 99.3\n", "bit0_na = 99.3\npixel_ratio = abc\n",
                                  "bit0_na = 99.3\nbit0_na = 99.4\npixel_ratio = 100\n",
                                  "bit0_na = nan\npixel_ratio = 100\n"])
def test_missing_garbled_or_repeated_figure_fails(text):
    with pytest.raises(MeasureError):
        model.printed_figures(text, ["bit0_na", "pixel_ratio"])


# Parameters

def test_parameters_of_an_ideal_channel():
    bits = [value * 1e-9 for value in BITS_NA]
    settle = 1e-6 * math.log(124)
    parameters = model.model_parameters(bits, 100.0, settle, 4e-6)
    assert parameters["LSB"] == pytest.approx(100e-9)
    assert [parameters[f"WEIGHT{k}"] for k in range(6)] == pytest.approx([1, 2, 4, 8, 16, 32])
    assert parameters["TAU"] == pytest.approx(1e-6)
    assert parameters["WAKE_TIME"] == 4e-6
    assert parameters["RATIO"] == 100.0


def test_weights_follow_the_order_of_the_bits():
    bits = [value * 1e-9 for value in reversed(BITS_NA)]
    parameters = model.model_parameters(bits, 100.0, 1e-6, 4e-6)
    assert parameters["WEIGHT0"] == pytest.approx(32)
    assert parameters["WEIGHT5"] == pytest.approx(1)


@pytest.mark.parametrize("bits, ratio, settle, wake", [
    ([1e-7] * 5, 100.0, 1e-6, 4e-6),
    ([-1e-7] + [1e-7] * 5, 100.0, 1e-6, 4e-6),
    ([1e-7] * 6, 0.0, 1e-6, 4e-6),
    ([1e-7] * 6, 100.0, -1e-6, 4e-6),
])
def test_bad_parameters_fail(bits, ratio, settle, wake):
    with pytest.raises(MeasureError):
        model.model_parameters(bits, ratio, settle, wake)


# Model scan output

def test_scan_is_read_by_code():
    values = np.arange(64) * 1e-9
    text = "\n".join(f"code {code} held {values[code]:.6e}" for code in interleaved_codes())
    assert model.parse_scan("VCD info\n" + text + "\n") == pytest.approx(values)


@pytest.mark.parametrize("text", [
    scan_text(np.arange(64) * 1e-9, skip=17),
    scan_text(np.arange(64) * 1e-9) + "code 5 held 5e-09\n",
    scan_text(np.arange(64) * 1e-9).replace("code 9 held", "code 9 holds"),
    scan_text(np.arange(64) * 1e-9).replace("code 9 held 9.000000e-09", "code 9 held x"),
    "",
])
def test_bad_scan_fails(text):
    with pytest.raises(MeasureError):
        model.parse_scan(text)


# Model against transistors

def test_error_in_lsb_of_the_transistors():
    transistors = np.arange(64) * 1e-9
    modelled = transistors.copy()
    modelled[5] += 0.3e-9
    assert model.model_error(modelled, transistors) == (pytest.approx(0.3), 5)
    assert model.model_error(modelled / 2, transistors / 2) == (pytest.approx(0.3), 5)


@pytest.mark.parametrize("low, high, worst, code", [(0.2, -0.4, 0.4, 50), (-0.4, 0.2, 0.4, 10)])
def test_largest_error_in_either_order(low, high, worst, code):
    transistors = np.arange(64) * 1e-9
    modelled = transistors.copy()
    modelled[10] += low * 1e-9
    modelled[50] += high * 1e-9
    assert model.model_error(modelled, transistors) == (pytest.approx(worst), code)


def test_error_needs_a_rising_transistor_line():
    with pytest.raises(MeasureError):
        model.model_error(np.arange(64), np.arange(64)[::-1])
    with pytest.raises(MeasureError):
        model.model_error(np.arange(63), np.arange(64))


# The model itself, in Icarus

def test_model_holds_its_weighted_sum_over_the_ratio(tmp_path):
    bits = [value * 1e-9 for value in BITS_NA]
    bits[5] *= 1.01
    parameters = model.model_parameters(bits, 100.0, 2e-6, 4e-6)
    held = model.run_model(str(ROOT), str(tmp_path), parameters)
    expected = np.array([sum(bits[k] for k in range(6) if code >> k & 1) for code in range(64)]) / 100
    assert held == pytest.approx(expected, rel=1e-6, abs=1e-15)
