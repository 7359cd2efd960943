import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thamax import measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def figures(name):
    return measure.rectify(CASES / name)


def test_ideal_sine_has_mean_two_amp_over_pi_and_equal_lobes():
    found = figures("ideal")
    assert abs(found["error_pct"]) < 0.02
    assert abs(found["lobe_mismatch_pct"]) < 0.02
    assert abs(found["split_mismatch_pct"]) < 0.01
    assert found["recovery_us"] == pytest.approx(0.0, abs=0.05)


def test_gain_error_reads_one_percent():
    assert figures("gain_high")["error_pct"] == pytest.approx(1.0, abs=0.02)


def test_inverted_output_reads_minus_two_hundred_percent():
    assert figures("inverted")["error_pct"] == pytest.approx(-200.0, abs=0.1)


def test_unequal_lobes_in_both_orders():
    high = figures("positive_lobe_high")
    low = figures("negative_lobe_high")
    assert high["lobe_mismatch_pct"] == pytest.approx(2.0 / 1.01, abs=0.02)
    assert low["lobe_mismatch_pct"] == pytest.approx(-2.0 / 1.01, abs=0.02)
    assert high["error_pct"] == pytest.approx(1.0, abs=0.02)


def test_delayed_output_keeps_mean_and_balance():
    found = figures("delayed")
    assert abs(found["error_pct"]) < 0.02
    assert abs(found["lobe_mismatch_pct"]) < 0.05


def test_split_mismatch_in_both_orders():
    assert figures("outp_high")["split_mismatch_pct"] == pytest.approx(0.4 / 1.002, abs=0.005)
    assert figures("outn_high")["split_mismatch_pct"] == pytest.approx(-0.4 / 1.002, abs=0.005)


def test_power_is_supply_voltage_times_current():
    assert figures("ideal")["power_uw"] == pytest.approx(1.8 * 50.0, rel=1e-6)


def test_recovery_reads_the_dip_length():
    assert figures("recovery_dip")["recovery_us"] == pytest.approx(2.25, abs=0.25)


def test_window_is_whole_periods_after_settling():
    start, stop = measure.window([0.0, 4.2e-4], 10e3)
    assert start == pytest.approx(2e-4)
    assert stop == pytest.approx(4e-4)
    assert (stop - start) * 10e3 == pytest.approx(round((stop - start) * 10e3))


def record(freq, stop, gain=None, amp=0.1, points=2000):
    """An ideal rectifier's record on ngspice's grid, whose first sample sits a hundredth of a step after zero.

    gain(time) scales out - vcm, to mark the stretches that a window must take or leave out.
    """
    step = 1 / (freq * points)
    time = np.append(step / 100 + step * np.arange(round(stop / step)), stop)
    x = amp * np.sin(2 * math.pi * freq * time)
    scale = np.ones_like(time) if gain is None else gain(time)
    return {
        "time": time,
        "src": 1.0 + x,
        "vcm": np.full_like(time, 1.0),
        "out": 1.0 + scale * np.abs(x),
        "outp": 1.0 + x,
        "outn": 1.0 - x,
        "isup": np.full_like(time, -50e-6),
        "vdd": np.full_like(time, 1.8),
    }


def test_window_takes_a_period_that_ends_within_a_step_of_the_record():
    freq = 10e3
    # The record stops exactly at 6 periods, a hundredth of a step short of the fourth window period,
    # and out is 4 % high in that period alone, so taking it reads 1 % over the four.
    found = record(freq, 6 / freq, gain=lambda time: np.where(time > 5 / freq, 1.04, 1.0))
    start, stop = measure.window(found["time"], freq)
    assert (stop - start) * freq == pytest.approx(4)
    assert 0 < stop - found["time"][-1] < 1 / (freq * 2000)
    assert measure.rectify_figures(found, 0.1, freq)["error_pct"] == pytest.approx(1.0, abs=0.01)


def test_window_leaves_out_a_period_short_by_more_than_a_step():
    freq = 10e3
    found = record(freq, 6 / freq - 3 / (freq * 2000))
    start, stop = measure.window(found["time"], freq)
    assert (stop - start) * freq == pytest.approx(3)


def test_window_opens_after_start_up_at_high_frequency():
    freq = 100e3
    # Half gain until 40 us, past the two settling periods but inside the start-up allowance
    found = record(freq, measure.START_UP + 4 / freq, gain=lambda time: np.where(time < 40e-6, 0.5, 1.0))
    start, stop = measure.window(found["time"], freq)
    assert start - found["time"][0] == pytest.approx(measure.START_UP)
    assert (stop - start) * freq == pytest.approx(4)
    assert measure.rectify_figures(found, 0.1, freq)["error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("freq", [1e3, 10e3])
def test_window_at_the_bench_frequencies_opens_after_two_periods(freq):
    found = record(freq, 6 / freq, points=200)
    start, stop = measure.window(found["time"], freq)
    assert (start - found["time"][0]) * freq == pytest.approx(2)
    assert (stop - start) * freq == pytest.approx(4)


def test_rectify_deck_runs_past_the_start_up_allowance():
    deck = (ROOT / "benches" / "rectify.sp").read_text()
    allowance = re.search(r"^if settle < (\S+)u$", deck, re.M)
    assert allowance, "benches/rectify.sp: no 'if settle < ...u' line"
    assert float(allowance[1]) * 1e-6 == pytest.approx(measure.START_UP)
    assert re.search(r"^let tstop = settle \+ 4\*period$", deck, re.M)


@pytest.mark.parametrize("name, reason", [
    ("missing", "no such file"),
    ("empty", "empty"),
    ("truncated", "fields"),
    ("garbled", "not numeric"),
    ("short_record", "periods"),
    ("no_parameters", "amp"),
])
def test_bad_records_fail(name, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        figures(name)


@pytest.mark.parametrize("name", ["missing", "garbled", "short_record"])
def test_command_exits_non_zero_with_one_line(name):
    done = subprocess.run([sys.executable, "-m", "thamax.measure", "rectify", str(CASES / name)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_command_prints_every_figure():
    done = subprocess.run([sys.executable, "-m", "thamax.measure", "rectify", str(CASES / "ideal")],
                          capture_output=True, text=True, cwd=ROOT, check=True)
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["error_pct", "lobe_mismatch_pct", "split_mismatch_pct", "power_uw", "recovery_us"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in done.stdout.splitlines())


def envelope_columns(offset, stop=1e-3, freq=10e3, remainder=0.0, tau=200e-6):
    time = np.linspace(0.0, stop, 20001)
    x = 0.1 * np.sin(2 * math.pi * freq * time)
    out = 1.0 + np.abs(x)
    env = 1.0 + 0.2 / math.pi + offset + remainder * np.exp(-time / tau)
    return {"time": time, "vcm": np.full_like(time, 1.0), "out": out, "env": env}


def test_envelope_reads_its_mean_against_two_amp_over_pi_and_against_out():
    figures = measure.envelope_figures(envelope_columns(0.3e-3), 0.1, 10e3, 1e-3)
    assert figures["env_error_pct"] == pytest.approx(100 * 0.3e-3 / (0.2 / math.pi), rel=1e-4)
    assert figures["env_tracking_mv"] == pytest.approx(0.3, abs=2e-4)
    assert figures["env_settle_uv"] == 0.0


def test_envelope_still_settling_reads_its_settled_mean():
    figures = measure.envelope_figures(envelope_columns(0.3e-3, remainder=2e-3), 0.1, 10e3, 1e-3)
    assert figures["env_tracking_mv"] == pytest.approx(0.3, abs=1e-3)
    # the remainder is the decay's mean over the last period, 0.9 to 1 ms
    last_period = 2e-3 * 200e-6 / 100e-6 * (math.exp(-0.9e-3 / 200e-6) - math.exp(-1e-3 / 200e-6))
    assert figures["env_settle_uv"] == pytest.approx(-1e6 * last_period, rel=0.01)


def test_envelope_that_does_not_settle_fails():
    columns = envelope_columns(0.0)
    columns["env"] = columns["env"] + 1e-3 * columns["time"] / 1e-3
    with pytest.raises(measure.MeasureError):
        measure.envelope_figures(columns, 0.1, 10e3, 1e-3)


def test_envelope_window_opening_before_the_filter_settles_fails():
    with pytest.raises(measure.MeasureError):
        measure.envelope_figures(envelope_columns(0.0, stop=0.4e-3), 0.1, 10e3, 0.4e-3)
