"""Tests of the envelope records' schedules, ripple and wake-up readings."""

import math

import numpy as np
import pytest

from thamax import envelope_records as records
from thamax.measure import MeasureError

CONSTANTS = {"env_cutoff": 10.0, "env_cutoff_fast": 1e3}


def test_fast_ripple_run_settles_before_its_window():
    params, start = records.ripple_schedule(CONSTANTS, "fast", 10e3)
    assert start >= records.FAST_SETTLING / (2 * math.pi * 1e3)
    assert params["tstop"] - start == pytest.approx(2e-4)
    assert params["fast_end"] == 1 and params["fast_until"] > params["tstop"]


def test_slow_ripple_run_switches_after_the_fast_settling():
    params, start = records.ripple_schedule(CONSTANTS, "10 Hz", 1e3)
    assert params["fast_start"] == 1 and params["fast_end"] == 0
    assert start - params["fast_until"] >= records.SLOW_SETTLING / (2 * math.pi * 10.0)


def test_ripple_is_peak_to_peak_of_the_window():
    time = np.linspace(0, 1, 1001)
    env = 1.0 + np.where(time > 0.5, 0.001 * np.sin(2 * math.pi * 10 * time), 0.5)
    assert records.ripple(time, env, 0.6) == pytest.approx(0.002, rel=1e-3)


def exponential_wake(tau, release=0.1):
    time = np.linspace(0, release + 12 * tau, 200001)
    env = np.where(time < release, 0.0, 1.0 - np.exp(-(time - release) / tau))
    return time, env, release


def test_wake_time_of_a_drained_filter():
    time, env, release = exponential_wake(16e-3)
    wake, final = records.wake_time(time, env, release)
    assert wake == pytest.approx(16e-3 * math.log(100), rel=1e-3)
    assert final == pytest.approx(1.0, abs=1e-4)


def test_wake_without_a_drained_filter_fails():
    time = np.linspace(0, 1, 1001)
    with pytest.raises(MeasureError, match="not drained"):
        records.wake_time(time, np.ones_like(time), 0.5)


def test_wake_that_never_settles_fails():
    time, env, release = exponential_wake(16e-3)
    with pytest.raises(MeasureError, match="does not settle"):
        records.wake_time(time, env + 0.05 * (time > time[-1] - 1e-3), release)


def test_wake_schedule_drains_then_runs_in_its_mode():
    params, release = records.wake_schedule(CONSTANTS, "10 Hz")
    tau = 1 / (2 * math.pi * 10.0)
    assert release == pytest.approx(records.PD_HOLD * tau)
    assert params["pd_until"] == release and params["fast_start"] == params["fast_end"] == 0
    assert params["tstop"] == pytest.approx(release + records.WAKE_RUN * tau)
