import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import search_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.4


def transient(path, code=0b101101, done_at=1700e-6, vref_end=0.5012, fail=False, kick=VDD, end=2850e-6):
    """A search transient with a known code, DONE edge and final VREF."""
    time = np.arange(0.0, end + 1e-9, 1e-6)
    columns = {"v(vdd)": np.full_like(time, VDD),
               "v(vref)": np.where(time < 40e-6, 0.4431, vref_end),
               "v(done)": np.where(time >= done_at, VDD, 0.0),
               "v(fail)": np.full_like(time, VDD if fail else 0.0),
               "v(range)": np.zeros_like(time),
               "kick1": np.full_like(time, kick), "kick2": np.full_like(time, VDD),
               "sr1": np.full_like(time, 0.25), "sr2": np.full_like(time, 0.55)}
    for bit in range(6):
        columns[f"v(c{bit})"] = np.where(time >= done_at, VDD * ((code >> bit) & 1), 0.0)
    names = list(columns)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")
    return path


def sweep(vref):
    return {"v(vref)": np.asarray(vref), "quiet": np.ones(64), "alive": np.ones(64)}


def test_search_reads_code_time_and_vref(tmp_path):
    result = search_bench.read_search(transient(tmp_path / "search.dat"))
    assert result["code"] == 0b101101
    assert result["done_us"] == pytest.approx(1650.0, abs=1.0)
    assert result["vref"] == pytest.approx(0.5012)
    assert result["code0"] == pytest.approx(0.4431)
    assert result["window"] and not result["fail"]


def test_bits_are_not_read_backwards(tmp_path):
    assert search_bench.read_search(transient(tmp_path / "a.dat", code=0b000011))["code"] == 3
    assert search_bench.read_search(transient(tmp_path / "b.dat", code=0b110000))["code"] == 48


def test_nearest_code_in_both_orders():
    rising = 0.44 + 0.002 * np.arange(64)
    assert search_bench.nearest_code(rising, np.ones(64)) == 30
    assert search_bench.nearest_code(rising[::-1], np.ones(64)) == 33
    running = np.ones(64)
    running[30] = 0
    assert search_bench.nearest_code(rising, running) == 29


def test_noise_is_added_and_a_wrong_sample_fails(tmp_path):
    search = search_bench.read_search(transient(tmp_path / "search.dat"))
    vref = 0.44 + 0.002 * np.arange(64)
    result = search_bench.figures(search, sweep(vref), 0.4431, 60.0, 80.0)
    # 1.2 mV off, 3 x 60 uV of VREF's noise, and 3 x 100 uV with the comparator's 80 uV, on 500 mV
    assert result["error_noiseless_pct"] == pytest.approx(0.24)
    assert result["error_pct"] == pytest.approx(0.276)
    assert result["error_both_noises_pct"] == pytest.approx(0.30)
    assert result["best_code"] == 30 and result["code_miss"] == 15
    other = search_bench.figures(search, sweep(vref), 0.4441, 60.0, 80.0)
    assert other["error_pct"] > 100


def test_a_search_that_fails_or_never_ends_reads_failing(tmp_path):
    vref = sweep(0.44 + 0.002 * np.arange(64))
    failed = search_bench.read_search(transient(tmp_path / "fail.dat", fail=True))
    assert search_bench.figures(failed, vref, 0.4431, 50.0, 50.0)["error_pct"] > 100
    endless = search_bench.read_search(transient(tmp_path / "endless.dat", done_at=3000e-6, code=0))
    assert search_bench.figures(endless, vref, 0.4431, 50.0, 50.0)["search_us"] == 1e4
    stuck = search_bench.read_search(transient(tmp_path / "stuck.dat", kick=VDD - 0.4))
    assert search_bench.figures(stuck, vref, 0.4431, 50.0, 50.0)["error_pct"] > 100


def test_a_level_between_the_rails_fails():
    with pytest.raises(search_bench.SearchError, match="between the levels"):
        search_bench.logic_level(0.7, VDD)


def test_short_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(search_bench.SearchError, match="ends at"):
        search_bench.read_search(transient(tmp_path / "short.dat", end=2000e-6))
    with pytest.raises(search_bench.SearchError, match="not a number"):
        search_bench.read_search(CASES / "search_garbled.dat")
    with pytest.raises(search_bench.SearchError, match="once"):
        search_bench.printed("vn_search_uv = 74.1\nvn_search_uv = 74.1\n", "vn_search_uv")
    with pytest.raises(search_bench.SearchError, match="reads"):
        search_bench.printed("vn_search_uv = nan-ish\n", "vn_search_uv")
    with pytest.raises(search_bench.SearchError, match="codes"):
        search_bench.nearest_code(np.ones(10), np.ones(10))


CELLS = """.subckt ctat_weak VSS G S
M1 a b c d nfet
.ends
.subckt cmp_trim VDD VSS VREF VTRIM EN_CMP AZ STROBE OUT
XSH1 stage1 az_early hold VSS nfet
.ends
"""


def test_comparator_nodes_are_tied_inside_cmp_trim_only():
    text = search_bench.tied_netlist(CELLS, {"hold": 0.486, "coupled": 0.467})
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if line == ".ends"]
    assert lines.index("VTIE_hold tie_hold VSS 0.486") > ends[0]
    assert lines.index("RTIE_coupled coupled tie_coupled 1e9") < ends[1]
    assert "RTIE" not in "".join(lines[:ends[0]])


def test_a_netlist_without_one_cmp_trim_fails():
    with pytest.raises(search_bench.SearchError, match="0 times"):
        search_bench.tied_netlist(CELLS.replace("cmp_trim", "other"), {"hold": 0.5})
    with pytest.raises(search_bench.SearchError, match="2 times"):
        search_bench.tied_netlist(CELLS + CELLS, {"hold": 0.5})
    with pytest.raises(search_bench.SearchError, match="no .ends"):
        search_bench.tied_netlist(CELLS[:CELLS.rindex(".ends")], {"hold": 0.5})
