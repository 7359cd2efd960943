"""Tests of the bench copies of the follower's pfets: the output device that core_loops and hold read
currents from, and the hold switch whose off leakage hold reads."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "thamax_core.sp"
NODESETS = ROOT / "tests" / "cases" / "nodesets"
COPIES = [("xcopya3", "da3", "ga3"), ("xcopyb3", "db3", "gb3")]

spec = importlib.util.spec_from_file_location("drive_copies", ROOT / "benches" / "drive_copies.py")
drive_copies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drive_copies)

spec = importlib.util.spec_from_file_location("nodesets", ROOT / "benches" / "nodesets.py")
nodesets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodesets)


def xdrive_words(text):
    line = re.search(r"(?im)^xdrive\s+(.*?)\s*(;.*)?$", text)
    return line[1].split()


def test_copies_take_the_core_netlist_device_as_written():
    words = xdrive_words(CORE.read_text())
    lines = drive_copies.copy_lines(CORE.read_text(), COPIES)
    assert lines == [" ".join([name, drain, gate, "vdd", "vdd", *words[4:]]) for name, drain, gate in COPIES]


def test_a_resized_device_is_copied_at_its_new_size():
    text = CORE.read_text()
    resized = re.sub(r"(?im)^(xdrive\s.*?)\bw=\S+(.*?)\bnf=\S+", r"\1w=96\2nf=24", text)
    assert resized != text
    lines = drive_copies.copy_lines(resized, COPIES)
    assert all(" w=96 " in line and " nf=24 " in line for line in lines)


def test_continuation_lines_and_comments_are_read():
    text = ".subckt f vdd out first\n* xdrive out first vdd vdd old w=1\nXDRIVE out first vdd vdd pfet\n+ w=8 l=0.15 ; note\n.ends f\n"
    assert drive_copies.copy_lines(text, COPIES[:1]) == ["xcopya3 da3 ga3 vdd vdd pfet w=8 l=0.15"]


@pytest.mark.parametrize("text, reason", [
    (".subckt f vdd out first\nxload out first vdd vdd pfet w=8\n.ends f\n", "0 xdrive lines"),
    ("xdrive out first vdd vdd pfet w=8\nxdrive out2 first vdd vdd pfet w=8\n", "2 xdrive lines"),
    ("xdrive out first src vdd pfet w=8\n", "source and bulk"),
    ("xdrive out first vdd vdd\n", "no model"),
    ("xdrive out first vdd vdd pfet l=0.15\n", "no w"),
])
def test_no_single_device_fails(text, reason):
    with pytest.raises(drive_copies.CopyError, match=reason):
        drive_copies.copy_lines(text, COPIES)


def test_sourced_copy_holds_the_devices_and_no_control(tmp_path):
    bench = tmp_path / "bench.sp"
    drive_copies.main(["drive_copies.py", str(CORE), str(NODESETS / "deck.sp"), str(bench), *COPIES[0], *COPIES[1]])
    text = bench.read_text()
    assert text.index("xcopyb3 ") < text.index(".control")
    copy = tmp_path / "settled.sp"
    nodesets.main(["nodesets.py", str(bench), str(NODESETS / "settled_raw.txt"), "60e-6", str(copy)])
    sourced = copy.read_text()
    assert ".control" not in sourced
    assert sourced.count("xcopya3 da3 ga3 vdd vdd ") == 1 and sourced.count("xcopyb3 db3 gb3 vdd vdd ") == 1


def test_command_fails_without_a_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "drive_copies.py"), str(tmp_path / "none.sp"),
                           str(NODESETS / "deck.sp"), str(tmp_path / "bench.sp"), *COPIES[0]], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "bench.sp").exists()


def test_core_loops_deck_has_no_hand_copy():
    deck = (ROOT / "benches" / "core_loops.sp").read_text()
    assert not re.search(r"(?im)^xcopy", deck)
    assert "drive_copies.py $ROOT/spice/thamax_core.sp run.sp bench.sp" in deck


def test_the_hold_switch_is_copied_by_name_off_and_as_written():
    lines = drive_copies.copy_lines(CORE.read_text(), [("xleaka", "la", "vdd")], device="xhold")
    written = re.search(r"(?im)^xhold\s+(.*?)\s*(;.*)?$", CORE.read_text())[1].split()
    assert lines == [" ".join(["xleaka", "la", "vdd", "vdd", "vdd", *written[4:]])]


def test_a_circuit_copy_holds_both_kinds_and_no_control(tmp_path):
    drives, bench = tmp_path / "drives.sp", tmp_path / "bench.sp"
    drive_copies.main(["drive_copies.py", str(CORE), str(NODESETS / "deck.sp"), str(drives), *COPIES[0]])
    drive_copies.main(["drive_copies.py", "--device", "xhold", "--circuit", str(CORE), str(drives), str(bench),
                       "xleaka", "la", "vdd"])
    text = bench.read_text()
    assert ".control" not in text and text.rstrip().endswith(".end") and text.count(".end\n") == 1
    assert text.count("xcopya3 da3 ga3 vdd vdd ") == 1 and text.count("xleaka la vdd vdd vdd ") == 1


def test_an_unknown_option_fails(tmp_path):
    with pytest.raises(SystemExit):
        drive_copies.main(["drive_copies.py", "--devices", "xhold", str(CORE), str(NODESETS / "deck.sp"),
                           str(tmp_path / "bench.sp"), *COPIES[0]])
    assert not (tmp_path / "bench.sp").exists()


def test_hold_deck_has_no_hand_copy():
    deck = (ROOT / "benches" / "hold.sp").read_text()
    assert not re.search(r"(?im)^x(copy|leak)", deck)
    assert "drive_copies.py $ROOT/spice/thamax_core.sp run.sp drives.sp" in deck
    assert "drive_copies.py --device xhold --circuit $ROOT/spice/thamax_core.sp drives.sp bench.sp" in deck
