"""Tests of the datasheet's table, sample reader and plots."""

import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from thamax import characteristics, plot, samples, spec
from thamax.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SHEET = CASES / "sheet"
CONFIG = str(SHEET / "config.toml")


def case_lines():
    configuration = spec.read(CONFIG)
    return characteristics.lines(configuration, characteristics.read_values(SHEET / "values.csv"), "case run"), configuration


def cells_of(name):
    found, configuration = case_lines()
    line = next(line for line in found if line.row.name == name)
    return dict(zip(["limit", *configuration.corners, "min", "typ", "max"], characteristics.cells(line, configuration.corners)))


def png_size(path):
    width, height = struct.unpack(">II", Path(path).read_bytes()[16:24])
    return width, height


# configuration

def test_included_corners_and_rows_come_first():
    configuration = spec.read(CONFIG)
    assert configuration.corners == ["tt", "slow", "fast", "low"]
    assert [row.name for row in configuration.rows] == ["error", "margin", "power", "offset", "agreement", "small", "late"]
    assert configuration.row("error").corners == ["tt", "slow", "fast", "low"]
    assert configuration.row("power").corners == ["tt"]
    assert configuration.drawn == ["thamax_core"]


def test_missing_configuration_fails():
    with pytest.raises(SpecError, match="no such file"):
        spec.read(SHEET / "none.toml")


def test_simulated_netlist_is_named_from_the_configuration():
    found, _ = case_lines()
    simulated = {line.row.name: line.simulated for line in found}
    assert simulated["error"] == "extracted core"
    assert simulated["margin"] == "schematic"
    assert simulated["agreement"] == "model"
    assert simulated["late"] == "extracted core"


def test_project_rows_and_their_netlists():
    whole = spec.read(ROOT / "signoff/thamax.toml")
    core = spec.read(ROOT / "signoff/thamax_core.toml")
    limits = spec.read(ROOT / "signoff/thamax.limits.toml")
    assert [row.name for row in whole.rows] == [row.name for row in limits.rows] + \
        ["startup_vcm_late", "common_offset_sigma", "common_offset", "balance_spread", "model_constants",
         "model_env_agreement", "trim_monotonic_dm", "trim_monotonic_cm", "trim_monotonic_env", "trim_monotonic_dm_corners",
         "trim_monotonic_cm_corners", "trim_monotonic_env_corners", "trim_residual_c", "trim_residual_d",
         "trim_range_dm", "trim_range_cm", "trim_step_dm", "trim_step_cm", "trimmed_small_signal", "env_error", "env_tracking",
         "env_cutoff", "env_cutoff_fast", "env_buffer_phase", "env_noise", "env_leakage", "env_trim_residual", "trim_range_env",
         "trim_step_env", "pd_current", "wakeup"]
    assert [row.name for row in core.rows] == ["follower_win_phase_drawn"]
    assert whole.corners == ["tt", "slow_cold", "fast_hot", "slow_passives_low"]
    simulated = {row.name: characteristics.simulated(whole, row) for row in whole.rows}
    assert simulated["model_agreement"] == simulated["model_constants"] == simulated["model_env_agreement"] == "model"
    assert {name for name, kind in simulated.items() if kind == "schematic"} == \
        {"splitter_balance", "splitter_dm_phase", "splitter_cm_phase", "trim_monotonic_dm", "trim_monotonic_cm", "trim_monotonic_env",
         "trim_monotonic_dm_corners", "trim_monotonic_cm_corners", "trim_monotonic_env_corners",
         "env_cutoff", "env_cutoff_fast", "env_buffer_phase", "env_noise", "env_leakage"}
    assert simulated["path_offset"] == simulated["startup_vcm_late"] == "extracted core"
    assert simulated["common_offset_sigma"] == simulated["common_offset"] == simulated["balance_spread"] == "extracted core"
    assert characteristics.simulated(core, core.rows[0]) == "extracted core"


# table cells

def test_values_min_typ_max_in_both_orders():
    error = cells_of("error")
    assert (error["tt"], error["slow"], error["fast"], error["low"]) == ("0.500", "-1.00", "1.50", "0.200")
    assert (error["min"], error["typ"], error["max"]) == ("-1.00", "0.500", "1.50")
    late = cells_of("late")
    assert (late["min"], late["typ"], late["max"]) == ("20.0", "30.0", "40.0")


def test_limits_read_as_words():
    assert cells_of("error")["limit"] == "-2 to 2"
    assert cells_of("margin")["limit"] == "at least 50"
    assert cells_of("power")["limit"] == "at most 240"
    assert cells_of("offset")["limit"] == "sigma of 4 samples at most 1.5"
    assert cells_of("small")["limit"] == "-5 to 5 (stretch)"


def test_corners_not_asked_are_blank():
    power = cells_of("power")
    assert (power["tt"], power["slow"], power["fast"], power["low"]) == ("218.8", "", "", "")
    assert (power["min"], power["typ"], power["max"]) == ("218.8", "218.8", "218.8")
    offset = cells_of("offset")
    assert (offset["tt"], offset["slow"], offset["fast"]) == ("0.900", "0.800", "")


def test_row_without_values_is_not_measured_and_never_zero():
    agreement = cells_of("agreement")
    assert set(agreement.values()) - {"-0.5 to 0.5"} == {characteristics.NOT_MEASURED}


def test_number_keeps_three_digits():
    assert characteristics.number(-0.206063) == "-0.206"
    assert characteristics.number(72.83053) == "72.8"
    assert characteristics.number(218.798) == "218.8"
    assert characteristics.number(0.0480212) == "0.0480"
    assert characteristics.number(0.0) == "0"


def test_markup_is_escaped():
    assert characteristics.escaped("%") == "\\%"
    assert characteristics.escaped("mean_error") == "mean_error"
    assert characteristics.escaped("a*b") == "a\\*b"


@pytest.mark.parametrize("name, reason", [
    ("none.csv", "no such file"),
    ("values_header.csv", "no column where"),
    ("values_text.csv", "not a number"),
    ("values_nan.csv", "finite"),
    ("values_short.csv", "too few fields"),
    ("values_twice.csv", "two values at tt"),
])
def test_bad_values_fail(name, reason):
    with pytest.raises(SpecError, match=reason):
        characteristics.read_values(SHEET / name)


@pytest.mark.parametrize("name, reason", [
    ("values_unit.csv", "'mW'"),
    ("values_unknown.csv", "row gain is not in"),
    ("values_corner.csv", "at slow, which the row does not ask for"),
])
def test_values_that_do_not_fit_the_specification_fail(name, reason):
    configuration = spec.read(CONFIG)
    with pytest.raises(SpecError, match=reason):
        characteristics.lines(configuration, characteristics.read_values(SHEET / name), "case run")


def every_sample_row(**limits):
    return spec.Row(name="balance", bench="offset", figure="offset.balance_dc_pct", unit="%", corners=["tt", "slow"],
                    samples=3, **limits)


def sample_values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"balance,{where},{value},%,schematic\n" for where, value in rows))
    return characteristics.read_values(path)


def test_every_sample_row_shows_its_worst_sample_in_both_orders(tmp_path):
    values = sample_values(tmp_path, [("tt sample 1", 0.1), ("tt sample 2", -0.4), ("tt sample 3", 0.3),
                                      ("slow sample 1", 0.45), ("slow sample 2", -0.2), ("slow sample 3", 0.0)])
    row = every_sample_row(minimum=-0.5, maximum=0.5)
    configuration = spec.Configuration("case", "models", ["tt", "slow"], [row], {}, [], [])
    line, = characteristics.lines(configuration, values, "case run")
    assert line.values == {"tt": -0.4, "slow": 0.45}
    assert characteristics.limit(row) == "worst of 3 samples -0.5 to 0.5"
    assert characteristics.worst(every_sample_row(maximum=1.0), [0.9, 0.2]) == 0.9
    assert characteristics.worst(every_sample_row(minimum=0.0), [0.9, 0.2]) == 0.2


def test_samples_of_a_single_value_row_fail(tmp_path):
    values = sample_values(tmp_path, [("tt sample 1", 0.1), ("tt sample 2", 0.2)])
    single = spec.Row(name="balance", bench="offset", figure="offset.balance_dc_pct", unit="%", corners=["tt"], maximum=1.0)
    configuration = spec.Configuration("case", "models", ["tt"], [single], {}, [], [])
    with pytest.raises(SpecError, match="has samples at tt"):
        characteristics.lines(configuration, values, "case run")


def test_a_value_beside_samples_fails(tmp_path):
    with pytest.raises(SpecError, match="a value and samples at tt"):
        sample_values(tmp_path, [("tt", 0.1), ("tt sample 1", 0.2)])


def test_table_says_it_is_generated_and_lists_every_row(tmp_path):
    target = tmp_path / "table.rst"
    characteristics.main([str(target), CONFIG, str(SHEET / "values.csv"), "case run"])
    text = target.read_text()
    first = text.splitlines()[:2]
    assert first[0].startswith(".. Generated by")
    assert "python3 -m thamax.characteristics" in first[1] and "'case run'" in first[1]
    for name in ("error", "margin", "power", "offset", "agreement", "small", "late"):
        assert f"   * - {name}\n" in text
    assert text.count("     - case run\n") == 7


@pytest.mark.parametrize("arguments", [
    [CONFIG, "tests/cases/sheet/none.csv", "case run"],
    [CONFIG, "tests/cases/sheet/values_unit.csv", "case run"],
    ["tests/cases/sheet/none.toml", "tests/cases/sheet/values.csv", "case run"],
    [CONFIG, "tests/cases/sheet/values.csv", " "],
    [CONFIG, "tests/cases/sheet/values.csv"],
])
def test_table_command_fails_with_one_line(tmp_path, arguments):
    target = tmp_path / "table.rst"
    done = subprocess.run([sys.executable, "-m", "thamax.characteristics", str(target), *arguments],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert not target.exists()


# mismatch samples

def test_samples_in_order_with_n_minus_one_sigma():
    typical = samples.read_corner(CASES / "samples" / "offset", "tt", "path_offset_mv", 4)
    assert typical == [1.0, 2.0, 3.0, 4.0]
    assert samples.sigma(typical) == pytest.approx(math.sqrt(5 / 3))
    assert samples.mean(typical) == pytest.approx(2.5)
    slow = samples.read_corner(CASES / "samples" / "offset", "slow", "path_offset_mv", 4)
    assert samples.sigma(slow) == pytest.approx(math.sqrt(4 / 3))
    assert samples.mean(slow) == pytest.approx(0.0)


@pytest.mark.parametrize("name, count, reason", [
    ("missing", 4, "no tt_sample_3"),
    ("offset", 5, "no tt_sample_5"),
    ("garbled", 4, "not a number"),
    ("twice", 4, "printed 2 times"),
    ("absent", 4, "printed 0 times"),
    ("offset", 1, "at least two samples"),
])
def test_bad_samples_fail(name, count, reason):
    with pytest.raises(SpecError, match=reason):
        samples.read_corner(CASES / "samples" / name, "tt", "path_offset_mv", count)


# plots

def test_spread_plot_reads_the_row(tmp_path):
    target = tmp_path / "spread.png"
    sigmas = plot.spread(target, CONFIG, "offset", CASES / "samples" / "offset")
    assert sigmas == pytest.approx({"tt": math.sqrt(5 / 3), "slow": math.sqrt(4 / 3)})
    assert png_size(target) == (700, 360)


def test_spread_plot_needs_a_sigma_row(tmp_path):
    with pytest.raises(SpecError, match="not a sigma row"):
        plot.spread(tmp_path / "spread.png", CONFIG, "error", CASES / "samples" / "offset")


def test_rectify_plot_of_two_runs(tmp_path):
    target = tmp_path / "rectify.png"
    plot.rectify(target, [CASES / "ideal", CASES / "gain_high"])
    assert png_size(target) == (700, 360)


@pytest.mark.parametrize("arguments", [
    ["rectify", "TARGET", str(CASES / "missing")],
    ["rectify", "TARGET", str(CASES / "ideal"), str(CASES / "garbled")],
    ["spread", "TARGET", CONFIG, "offset", str(CASES / "samples" / "missing")],
    ["spread", "TARGET", CONFIG, "gain", str(CASES / "samples" / "offset")],
    ["rectify", "TARGET"],
])
def test_plot_command_fails_with_one_line(tmp_path, arguments):
    target = tmp_path / "plot.png"
    arguments = [str(target) if word == "TARGET" else word for word in arguments]
    done = subprocess.run([sys.executable, "-m", "thamax.plot", *arguments], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert not target.exists()
