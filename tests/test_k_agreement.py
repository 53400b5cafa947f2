"""The k_agreement row's bounds follow the design table's least-TC K."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def table_k(text):
    match = re.search(r"\* - K for the least box TC\n\s+- ([0-9.]+)", text)
    if not match:
        raise ValueError("no least-TC K in the design table")
    return float(match.group(1))


def row(configuration, name):
    rows = [spec for spec in configuration.get("spec", []) if spec["name"] == name]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} rows named {name}")
    return rows[0]


def test_bounds_follow_the_table():
    k = table_k((ROOT / "doc/design_table.rst").read_text())
    spec = row(tomllib.loads((ROOT / "signoff/gayvar.toml").read_text()), "k_agreement")
    assert spec["min"] == pytest.approx(0.98 * k, abs=1e-4)
    assert spec["max"] == pytest.approx(1.02 * k, abs=1e-4)


def test_table_reader():
    assert table_k("   * - K for the least box TC\n     - 2.5461\n") == 2.5461
    with pytest.raises(ValueError):
        table_k("   * - K of the sizes\n     - 2.6\n")
