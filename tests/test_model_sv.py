import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

# round numbers whose VREF is easy by hand: R3 = 3 kohm (250 + code + 0.4) + 1.5 kohm with the
# half segment in; the fixed and half counts differ from the model's defaults, so that the test
# sees them arrive
KNOWN = {"IOUT_C0": 6.0e-7, "IOUT_C1": 1.0e-9, "IOUT_C2": 2.0e-13, "IOUT_S0": -1.0e-9, "IOUT_S1": 0.0,
         "IOUT_S2": 0.0, "N_FIXED": 250, "N_HALF": 0.4, "R_UNIT": 3000.0, "R_SWITCH": 1500.0, "R_TC1": 1.0e-4, "R_TC2": 0.0,
         "V_ON": 1.2, "T_START": 100e-6}


def vref(temp, vdd, code, half=False):
    dt, dv = temp - 40.0, vdd - 1.8
    iout = 6.0e-7 + 1.0e-9 * dt + 2.0e-13 * dt * dt - 1.0e-9 * dv
    r3 = (3000.0 * (250 + code + (0.0 if half else 0.4)) + 1500.0) * (1 + 1.0e-4 * dt)
    return r3 * iout


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    (folder / "model_params.svh").write_text(model_fit.svh(KNOWN, "known", 1.4, 85.0))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(folder / "tb.vvp"),
                            str(ROOT / "model" / "gayvar_model.sv"),
                            str(ROOT / "model" / "tb_gayvar_model.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_vref_follows_the_equations(output):
    model = model_bench.read_model(output)
    # 250 + code units: the code nearest 500 mV at 40 C and 1.4 V
    expected = min(range(64), key=lambda code: abs(vref(40.0, 1.4, code) - 0.5))
    assert model["code"] == expected
    for (vdd, temp), value in model["temp"].items():
        assert value == pytest.approx(vref(temp, vdd, expected), rel=1e-8)
    assert model["half_vref"] == pytest.approx(vref(40.0, 1.4, expected, half=True), rel=1e-8)


def test_start_waits_for_en_and_supply(output):
    model = model_bench.read_model(output)
    assert model["unknown"] == 0
    assert model["en_settle_us"] == pytest.approx(100.0, abs=0.2)
    # a 10 us ramp to 1.4 V crosses 1.2 V at 8.57 us, then the delay runs
    assert model["ramp_settle_us"] == pytest.approx(108.6, abs=0.2)
    assert model["ramp_final"] == pytest.approx(vref(85.0, 1.4, 32), rel=1e-8)


def test_unknown_values_and_garbled_lines_fail(output):
    with pytest.raises(model_bench.BenchError, match="unknown"):
        model_bench.read_model(output.replace("unknown 0", "unknown 3"))
    with pytest.raises(model_bench.BenchError, match="unreadable"):
        model_bench.read_model(output.replace("code ", "code x", 1))
    with pytest.raises(model_bench.BenchError, match="incomplete"):
        model_bench.read_model("\n".join(line for line in output.splitlines() if not line.startswith("ramp")))


def test_a_point_from_a_transient_op_voids_a_block_run():
    lines = (CASES / "model_transient_op.txt").read_text().splitlines()
    assert model_bench.log_errors(lines) == ["Note: Transient op started"]
    recovered = [line for line in lines if "Transient op" not in line]
    assert model_bench.log_errors(recovered) == []
    broken = recovered + ["Error: no such vector vref", "ngspice-45 done: simulation(s) aborted"]
    assert model_bench.log_errors(broken) == broken[-2:]
