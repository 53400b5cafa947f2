"""Kit lookup and ngspice runs that must fail with a clear message."""

import shutil

import pytest

from acm import corners, extract, mismatch
from acm.ngspice import Kit, KitError, SimulationError, run

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def fake_kit(tmp_path, case):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "sky130.lib.spice")
    return Kit(tmp_path, "sky130A")


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit(tmp_path, "nokit")


def test_unknown_kit_folder_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("/nonexistent/nokit")


def test_truncated_model_file_fails(tmp_path):
    with pytest.raises(KitError, match="no complete .lib section"):
        fake_kit(tmp_path, "acm_truncated.lib.spice")


def test_missing_section_fails(tmp_path):
    kit = fake_kit(tmp_path, "acm_garbled.lib.spice")
    with pytest.raises(KitError, match="no section ss"):
        kit.header("ss", "sweep")


def test_garbled_model_file_fails(tmp_path):
    kit = fake_kit(tmp_path, "acm_garbled.lib.spice")
    with pytest.raises(SimulationError, match="ngspice failed"):
        extract.run_sweeps(kit, corners.TT, [extract.Geometry("nfet_01v8_lvt", 3.0, 10.0)])


def test_slow_corner_swaps_the_resistors_only(tmp_path):
    kit = fake_kit(tmp_path, "acm_corners.lib.spice")
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    lines = corners.SLOW.header(kit, "slow").splitlines()
    assert lines == ["* slow", ".param corner_factor=1",
                     f'.include "{folder}/continuous/parameters_fet_ss.spice"',
                     f'.include "{folder}/continuous/parameters_res_high.spice"',
                     f'.include "{folder}/continuous/models_fet.spice"',
                     f'.include "{folder}/rescap/res_high.spice"']


def test_typical_corner_keeps_the_section(tmp_path):
    kit = fake_kit(tmp_path, "acm_corners.lib.spice")
    assert corners.TT.header(kit, "tt").splitlines()[1] == f'.lib "{kit.library}" tt'


def test_section_with_its_own_resistors_fails(tmp_path):
    kit = fake_kit(tmp_path, "acm_corners.lib.spice")
    with pytest.raises(KitError, match="differ in more than the resistor"):
        corners.FAST.header(kit, "fast")


def test_unknown_resistor_corner_fails(tmp_path):
    kit = fake_kit(tmp_path, "acm_corners.lib.spice")
    with pytest.raises(KitError, match="no resistor corner nominal"):
        kit.header("ss", "slow", "nominal")


def test_missing_resistor_section_fails(tmp_path):
    kit = fake_kit(tmp_path, "acm_garbled.lib.spice")
    with pytest.raises(KitError, match="no section hh"):
        kit.header("tt", "tt with high resistors", "high")


def test_deck_on_more_threads_is_refused():
    with pytest.raises(SimulationError, match="one thread"):
        run("* deck\nr1 a 0 1k\n.end\n", [])


def test_run_without_its_output_fails():
    deck = "* deck\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="wrote no sweep.txt"):
        run(deck, ["sweep.txt"])


def test_garbled_pair_output_fails():
    text = (CASES / "acm_pairs_garbled.txt").read_text()
    with pytest.raises(ValueError, match="not a number"):
        mismatch.parse_prints(text, ["v(n0_0)", "v(n0_1)"])
    with pytest.raises(ValueError, match="no v\\(n0_2\\)"):
        mismatch.parse_prints(text, ["v(n0_0)", "v(n0_2)"])
