import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_logic"
sys.path.insert(0, str(ROOT / "scripts"))
import trim_logic_bench  # noqa: E402
from trim_logic_bench import BenchError  # noqa: E402

BASE = Path("sky130hd") / "gayvar_trim" / "base"


def test_worst_slack_of_each_corner_in_either_order():
    slack = trim_logic_bench.read_slack((CASES / "timing.txt").read_text())
    # the clock group is the worse one listed second at slow max and first at slow min
    assert slack == {"slow max": 394.0408, "slow min": 1.1136, "fast max": -2.5, "fast min": -0.04}


def test_garbled_or_cut_timing_fails():
    with pytest.raises(BenchError, match="unreadable"):
        trim_logic_bench.read_slack((CASES / "timing_garbled.txt").read_text())
    with pytest.raises(BenchError, match="fast max, fast min"):
        trim_logic_bench.read_slack((CASES / "timing_truncated.txt").read_text())
    with pytest.raises(BenchError, match="no slack"):
        trim_logic_bench.read_slack("")


def test_antenna_counts():
    assert trim_logic_bench.read_antennas((CASES / "timing.txt").read_text()) == {"net": 3, "pin": 5}
    with pytest.raises(BenchError, match="no pin count"):
        trim_logic_bench.read_antennas("[INFO ANT-0002] Found 0 net violations.")


def test_drc_items(tmp_path):
    assert trim_logic_bench.count_drc_items(CASES / "drc_two.lyrdb") == 2
    with pytest.raises(BenchError, match="unreadable"):
        trim_logic_bench.count_drc_items(CASES / "drc_garbled.lyrdb")
    with pytest.raises(BenchError, match="unreadable"):
        trim_logic_bench.count_drc_items(tmp_path / "missing.lyrdb")
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(BenchError, match="no rule"):
        trim_logic_bench.count_drc_items(empty)


def test_figures_from_bench_output():
    text = (CASES / "bench_output.txt").read_text()
    figures = trim_logic_bench.read_figures(text, ["logic_checks", "logic_failures"])
    assert figures == {"logic_checks": 679438, "logic_failures": 1}
    with pytest.raises(BenchError, match="not printed: logic_failures"):
        trim_logic_bench.read_figures(text.replace("logic_failures = 1\n", ""), ["logic_checks", "logic_failures"])
    with pytest.raises(BenchError, match="unreadable"):
        trim_logic_bench.read_figures(text.replace("logic_failures = 1", "logic_failures = x"),
                                      ["logic_checks", "logic_failures"])
    with pytest.raises(BenchError, match="twice"):
        trim_logic_bench.read_figures(text + "logic_failures = 0\n", ["logic_checks", "logic_failures"])


def flow_folder(folder, route_drc=4, cells=335):
    (folder / "logs" / BASE).mkdir(parents=True)
    (folder / "reports" / BASE).mkdir(parents=True)
    shutil.copy(CASES / "timing.txt", folder / "timing.log")
    shutil.copy(CASES / "drc_two.lyrdb", folder / "reports" / BASE / "6_drc.lyrdb")
    (folder / "logs" / BASE / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route_drc}))
    (folder / "logs" / BASE / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": cells, "finish__design__instance__area__stdcell": 2556.2,
        "finish__design__die__area": 6547.24}))
    return folder


def test_flow_figures(tmp_path):
    figures = trim_logic_bench.flow_figures(flow_folder(tmp_path))
    assert figures == {"setup_slack_slow_ns": 394.0408, "hold_slack_slow_ns": 1.1136, "setup_slack_fast_ns": -2.5,
                       "hold_slack_fast_ns": -0.04, "drc_route": 4, "drc_gds": 2, "antenna_nets": 3,
                       "antenna_pins": 5, "cell_count": 335, "area_um2": 2556.2, "die_area_um2": 6547.24}


def test_flow_without_reports_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / BASE / "6_report.json").unlink()
    with pytest.raises(BenchError, match="metrics unreadable"):
        trim_logic_bench.flow_figures(folder)
    (folder / "timing.log").unlink()
    with pytest.raises(BenchError, match="no slack"):
        trim_logic_bench.flow_figures(folder)


def test_reset_test_runs_clean(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    figures = trim_logic_bench.reset_test(tmp_path)
    assert figures["reset_xz"] == 0 and figures["reset_value_errors"] == 0
    assert figures["reset_changes"] > 20
