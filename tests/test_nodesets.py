"""Tests of the nodeset writer that gives the loop benches their operating point."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nodesets"

spec = importlib.util.spec_from_file_location("nodesets", ROOT / "benches" / "nodesets.py")
nodesets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodesets)


def test_last_point_node_voltages_only():
    names, kinds, rows = nodesets.read_raw(CASES / "settled_raw.txt")
    lines = nodesets.nodeset_lines(names, kinds, rows, 60e-6)
    assert lines == [".nodeset v(out)=1.05", ".nodeset v(xsplit.sumin)=1"]


def test_nearest_point_is_taken():
    names, kinds, rows = nodesets.read_raw(CASES / "settled_raw.txt")
    lines = nodesets.nodeset_lines(names, kinds, rows, 59.0e-6)
    assert ".nodeset v(out)=1.049" in lines
    assert ".nodeset v(xsplit.sumin)=1.01" in lines


def test_copy_has_no_control_section(tmp_path):
    copy = tmp_path / "copy.sp"
    nodesets.main(["nodesets.py", str(CASES / "deck.sp"), str(CASES / "settled_raw.txt"), "60e-6", str(copy)])
    text = copy.read_text()
    assert ".control" not in text and "op\n" not in text
    assert text.startswith("nodesets test deck")
    assert text.rstrip().endswith(".end")
    assert text.count(".end\n") == 1


def test_truncated_raw_fails():
    with pytest.raises(ValueError):
        nodesets.read_raw(CASES / "truncated_raw.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        nodesets.read_raw(tmp_path / "absent.raw")
