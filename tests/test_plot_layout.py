"""The layout plot's reader of flat .mag files."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_layout  # noqa: E402

CASE = ROOT / "tests" / "cases" / "layout_one_rect.txt"


def variant(tmp_path, old, new):
    path = tmp_path / "variant.mag"
    path.write_text(CASE.read_text().replace(old, new))
    return path


def test_rectangles_and_labels_in_um():
    layers, labels = plot_layout.read_mag(CASE)
    assert layers["metal1"] == [pytest.approx((0.0, 0.0, 1.0, 0.5))]
    assert layers["metal2"] == [pytest.approx((-0.2, 0.1, 0.3, 0.4))]
    assert labels == [("VSS", pytest.approx((0.0, 0.0, 1.0, 0.5)))]


def test_magscale_one_doubles_the_unit(tmp_path):
    layers, _ = plot_layout.read_mag(variant(tmp_path, "magscale 1 2", "magscale 1 1"))
    assert layers["metal1"] == [pytest.approx((0.0, 0.0, 2.0, 1.0))]


def test_garbled_rect_fails_with_its_line(tmp_path):
    with pytest.raises(ValueError, match=":6:"):
        plot_layout.read_mag(variant(tmp_path, "rect 0 0 200 100", "rect 0 0 200"))


def test_subcell_fails(tmp_path):
    with pytest.raises(ValueError, match="use"):
        plot_layout.read_mag(variant(tmp_path, "<< labels >>", "use unit unit_0\n<< labels >>"))


def test_unknown_tech_fails(tmp_path):
    with pytest.raises(ValueError, match="tech"):
        plot_layout.read_mag(variant(tmp_path, "tech sky130A", "tech nokit"))


def test_missing_file_fails(tmp_path, capsys):
    assert plot_layout.main([str(tmp_path / "none.mag"), str(tmp_path / "out.png")]) == 1
    assert "plot_layout" in capsys.readouterr().err


def test_writes_png(tmp_path):
    out = tmp_path / "out.png"
    assert plot_layout.main([str(CASE), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
