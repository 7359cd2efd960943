import math

import numpy as np
import pytest

from thamax import fit, measure, model
from thamax.measure import MeasureError

# known answers of the synthetic splitter record
R_IN, GAIN, POLE, VCM_ERROR = 680e3, 1.015, 200e3, 0.02e-3
OFFSET_A, OFFSET_B, SUPPLY = 0.3e-3, -0.2e-3, 115e-6


def splitter_record(gain=GAIN, offset_a=OFFSET_A, offset_b=OFFSET_B, lag_sign=1):
    time = np.linspace(0, 280e-6, 56001)
    tone = time > 160e-6
    omega = 2 * math.pi * fit.TONE_FREQ
    lag = lag_sign * math.atan(fit.TONE_FREQ / POLE)
    x = np.where(time < 100.5e-6, 0.02, -0.02)
    x = np.where(time > 150.5e-6, 0.0, x) + np.where(tone, 0.02 * np.sin(omega * (time - 160e-6)), 0.0)
    share = R_IN / (R_IN + fit.SOURCE_R)
    vcm = np.full_like(time, 1.0)
    src = vcm + x
    pin = vcm + share * x

    # one pole between the pin and the antiphase pair, applied to the tone alone
    lagged = share * 0.02 * np.sin(omega * (time - 160e-6) - lag) / math.hypot(1, fit.TONE_FREQ / POLE)
    split = np.where(tone, lagged, pin - vcm)
    outp = vcm + VCM_ERROR + gain * split
    outn = vcm + VCM_ERROR - gain * split
    out = np.where(split >= 0, outp + offset_a, outn + offset_b)
    isup = np.full_like(time, -(SUPPLY + fit.BIAS_CURRENT))
    return {"time": time, "src": src, "in": pin, "vcm": vcm, "out": out, "outp": outp, "outn": outn, "isup": isup}


def test_splitter_known_constants():
    found = fit.splitter(splitter_record())
    assert found["r_in"] == pytest.approx(R_IN, rel=1e-3)
    assert found["gain"] == pytest.approx(GAIN, rel=1e-4)
    assert found["vcm_error"] == pytest.approx(VCM_ERROR, abs=1e-7)
    assert found["offset_a"] == pytest.approx(OFFSET_A, abs=2e-6)
    assert found["offset_b"] == pytest.approx(OFFSET_B, abs=2e-6)
    assert found["supply_current"] == pytest.approx(SUPPLY, rel=1e-6)
    assert found["pole"] == pytest.approx(POLE, rel=0.02)


def test_splitter_offsets_in_both_orders():
    found = fit.splitter(splitter_record(offset_a=OFFSET_B, offset_b=OFFSET_A))
    assert found["offset_a"] == pytest.approx(OFFSET_B, abs=2e-6)
    assert found["offset_b"] == pytest.approx(OFFSET_A, abs=2e-6)


def test_splitter_gain_of_two():
    assert fit.splitter(splitter_record(gain=2 * GAIN))["gain"] == pytest.approx(2 * GAIN, rel=1e-4)


def test_splitter_phase_lead_fails():
    with pytest.raises(MeasureError, match="phase lag"):
        fit.splitter(splitter_record(lag_sign=-1))


def test_splitter_inverted_gain_fails():
    record = splitter_record()
    record["outp"], record["outn"] = record["outn"], record["outp"]
    with pytest.raises(MeasureError, match="not positive"):
        fit.splitter(record)


def ramp(slope, start=1.0, at=40e-6, step=0.2):
    time = np.linspace(0, 100e-6, 100001)
    return time, np.clip(start + slope * (time - at), min(start, start + step), max(start, start + step))


@pytest.mark.parametrize("slope", [0.5e6, 1e6])
def test_slew_rising(slope):
    time, out = ramp(slope)
    assert fit.slew(time, out, 40e-6, 0.2, True) == pytest.approx(slope, rel=1e-3)


def test_slew_falling():
    time, out = ramp(-0.7e6, start=1.2, step=-0.2)
    assert fit.slew(time, out, 40e-6, 0.2, False) == pytest.approx(0.7e6, rel=1e-3)


def test_slew_wrong_direction_fails():
    time, out = ramp(-0.7e6, start=1.2, step=-0.2)
    with pytest.raises(MeasureError):
        fit.slew(time, out, 40e-6, 0.2, True)


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_settling_rate(tau):
    time = np.linspace(0, 80e-6, 800001)
    out = 1.02 + 4e-3 * (1 - np.exp(-np.clip(time - 65e-6, 0, None) / tau))
    assert fit.settling_rate(time, out, 65e-6, 75e-6, 4e-3) == pytest.approx(1 / tau, rel=0.01)


def test_settling_rate_without_response_fails():
    time = np.linspace(0, 80e-6, 8001)
    with pytest.raises(MeasureError, match="moves"):
        fit.settling_rate(time, np.full_like(time, 1.02), 65e-6, 75e-6, 4e-3)


def crossing_record(loss):
    time = np.linspace(0, 400e-6, 80001)
    ina = 1.0 + 0.05 * np.sin(2 * math.pi * 1e4 * time)
    inb = 2.0 - ina
    return {"time": time, "ina": ina, "inb": inb, "out": np.maximum(ina, inb) - loss}


def test_crossing_deficit_known_loss():
    assert fit.crossing_deficit(crossing_record(0.3e-3)) == pytest.approx(0.3e-3, abs=1e-8)


def test_crossing_deficit_takes_out_offsets():
    record = crossing_record(0.0)
    record["out"] = record["out"] + 0.5e-3
    assert fit.crossing_deficit(record, 0.5e-3, 0.5e-3) == pytest.approx(0.0, abs=1e-8)


def test_crossing_deficit_short_record_fails():
    record = crossing_record(0.0)
    short = {name: values[:40000] for name, values in record.items()}
    with pytest.raises(MeasureError, match="crossing window"):
        fit.crossing_deficit(short)


def test_bisect_finds_root():
    assert fit.bisect(lambda value: value ** 2, 0.04, 1e-3, 2.0) == pytest.approx(0.2, rel=1e-5)


def test_bisect_outside_range_fails():
    with pytest.raises(MeasureError, match="outside"):
        fit.bisect(lambda value: value, 5.0, 1e-3, 2.0)


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = write(tmp_path / "a.dat", " time ina out\n 0 1 2\n 1e-6 1.1 2.1\n")
    columns = measure.read_table(path, ("ina", "out"))
    assert list(columns["out"]) == [2, 2.1]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time ina\n 0 1\n 1e-6 1\n", "no column out"),
    (" time ina out\n 0 1 2\n 1e-6 x 2\n", "not numeric"),
    (" time ina out\n 0 1 2\n 1e-6 1\n", "fields"),
    (" time ina out\n 0 1 2\n 0 1 2\n", "does not increase"),
    (" time ina out\n 0 1 2\n", "fewer than two"),
    (" time ina out\n 0 1 2\n 1e-6 nan 2\n", "not finite"),
])
def test_read_columns_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(write(tmp_path / "a.dat", text), ("ina", "out"))


def test_read_columns_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "none.dat", ("out",))


CONSTANTS = {key: float(index + 1) for index, key in enumerate(fit.CONSTANTS)}


def test_corners_round_trip(tmp_path):
    for corner in ("tt", "slow_cold"):
        folder = tmp_path / corner
        folder.mkdir()
        values = dict(CONSTANTS, gain=2.0 if corner == "tt" else 3.0)
        (folder / "fitted.json").write_text(f'{{"corner": "{corner}", "constants": {values}}}'.replace("'", '"'))
    target = tmp_path / "corners.sp"
    fit.write_corners([tmp_path / "tt", tmp_path / "slow_cold"], target)
    assert "Generated by" in target.read_text()
    assert model.read_constants(target, "thamax_tt")["gain"] == 2.0
    assert model.read_constants(target, "thamax_slow_cold")["gain"] == 3.0
    with pytest.raises(MeasureError, match="no model thamax_fast_hot"):
        model.read_constants(target, "thamax_fast_hot")


def test_corners_without_fit_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        fit.write_corners([tmp_path], tmp_path / "corners.sp")


def test_constants_garbled(tmp_path):
    path = write(tmp_path / "c.sp", ".model thamax_tt thamax (gain=abc)\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_constants(path, "thamax_tt")
    path = write(tmp_path / "c.sp", ".model thamax_tt thamax (gain=1)\n")
    with pytest.raises(MeasureError, match="has no"):
        model.read_constants(path, "thamax_tt")


def test_largest_gap_both_orders():
    committed = dict(CONSTANTS)
    wide_travel = dict(committed, travel=committed["travel"] * 1.10, gain=committed["gain"] * 1.02)
    wide_gain = dict(committed, travel=committed["travel"] * 1.02, gain=committed["gain"] * 1.10)
    assert model.largest_gap(wide_travel, committed) == ("travel", pytest.approx(10.0))
    assert model.largest_gap(wide_gain, committed) == ("gain", pytest.approx(10.0))


def test_deck_takes_signoff_cells(tmp_path):
    header = write(tmp_path / "header.spice", "* header\n")
    netlist = write(tmp_path / "cells.spice", ".subckt thamax_core a b\n.ends thamax_core\n")
    deck = write(tmp_path / "bench.sp", "title\n.param vdd=1.8\n.include $ROOT/spice/thamax.sp\nx1 a b thamax\n.end\n")
    text = model.transistor_deck(deck, header, netlist, {"vdd": 1.62})
    assert f".include {netlist}" in text
    assert ".subckt thamax " in text and ".subckt thamax_splitter " in text
    assert ".subckt thamax_core " not in text
    assert text.rstrip().endswith(".param vdd=1.62\n.end")


def test_deck_without_cells_line_fails(tmp_path):
    deck = write(tmp_path / "bench.sp", "title\nx1 a b thamax\n.end\n")
    with pytest.raises(model.SimulationError, match="no '.include"):
        model.transistor_deck(deck, tmp_path / "h", write(tmp_path / "n", ""), {})


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(model.SimulationError):
        model.simulate(tmp_path / "run", "broken", "broken deck\nr1 a 0 nonsense_value\n.tran 1n 10n\n.end\n")


def low_pass(corner, count=200):
    frequency = np.logspace(-2, 6, count)
    return {"frequency": frequency, "gain": 0.999 / np.sqrt(1 + (frequency / corner) ** 2)}


@pytest.mark.parametrize("corner", [9.7, 1.05e3])
def test_cutoff_of_first_order(corner):
    record = low_pass(corner)
    assert fit.cutoff(record["frequency"], record["gain"]) == pytest.approx(corner, rel=2e-3)


def test_cutoff_without_roll_off_fails():
    frequency = np.logspace(0, 2, 20)
    with pytest.raises(MeasureError, match="never falls"):
        fit.cutoff(frequency, np.ones_like(frequency))


def test_cutoff_of_peaking_response_fails():
    frequency = np.logspace(0, 4, 40)
    gain = 1 / np.sqrt(1 + (frequency / 100) ** 2) + 0.5 * np.exp(-((np.log10(frequency) - 1.5) ** 2) * 20)
    with pytest.raises(MeasureError, match="not a low pass"):
        fit.cutoff(frequency, gain)


def test_envelope_constants():
    found, extra = fit.envelope(low_pass(10.2), low_pass(1.1e3), {"offset_slow": 0.4e-3, "offset_fast": 0.15e-3})
    assert found["env_cutoff"] == pytest.approx(10.2, rel=2e-3)
    assert found["env_cutoff_fast"] == pytest.approx(1.1e3, rel=2e-3)
    assert found["env_offset"] == 0.15e-3
    assert extra["env_offset_slow"] == 0.4e-3


def test_envelope_modes_swapped_fails():
    with pytest.raises(MeasureError, match="not above"):
        fit.envelope(low_pass(1.1e3), low_pass(10.2), {"offset_slow": 0.0, "offset_fast": 0.0})


def test_envelope_off_its_operating_point_fails():
    with pytest.raises(MeasureError, match="operating point"):
        fit.envelope(low_pass(10.2), low_pass(1.1e3), {"offset_slow": 0.0, "offset_fast": -0.9})


def test_read_ac_and_values(tmp_path):
    ac = write(tmp_path / "env_slow.dat", " frequency       gain \n 1.0e-02  9.99e-01 \n 1.0e+00  9.0e-01 \n")
    assert list(fit.read_ac(ac)["gain"]) == [0.999, 0.9]
    values = write(tmp_path / "env_dc.par", "offset_slow = 2.5E-04\noffset_fast = -1.0E-05\n")
    assert fit.read_values(values, ("offset_slow", "offset_fast")) == {"offset_slow": 2.5e-4, "offset_fast": -1e-5}
    with pytest.raises(MeasureError, match="no offset_fast"):
        fit.read_values(write(tmp_path / "short.par", "offset_slow = 1\n"), ("offset_slow", "offset_fast"))
    with pytest.raises(MeasureError, match="header"):
        fit.read_ac(write(tmp_path / "bad.dat", "time gain\n0 1\n1 1\n"))


def test_deck_takes_envelope_and_bias_once(tmp_path):
    header = write(tmp_path / "header.spice", "* header\n")
    netlist = write(tmp_path / "cells.spice", ".subckt thamax_bias a\n.ends thamax_bias\n.subckt thamax_envelope a\n.ends thamax_envelope\n")
    deck = write(tmp_path / "bench.sp", f"title\n{model.BIAS_INCLUDE}\n{model.ENVELOPE_INCLUDE}\nx1 a thamax_envelope\n.end\n")
    text = model.transistor_deck(deck, header, netlist, {"vdd": 1.8})
    assert text.count(f".include {netlist}") == 1
    assert model.ENVELOPE_INCLUDE not in text and model.BIAS_INCLUDE not in text


def test_settled_periods_cover_env():
    constants = dict(CONSTANTS, env_cutoff_fast=1e3)
    periods = model.settled_periods(constants, 10e3)
    assert (periods - model.PERIODS) / 10e3 >= model.ENV_SETTLING / (2 * math.pi * 1e3)
    assert model.settled_periods(constants, 1e3) == model.PERIODS + 2



@pytest.mark.parametrize("argv", [[], ["bogus"], ["fit", "agreement"]])
def test_model_command_takes_one_bench_name(argv):
    assert model.main(argv) == 2
