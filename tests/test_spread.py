"""Tests of the rectify spread's reading of sample runs, its statistics and its table."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thamax import spread

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "spread" / "thamax.toml"
HUNDRED = spread.Condition((("amp", 0.1), ("freq", 10000)))
TEN = spread.Condition((("amp", 0.01), ("freq", 1000)))
PLAN = spread.Plan([HUNDRED, TEN], ["tt"], 3)

# error, lobes, split of samples 1 to 3 at each condition
KNOWN = {
    HUNDRED: [(-1.0, 0.5, 0.01), (0.0, -0.5, 0.02), (1.0, 1.5, 0.03)],
    TEN: [(10.0, 2.0, -0.1), (20.0, 2.0, -0.2), (-30.0, 2.0, -0.3)],
}


def write_run(folder, condition, figures, periods=6.0):
    """A sample's folder as signoff and the post script leave it, with a record of only the time column."""
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (folder / "rectify.par").write_text(f"amp = {condition.amp:e}\nfreq = {condition.freq:e}\n")
    time = np.linspace(5e-10, periods / condition.freq, int(periods * 200) + 1)
    (folder / "rectify.dat").write_text("time\n" + "\n".join(f"{value:.10e}" for value in time) + "\n")
    error, lobes, split = figures
    (folder / "post.log").write_text(f"error_pct = {error}\nlobe_mismatch_pct = {lobes}\nsplit_mismatch_pct = {split}\n"
                                     "power_uw = 218.8\nrecovery_us = 2.4\nenv_error_pct = -0.5\nenv_tracking_mv = 0.12\n")


@pytest.fixture
def runs(tmp_path):
    for condition, rows in KNOWN.items():
        for number, figures in enumerate(rows, start=1):
            write_run(spread.run_folder(tmp_path, "tt", condition, number), condition, figures)
    return tmp_path


def entry(found, condition, figure):
    return next(one for one in spread.summary(found, PLAN) if one["condition"] == condition and one["figure"] == figure)


def test_configuration_gives_both_conditions_thirty_samples_and_two_corners():
    chosen = spread.plan(CONFIGURATION)
    assert [(condition.amp, condition.freq) for condition in chosen.conditions] == [(0.1, 10e3), (0.01, 1e3)]
    assert chosen.count == 30
    assert chosen.corners == ["tt", "slow_cold"]
    assert spread.plan(CONFIGURATION, 3, ["tt"]).count == 3


def test_folders_are_named_as_signoff_names_points():
    assert spread.run_folder("x", "tt", HUNDRED, 7).name == "tt_amp_0.1_freq_10000_sample_7"
    assert spread.run_folder("x", "slow_cold", TEN, 30).name == "slow_cold_amp_0.01_freq_1000_sample_30"


def test_known_samples_give_known_statistics(runs):
    found = spread.collect(runs, PLAN)
    assert not [sample for sample in found if sample.failure]
    error = entry(found, HUNDRED, "error_pct")
    assert (error["mean"], error["sigma"], error["least"], error["greatest"]) == pytest.approx((0.0, 1.0, -1.0, 1.0))
    lobes = entry(found, HUNDRED, "lobe_mismatch_pct")
    assert (lobes["mean"], lobes["sigma"]) == pytest.approx((0.5, 1.0))
    small = entry(found, TEN, "error_pct")
    assert (small["mean"], small["sigma"], small["least"], small["greatest"]) == pytest.approx((0.0, math.sqrt(700), -30.0, 20.0))
    flat = entry(found, TEN, "lobe_mismatch_pct")
    assert (flat["mean"], flat["sigma"]) == pytest.approx((2.0, 0.0))
    assert entry(found, TEN, "split_mismatch_pct")["least"] == pytest.approx(-0.3)


@pytest.mark.parametrize("damage, reason", [
    (lambda folder: [path.unlink() for path in folder.iterdir()] and folder.rmdir(), "no run folder"),
    (lambda folder: (folder / "post.log").unlink(), "post.log: no such file"),
    (lambda folder: (folder / "post.log").write_text("measure: the record holds 1.00 periods\n"), "printed 0 times"),
    (lambda folder: (folder / "post.log").write_text("error_pct = -0.2x\nlobe_mismatch_pct = 0.05\n"), "not a number"),
    (lambda folder: (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n"), "ngspice"),
    (lambda folder: (folder / "rectify.dat").write_text("time\n0.0\n1e-4\n2x-4\n"), "not numeric"),
    (lambda folder: (folder / "rectify.par").write_text("amp = 3.000000e-01\nfreq = 1.000000e+04\n"), "not 0.1"),
])
def test_a_missing_or_garbled_run_is_listed_as_failed(runs, damage, reason):
    damage(spread.run_folder(runs, "tt", HUNDRED, 2))
    found = spread.collect(runs, PLAN)
    failed = [sample for sample in found if sample.failure]
    assert [(sample.condition, sample.number) for sample in failed] == [(HUNDRED, 2)]
    assert reason in failed[0].failure
    error = entry(found, HUNDRED, "error_pct")
    assert (error["ran"], error["of"], error["mean"]) == (2, 3, pytest.approx(0.0))


def test_a_record_cut_short_is_listed_as_failed(runs):
    folder = spread.run_folder(runs, "tt", TEN, 3)
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    write_run(folder, TEN, KNOWN[TEN][2], periods=5.0)
    failed = [sample for sample in spread.collect(runs, PLAN) if sample.failure]
    assert len(failed) == 1 and "3 whole periods" in failed[0].failure


def test_one_sample_left_has_no_sigma():
    assert math.isnan(spread.statistics([1.5])["sigma"])
    assert spread.statistics([1.5])["mean"] == 1.5
    assert all(math.isnan(value) for value in spread.statistics([]).values())


def command(runs, tmp_path):
    return subprocess.run([sys.executable, "-m", "thamax.spread", str(CONFIGURATION), str(runs), str(tmp_path / "spread.rst"),
                           str(tmp_path / "spread.png"), "--samples", "3", "--corner", "tt"],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_writes_table_and_plot(runs, tmp_path):
    done = command(runs, tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "spread.rst").read_text()
    assert text.startswith(".. Generated by make yield (python3 -m thamax.spread ")
    assert '   tt, "100 mV, 10 kHz", error_pct, 3 of 3, 0, 1, -1, 1' in text
    assert '   tt, "10 mV, 1 kHz", 3, -30, 2, -0.3, -0.5, 0.12, ok' in text
    assert "failed" not in text
    assert (tmp_path / "spread.png").read_bytes()[:4] == b"\x89PNG"


def test_command_keeps_a_failed_run_and_exits_non_zero(runs, tmp_path):
    (spread.run_folder(runs, "tt", TEN, 1) / "post.log").unlink()
    done = command(runs, tmp_path)
    assert done.returncode == 1
    assert "1 of 6 runs failed" in done.stderr
    assert "failed: tt 10 mV, 1 kHz sample 1" in done.stdout
    text = (tmp_path / "spread.rst").read_text()
    assert '   tt, "10 mV, 1 kHz", 1, , , , , , failed: ' in text
    assert '   tt, "10 mV, 1 kHz", error_pct, 2 of 3, -5, 35.36, -30, 20' in text


def test_command_with_no_runs_fails_for_every_sample(tmp_path):
    done = command(tmp_path / "none", tmp_path)
    assert done.returncode == 1
    assert "6 of 6 runs failed" in done.stderr


def test_trimmed_samples_are_read_from_the_command_and_its_rectify_folder(tmp_path):
    folder = spread.run_folder(tmp_path, "tt", TEN, 1)
    write_run(folder / "rectify", TEN, (0.5, -0.2, 0.1))
    (folder / "rectify" / "post.log").unlink()
    (folder / "command.log").write_text("error_pct = 0.5\nlobe_mismatch_pct = -0.2\nsplit_mismatch_pct = 0.1\n"
                                        "env_error_pct = 0.4\nenv_tracking_mv = -0.03\ndm_code = -7\ncm_code = 3\nenv_code = 5\n")
    assert spread.read_sample(folder, TEN, "trim_rectify_spread") == \
        {"error_pct": 0.5, "lobe_mismatch_pct": -0.2, "split_mismatch_pct": 0.1, "env_error_pct": 0.4, "env_tracking_mv": -0.03}
    (folder / "command.log").unlink()
    with pytest.raises((spread.MeasureError, spread.SpecError)):
        spread.read_sample(folder, TEN, "trim_rectify_spread")


def test_configuration_gives_the_trimmed_spread_the_same_plan():
    chosen = spread.plan(CONFIGURATION, bench="trim_rectify_spread")
    assert [(condition.amp, condition.freq) for condition in chosen.conditions] == [(0.1, 10e3), (0.01, 1e3)]
    assert (chosen.count, chosen.corners) == (30, ["tt", "slow_cold"])
