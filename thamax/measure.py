"""Figures of the rectify bench, read from the waveforms that its deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "src", "vcm", "out", "outp", "outn", "isup", "vdd")
SETTLING_PERIODS = 2
# The window opens no earlier than the supply ramp (10 us) and the start-up row's bound (100 us after it).
# benches/rectify.sp runs four periods past the later of this and the settling periods.
START_UP = 110e-6
RECOVERY_BAND = 0.01
# The envelope is read over the last ENV_PERIODS whole periods, which must open at ENV_START or later,
# once out repeats from period to period and only the filter is still settling.
ENV_PERIODS = 3
ENV_START = 200e-6
# Period means closer than this (V) are taken as settled, and no remainder is extrapolated.
ENV_SETTLED = 0.5e-6


class MeasureError(Exception):
    """The waveforms can't give the figures; the message is one line."""


def read_table(path, names=COLUMNS):
    """Time and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    wanted = ("time",) + tuple(name for name in names if name != "time")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: data row {number} has {len(words)} fields, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: data row {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not finite")
    columns = {name: table[:, header.index(name)] for name in wanted}
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def read_header(path):
    """Column names of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(errors="replace") as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                return line.split()
    raise MeasureError(f"{path}: empty")


def read_values(path, names):
    """name = number lines, as a deck's print or echo writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_parameters(path):
    """amp and freq as the deck's `print amp freq > rectify.par` wrote them."""
    found = read_values(path, ("amp", "freq"))
    for name in ("amp", "freq"):
        if not found[name] > 0:
            raise MeasureError(f"{path}: no positive {name}")
    return found["amp"], found["freq"]


def window(time, freq):
    """Start and end of every whole period after settling and after start-up.

    The first sample is not at zero, so the record can end a fraction of a step short of its last period
    boundary. A boundary that the record misses by less than its median step, and by less than a thousandth
    of a period, counts as reached, and the few missing points are taken as the last one.
    """
    time = np.asarray(time, dtype=float)
    period = 1 / freq
    start = time[0] + max(SETTLING_PERIODS * period, START_UP)
    slack = min(float(np.median(np.diff(time))), period / 1000)
    count = math.floor((time[-1] + slack - start) / period)
    if count < 1:
        raise MeasureError(f"the record holds {(time[-1] - time[0]) / period:.2f} periods, and needs "
                           f"{(start - time[0]) / period:.2f} to settle and start up and one whole one to measure")
    return start, start + count * period


def integrate(time, value, start, stop):
    """Trapezoidal integral over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid)


def crossings(time, value, start, stop):
    """Times in [start, stop] where value changes sign, linearly interpolated."""
    sign = np.signbit(value)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    before, after = value[index], value[index + 1]
    found = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    return found[(found >= start) & (found <= stop)]


def lobes(time, x, y, start, stop):
    """Areas of y over the half periods where x is positive and where it is negative."""
    edges = np.concatenate(([start], crossings(time, x, start, stop), [stop]))
    positive = negative = 0.0
    for left, right in zip(edges[:-1], edges[1:]):
        if right <= left:
            continue
        area = integrate(time, y, left, right)
        if np.interp((left + right) / 2, time, x) >= 0:
            positive += area
        else:
            negative += area
    return positive, negative


def fundamental(time, value, freq, start, stop):
    """Amplitude of the component at freq over whole periods."""
    omega = 2 * math.pi * freq
    span = stop - start
    real = integrate(time, value * np.cos(omega * time), start, stop) * 2 / span
    imaginary = integrate(time, value * np.sin(omega * time), start, stop) * 2 / span
    return math.hypot(real, imaginary)


def recovery(time, out, outp, outn, amp, start, stop, freq):
    """Mean time from each crossing of outp and outn until out tracks their maximum again.

    The tracking error of out against max(outp, outn) also follows the slope of |x|, so after each crossing it
    is taken against its own median between one eighth and three sixteenths of a period later, when the new
    winner has settled. out has recovered once it stays within RECOVERY_BAND of amp of that level for the rest
    of the first eighth of a period. A crossing that never recovers in that time counts as the whole eighth.
    """
    error = out - np.maximum(outp, outn)
    eighth = 0.125 / freq
    times = []
    for crossing in crossings(time, outp - outn, start, stop - 1.5 * eighth):
        steady = (time >= crossing + eighth) & (time <= crossing + 1.5 * eighth)
        excess = np.abs(error - np.median(error[steady])) - RECOVERY_BAND * amp
        late = np.nonzero((time >= crossing) & (time <= crossing + eighth) & (excess > 0))[0]
        if not len(late):
            times.append(0.0)
            continue
        last = late[-1]
        if excess[last + 1] > 0:
            times.append(eighth)
            continue
        back = time[last] + (time[last + 1] - time[last]) * excess[last] / (excess[last] - excess[last + 1])
        times.append(back - crossing)
    if not times:
        raise MeasureError("outp and outn never cross inside the window")
    return float(np.mean(times))


def rectify_figures(columns, amp, freq):
    time = columns["time"]
    start, stop = window(time, freq)
    span = stop - start
    x = columns["src"] - columns["vcm"]
    y = columns["out"] - columns["vcm"]
    ideal = 2 * amp / math.pi
    mean = integrate(time, y, start, stop) / span
    positive, negative = lobes(time, x, y, start, stop)
    if positive + negative == 0:
        raise MeasureError("both lobe areas are zero")
    upper = fundamental(time, columns["outp"], freq, start, stop)
    lower = fundamental(time, columns["outn"], freq, start, stop)
    if upper + lower == 0:
        raise MeasureError("outp and outn carry no signal at the input frequency")
    power = -integrate(time, columns["vdd"] * columns["isup"], start, stop) / span
    figures = {
        "error_pct": 100 * (mean - ideal) / ideal,
        "lobe_mismatch_pct": 100 * (positive - negative) / ((positive + negative) / 2),
        "split_mismatch_pct": 100 * (upper - lower) / ((upper + lower) / 2),
        "power_uw": 1e6 * power,
        "recovery_us": 1e6 * recovery(time, columns["out"], columns["outp"], columns["outn"], amp, start, stop, freq),
    }
    if "env" in columns:
        figures.update(envelope_figures(columns, amp, freq, stop))
    return figures


def envelope_figures(columns, amp, freq, stop):
    """env against 2A/pi and against out, from the last ENV_PERIODS periods of the window.

    The bench precharges the filter near its final level, and what is left of the fast mode's settling
    is a first-order decay. Its part in env's period means shrinks by the same ratio each period, so
    the settled mean is the last period's mean plus the geometric remainder of the last three.
    env_settle_uv is that remainder.
    """
    time, period = columns["time"], 1 / freq
    start = stop - ENV_PERIODS * period
    if start < ENV_START:
        raise MeasureError(f"the envelope window opens at {start * 1e6:.4g} us, before {ENV_START * 1e6:.4g} us")
    env = columns["env"] - columns["vcm"]
    out = columns["out"] - columns["vcm"]
    first, middle, last = (integrate(time, env, start + k * period, start + (k + 1) * period) / period for k in range(3))
    remainder = 0.0
    if abs(middle - first) > ENV_SETTLED:
        ratio = (last - middle) / (middle - first)
        if not 0 <= ratio < 0.9:
            raise MeasureError(f"env's period means ({1e3 * first:.5g}, {1e3 * middle:.5g}, {1e3 * last:.5g} mV) "
                               "do not settle as a first-order filter")
        remainder = (last - middle) * ratio / (1 - ratio)
    settled = last + remainder
    out_mean = integrate(time, out, stop - period, stop) / period
    ideal = 2 * amp / math.pi
    return {
        "env_error_pct": 100 * (settled - ideal) / ideal,
        "env_tracking_mv": 1e3 * (settled - out_mean),
        "env_settle_uv": 1e6 * remainder,
    }


def rectify(folder):
    folder = Path(folder)
    amp, freq = read_parameters(folder / "rectify.par")
    header = read_header(folder / "rectify.dat")
    names = COLUMNS + (("env",) if "env" in header else ())
    return rectify_figures(read_table(folder / "rectify.dat", names), amp, freq)


def print_figures(figures):
    """Figures as the 'name = number' lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != "rectify" or len(argv) > 2:
        print("usage: python3 -m thamax.measure rectify [FOLDER]  (FOLDER defaults to $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = rectify(folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
