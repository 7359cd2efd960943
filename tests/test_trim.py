from pathlib import Path

import pytest

from thamax import measure, trim
from thamax.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "trim"


def read(name, plateaus=trim.SEARCH):
    return trim.readings(measure.read_table(CASES / name, ("level",)), plateaus)


def found(name="search.dat"):
    return trim.search_figures(read(name))


# readings of the search

def test_search_reads_each_plateau():
    readings = read("search.dat")
    assert readings["oa"] == pytest.approx(0.4e-3, abs=1e-9)
    assert readings["ob"] == pytest.approx(-0.8e-3, abs=1e-9)
    assert readings["oa_cm_down"] == pytest.approx(0.4e-3 - 3.465e-3, abs=1e-9)


def test_steps_are_span_over_126():
    figures = found()
    assert figures["dm_step"] == pytest.approx((3.78e-3 + 3.70e-3) / 126, rel=1e-6)
    assert figures["cm_step"] == pytest.approx(2 * 3.465e-3 / 126, rel=1e-6)


def test_range_is_the_lesser_half_span():
    figures = found()
    assert figures["dm_range"] == pytest.approx(3.70e-3, rel=1e-6)
    assert figures["cm_range"] == pytest.approx(3.465e-3, rel=1e-6)


def test_codes_null_c_and_d():
    # c = -0.2 mV over a 55 uV step, d = -0.6 mV over a 59.37 uV step
    figures = found()
    assert figures["cm_code"] == 4
    assert figures["dm_code"] == -10


def test_reversed_sign_bit_reads_a_negative_step_and_range():
    figures = found("reversed.dat")
    assert figures["dm_step"] < 0
    assert figures["dm_range"] == pytest.approx(-3.78e-3, rel=1e-6)
    # the code still nulls d with the step it measured
    assert figures["dm_code"] == 10


def test_residual_is_c_and_d_of_the_second_run():
    common, difference = trim.residual(read("residual.dat", trim.residual_plateaus(-10, 4)))
    assert common == pytest.approx(0.01e-3, abs=1e-9)
    assert difference == pytest.approx(-0.02e-3, abs=1e-9)


# codes

@pytest.mark.parametrize("shift, step, code", [
    (0.6e-3, 60e-6, 10),
    (-0.6e-3, 60e-6, -10),
    (0.63e-3, 60e-6, 11),
    (-0.63e-3, 60e-6, -11),
    (0.6e-3, -60e-6, -10),
    (5e-3, 60e-6, 63),
    (-5e-3, 60e-6, -63),
    (5e-3, -60e-6, -63),
    (0.0, 60e-6, 0),
])
def test_code_rounds_and_clips(shift, step, code):
    assert trim.code_for(shift, step) == code


@pytest.mark.parametrize("step", [0.0, float("nan"), float("inf")])
def test_no_code_without_a_step(step):
    with pytest.raises(MeasureError):
        trim.code_for(1e-3, step)


def test_bits_are_sign_and_magnitude():
    assert trim.bits(0) == (0, 0, 0, 0, 0, 0, 0)
    assert trim.bits(5) == (0, 0, 0, 0, 1, 0, 1)
    assert trim.bits(-5) == (1, 0, 0, 0, 1, 0, 1)
    assert trim.bits(-63) == (1, 1, 1, 1, 1, 1, 1)
    for code in (64, -64, 1.5):
        with pytest.raises(ValueError):
            trim.bits(code)


def test_every_pin_has_a_source_and_a_resistor_with_10_ns_edges():
    text = trim.pin_sources(trim.SEARCH)
    for pin in trim.PINS:
        assert f"vpin_{pin} drive_{pin} 0 pwl(0 0 10u " in text
        assert f"rpin_{pin} drive_{pin} {pin} 1k" in text
    hold_b = next(line for line in text.splitlines() if line.startswith("vpin_hold_b"))
    assert "130u 0 130.01u {vdd}" in hold_b


def test_codes_from_power_up_follow_the_supply_ramp():
    text = trim.pin_sources(trim.residual_plateaus(-10, 4))
    sign = next(line for line in text.splitlines() if line.startswith("vpin_trim_dm6"))
    assert sign == "vpin_trim_dm6 drive_trim_dm6 0 pwl(0 0 10u {vdd})"


# records that must fail

@pytest.mark.parametrize("name", ["unsettled.dat", "short.dat", "garbled.dat", "empty.dat", "missing.dat"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        read(name)


def test_missing_plateau_fails():
    readings = read("search.dat")
    del readings["oa_dm_up"]
    with pytest.raises(MeasureError):
        trim.search_figures(readings)
    with pytest.raises(MeasureError):
        trim.residual({"oa": 0.0})


# the kit's resistor coefficient

def test_coefficients_come_from_the_body_card_at_the_corner_sheet():
    tc1, tc2, tnom = trim.kit_coefficients(CASES / "header.spice")
    assert tc1 == pytest.approx(-1.0e-3 - 5e-7 * 2300)
    assert tc2 == pytest.approx(1e-6)
    assert tnom == 25


def test_resistor_ratio_is_referred_to_27_c():
    coefficients = (-2e-3, 1e-6, 25.0)
    expected = (1 - 2e-3 * 60 + 1e-6 * 3600) / (1 - 2e-3 * 2 + 1e-6 * 4)
    assert trim.resistor_ratio(85, coefficients) == pytest.approx(expected, rel=1e-12)
    assert trim.resistor_ratio(27, coefficients) == 1


def test_scaled_residual_adds_the_correction_times_the_resistor_change():
    figures = {"cm_code": 4, "cm_step": 55e-6, "dm_code": -10, "dm_step": 60e-6}
    common, difference = trim.scaled_residual(0.01e-3, -0.02e-3, figures, 1.1)
    assert common == pytest.approx(0.01e-3 + 4 * 55e-6 * 0.1)
    assert difference == pytest.approx(-0.02e-3 + 10 * 60e-6 * 0.1)


def test_kit_without_a_coefficient_or_a_sheet_fails(monkeypatch):
    with pytest.raises(MeasureError):
        trim.kit_coefficients(CASES / "header_no_tc2.spice")
    with pytest.raises(MeasureError):
        trim.kit_coefficients(CASES / "header_no_sheet.spice")
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(MeasureError):
        trim.kit_coefficients(CASES / "header_no_models.spice")
    with pytest.raises(MeasureError):
        trim.body_coefficients("* no resistor here\n", 2000)


@pytest.mark.parametrize("expression", ["__import__('os')", "2000*foo", "1/0", "{1 +}"])
def test_expressions_other_than_arithmetic_fail(expression):
    with pytest.raises(MeasureError):
        trim.evaluate(expression, {"corner_factor": 1})


# the command

def test_command_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["search"]) == 1
    assert trim.main(["rectify", "0.01"]) == 2
    assert trim.main([]) == 2


# the envelope's trim

def test_envelope_search_reads_b_its_step_and_the_code_that_nulls_it():
    read = {"b": 0.4e-3, "b_up": 0.4e-3 + 63 * 50e-6, "b_down": 0.4e-3 - 63 * 50e-6}
    figures = trim.envelope_figures(read)
    assert figures["env_step"] == pytest.approx(50e-6)
    assert figures["env_range"] == pytest.approx(63 * 50e-6)
    assert figures["env_code"] == -8
    assert figures["b"] == pytest.approx(0.4e-3)


def test_envelope_search_without_a_plateau_fails():
    with pytest.raises(MeasureError):
        trim.envelope_figures({"b": 0.0, "b_up": 1e-3})


def test_envelope_runs_hold_env_fast_high_from_power_up_and_step_trim_env():
    text = trim.pin_sources(trim.ENV_SEARCH)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vpin_env_fast"] == "vpin_env_fast drive_env_fast 0 pwl(0 0 10u {vdd})"
    assert lines["vpin_pd"] == "vpin_pd drive_pd 0 pwl(0 0 10u 0)"
    # trim_env5 rises for +63 after the settling plateau, then the sign rises for -63
    settled = trim.HOLD_AT + trim.ENV_SETTLE
    assert f"{trim.seconds(settled)} 0 {trim.seconds(settled + trim.EDGE)} {{vdd}}" in lines["vpin_trim_env5"]
    assert f"{trim.seconds(settled + 30e-6)} 0" in lines["vpin_trim_env6"]


def test_stepped_search_leaves_the_envelope_pins_alone():
    text = trim.pin_sources(trim.SEARCH)
    for pin in trim.ENV_PINS + trim.MODE_PINS:
        line = next(line for line in text.splitlines() if line.startswith(f"vpin_{pin} "))
        assert line == f"vpin_{pin} drive_{pin} 0 pwl(0 0 10u 0)"
