"""Records of the model: box TC, worst picks and the records bench's output."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL = {"codes": 2, "temperatures": [-40.0, 40.0, 85.0], "supplies": [1.4, 1.8]}


def read_case(name):
    return model_records.read_records((CASES / name).read_text(), **SMALL)


def test_box_tc_of_known_curves():
    temperature = np.arange(-40.0, 90.0, 5.0)
    assert model_records.box_tc(temperature, 0.5 * (1 + 100e-6 * (temperature - 40))) == pytest.approx(100.0)
    assert model_records.box_tc(temperature, 0.5 * (1 - 100e-6 * (temperature - 40))) == pytest.approx(100.0)
    assert model_records.box_tc(temperature, 0.5 + 1e-6 * (temperature - 40) ** 2) == pytest.approx(102.4)


def test_box_tc_is_relative_to_40_c():
    assert model_records.box_tc([-40.0, 40.0, 85.0], [1.0, 0.5, 1.5]) == pytest.approx(16000.0)
    with pytest.raises(RecordError, match="no point at 40"):
        model_records.box_tc([-40.0, 85.0], [0.5, 0.5])


def test_small_record():
    summary = model_records.summarise(read_case("records_small.txt"), SMALL["temperatures"], SMALL["supplies"])
    assert summary["code"] == 1
    assert summary["tc"] == pytest.approx([1e6 * 0.011 / (0.441 * 125), 48.0])
    assert summary["tc_trimmed"] == pytest.approx(48.0)
    assert summary["tc_misses"] == [0]
    assert summary["tc_least"][1] == 1 and summary["tc_greatest"][1] == 0
    assert summary["sensitivity"] == pytest.approx((8.75, 85.0))
    assert summary["grid_least"] == pytest.approx((498.5, 1.4, 40.0))
    assert summary["grid_greatest"] == pytest.approx((503.0, 1.8, 85.0))
    assert summary["transfer_range"] == pytest.approx((441.0, 500.0))
    assert summary["step_largest"][0] == pytest.approx(100 * 0.059 / 0.441)


def test_worst_in_both_orders():
    assert model_records.worst([-3.0, 2.0]) == 0
    assert model_records.worst([2.0, -3.0]) == 1
    assert model_records.worst([3.0, -2.0]) == 0
    temperatures, supplies = [-40.0, 40.0], [1.4, 1.8]
    for low, high, expected in (([0.5, 0.5], [0.5012, 0.4992], (3.0, -40.0)),
                                ([0.5, 0.5], [0.4992, 0.5012], (3.0, 40.0)),
                                ([0.5, 0.5], [0.4988, 0.5008], (-3.0, -40.0))):
        tc = np.array([[0.5, 0.5], [0.5, 0.5]])
        records = {"tc": tc, "grid": np.array([low, high]), "code": 0}
        summary = model_records.summarise(records, temperatures, supplies)
        assert summary["sensitivity"] == pytest.approx(expected)


def test_least_and_greatest_tc_in_both_orders():
    temperatures, supplies = [-40.0, 40.0, 85.0], [1.4, 1.8]
    flat, tilted = [0.5, 0.5, 0.5], [0.49, 0.5, 0.51]
    grid = np.full((2, 3), 0.5)
    for rows, greatest in (([flat, tilted], 1), ([tilted, flat], 0)):
        summary = model_records.summarise({"tc": np.array(rows), "grid": grid, "code": 0}, temperatures, supplies)
        assert summary["tc_greatest"] == pytest.approx((320.0, greatest))
        assert summary["tc_least"] == pytest.approx((0.0, 1 - greatest))
        assert summary["tc_misses"] == [greatest]


def test_steps():
    assert model_records.steps_pct([0.5, 0.502, 0.501]) == pytest.approx([0.4, -100 * 0.001 / 0.502])


def test_garbled_output_fails():
    with pytest.raises(RecordError, match="unreadable"):
        read_case("records_garbled.txt")


def test_truncated_output_fails():
    with pytest.raises(RecordError, match="incomplete"):
        read_case("records_truncated.txt")


@pytest.mark.parametrize("old, new, message", [("unknown 0", "unknown 2", "2 unknown"),
                                                ("start_us 99", "nostart 2000", "did not start"),
                                                ("grid 1.40 40.0 0.4985", "grid 1.40 40.0 0", "VREF is 0"),
                                                ("grid 1.40 40.0 0.4985", "grid 1.40 -40.0 0.4985", "twice"),
                                                ("grid 1.40 40.0 0.4985", "grid 1.40 40.0 nan", "out of range")])
def test_bad_run_fails(old, new, message):
    text = (CASES / "records_small.txt").read_text().replace(old, new)
    with pytest.raises(RecordError, match=message):
        model_records.read_records(text, **SMALL)


def test_missing_model_bench_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nladder_dnl,tt,0.0039,LSB,schematic\n")
    with pytest.raises(RecordError, match="no model_agreement"):
        model_records.read_agreement(path, "tt")
    with pytest.raises(RecordError, match="cannot read"):
        model_records.read_agreement(tmp_path / "none.csv", "tt")
