"""Tests of the amplitude sweep's record, its gaps and its reading of the rectify runs."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from thamax import sweep
from thamax.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def row(corner, amp, source, error, env_error=0.0):
    return sweep.point(corner, 10e3, amp, source, {"error_pct": error, "env_error_pct": env_error, "lobe_mismatch_pct": 0.0})


def test_folder_is_named_as_signoff_names_a_point():
    assert sweep.transistor_folder("runs", "tt", 0.01, 1000) == Path("runs/tt_amp_0.01_freq_1000.0")
    assert sweep.transistor_folder("runs", "fast_hot", 0.3, 10e3) == Path("runs/fast_hot_amp_0.3_freq_10000.0")


def test_sweep_holds_the_asked_points():
    assert {0.01, 0.02, 0.05, 0.1, 0.2, 0.3} <= set(sweep.AMPLITUDES)
    assert set(sweep.TRANSISTOR_AMPLITUDES) <= set(sweep.AMPLITUDES)
    assert sweep.FREQUENCIES == (1e3, 10e3)


def test_measured_reads_an_ideal_record():
    figures = sweep.measured(CASES / "ideal", 0.1, 10e3, periods=4)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.02)
    assert figures["lobe_mismatch_pct"] == pytest.approx(0.0, abs=0.02)


def test_measured_reads_a_gain_error():
    assert sweep.measured(CASES / "gain_high", 0.1, 10e3, periods=4)["error_pct"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("folder, amp, freq, periods, reason", [
    ("ideal", 0.3, 10e3, 4, "not 0.3"),
    ("ideal", 0.1, 1e3, 4, "not 0.1, 1000"),
    ("ideal", 0.1, 10e3, 6, "before the bench's 6 periods"),
    ("missing", 0.1, 10e3, 4, "no such file"),
    ("garbled", 0.1, 10e3, 4, "not numeric"),
    ("truncated", 0.1, 10e3, 4, "fields"),
])
def test_measured_fails_on_a_wrong_or_broken_record(folder, amp, freq, periods, reason):
    with pytest.raises(MeasureError, match=reason):
        sweep.measured(CASES / folder, amp, freq, periods=periods)


def test_every_missing_transistor_run_is_a_failed_point(tmp_path):
    rows = sweep.transistor_points(tmp_path)
    assert len(rows) == len(sweep.CORNERS) * len(sweep.FREQUENCIES) * len(sweep.TRANSISTOR_AMPLITUDES)
    assert all(row["failure"] and math.isnan(row["error_pct"]) for row in rows)


def test_gap_is_model_minus_transistors():
    found = sweep.gaps([row("tt", 0.1, "model", 1.0), row("tt", 0.1, "transistors", 0.4),
                        row("tt", 0.3, "model", -0.2), row("tt", 0.3, "transistors", 0.3)])
    assert [entry["gap"] for entry in found] == pytest.approx([0.6, -0.5])


def test_gap_needs_a_model_point():
    with pytest.raises(MeasureError, match="no model point"):
        sweep.gaps([row("tt", 0.1, "model", 1.0), row("tt", 0.3, "transistors", 0.3)])


@pytest.mark.parametrize("values, worst", [
    ([-0.3, 0.2], -0.3),
    ([0.2, -0.3], -0.3),
    ([0.3, -0.2], 0.3),
    ([-0.2, 0.3], 0.3),
])
def test_largest_gap_in_both_orders(values, worst):
    assert sweep.largest_gap([{"gap": value} for value in values])["gap"] == worst


def test_a_missing_figure_is_the_largest_gap():
    assert math.isnan(sweep.largest_gap([{"gap": 5.0}, {"gap": math.nan}])["gap"])


def test_no_gap_fails():
    with pytest.raises(MeasureError, match="no transistor point"):
        sweep.largest_gap([])


def test_env_gap_is_model_minus_transistors():
    found = sweep.gaps([row("tt", 0.1, "model", 1.0, 0.25), row("tt", 0.1, "transistors", 0.4, 0.5)], "env_error_pct")
    assert found[0]["gap"] == pytest.approx(-0.25)


def test_a_record_without_env_is_a_failed_point_that_keeps_out():
    found = sweep.point("tt", 10e3, 0.1, "transistors", {"error_pct": -0.7, "lobe_mismatch_pct": 0.1})
    assert found["failure"] == "the record gives no env_error_pct"
    assert found["error_pct"] == -0.7 and math.isnan(found["env_error_pct"])


def test_record_keeps_failures_and_reads_back(tmp_path):
    rows = sweep.read_csv(CASES / "sweep" / "good.csv")
    assert [entry["error_pct"] for entry in rows[:3]] == [3.1, 3.4, -0.07]
    assert rows[3]["failure"] == "rectify.dat: no such file"
    target = tmp_path / "copy.csv"
    sweep.write_csv(rows, target, ["generated for a test"])
    assert target.read_text().startswith("# generated for a test\n")
    again = sweep.read_csv(target)
    assert [entry["failure"] for entry in again] == [entry["failure"] for entry in rows]
    assert again[0]["error_pct"] == 3.1 and math.isnan(again[3]["error_pct"])
    assert again[2]["env_error_pct"] == -0.05


@pytest.mark.parametrize("name, reason", [
    ("missing", "no such file"),
    ("empty", "empty"),
    ("garbled", "not numeric"),
    ("truncated", "fields"),
    ("no_failure", "no figure and no failure"),
    ("unknown_corner", "no known corner"),
    ("no_column", "no column lobe_mismatch_pct"),
])
def test_bad_records_fail(name, reason):
    with pytest.raises(MeasureError, match=reason):
        sweep.read_csv(CASES / "sweep" / f"{name}.csv")


def test_report_names_the_largest_gap_and_every_failure():
    rows = [row("tt", 0.1, "model", 1.0), row("tt", 0.1, "transistors", 0.4),
            row("fast_hot", 0.1, "model", 2.0), row("fast_hot", 0.1, "transistors", 2.9),
            sweep.point("slow_cold", 1e3, 0.3, "transistors", failure="no record")]
    lines = sweep.report(rows, sweep.gaps(rows[:4]), sweep.gaps(rows[:4], "env_error_pct"))
    assert "out_largest_gap_pct = -0.9 (fast_hot, 100 mV, 10 kHz)" in lines
    assert "env_largest_gap_pct = 0 (tt, 100 mV, 10 kHz)" in lines
    assert lines[-1] == "failed: transistors slow_cold 300 mV 1 kHz: no record"


def test_command_without_folders_exits_non_zero_with_one_line():
    done = subprocess.run([sys.executable, "-m", "thamax.sweep"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stdout == "" and len(done.stderr.strip().splitlines()) == 1
