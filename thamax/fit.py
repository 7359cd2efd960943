"""Constants of the Verilog-A model, fitted from block simulations of the transistors."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from thamax.measure import MeasureError, integrate, read_values

# Windows of the model_dc deck (s)
DC_HIGH = (90e-6, 100e-6)
DC_LOW = (140e-6, 150e-6)
TONE = (200e-6, 280e-6)
TONE_FREQ = 50e3
SOURCE_R = 10e3
BIAS_CURRENT = 5e-6

# Windows and steps of the model_core deck (s, V)
CORE_A = (30e-6, 40e-6)
CORE_B = (90e-6, 100e-6)
RISE_AT, FALL_AT, SLEW_STEP = 40e-6, 50e-6, 0.2
SMALL_AT, SMALL_END, SMALL_STEP = 65e-6, 75e-6, 4e-3
CROSSING = (200e-6, 400e-6)
CROSSING_FREQ = 10e3

# Order and units of the constants, as the model's parameters
CONSTANTS = {
    "r_in": ("kOhm", 1e3),
    "gain": ("", 1.0),
    "pole": ("kHz", 1e3),
    "vcm_error": ("mV", 1e-3),
    "offset_a": ("mV", 1e-3),
    "offset_b": ("mV", 1e-3),
    "slew_rise": ("V/us", 1e6),
    "slew_fall": ("V/us", 1e6),
    "rate": ("1/us", 1e6),
    "travel": ("mV", 1e-3),
    "supply_current": ("uA", 1e-6),
    "env_cutoff": ("Hz", 1.0),
    "env_cutoff_fast": ("kHz", 1e3),
    "env_offset": ("mV", 1e-3),
    "step_dm": ("uV", 1e-6),
    "step_cm": ("uV", 1e-6),
    "step_env": ("uV", 1e-6),
}


def average(columns, name, span):
    time = columns["time"]
    start, stop = span
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record ({time[0]:.3g} to {time[-1]:.3g} s) does not cover {start:.3g} to {stop:.3g} s")
    return integrate(time, columns[name], start, stop) / (stop - start)


def phasor(time, value, freq, span):
    """Complex amplitude of the component at freq over span, as value = Re(p exp(j w t))."""
    start, stop = span
    omega = 2 * math.pi * freq
    real = integrate(time, value * np.cos(omega * time), start, stop) * 2 / (stop - start)
    imaginary = integrate(time, value * np.sin(omega * time), start, stop) * 2 / (stop - start)
    return complex(real, -imaginary)


def first_crossing(time, value, level, after, rising):
    """First time after `after` where value passes level in the given direction."""
    index = np.nonzero(time >= after)[0]
    if not len(index):
        raise MeasureError(f"the record ends before {after:.3g} s")
    segment = value[index] - level
    passed = segment >= 0 if rising else segment <= 0
    hits = np.nonzero(passed[1:] & ~passed[:-1])[0]
    if passed[0]:
        raise MeasureError(f"the signal is already past {level:.6g} V at {after:.3g} s")
    if not len(hits):
        raise MeasureError(f"the signal never passes {level:.6g} V after {after:.3g} s")
    first = index[hits[0]]
    before, past = value[first] - level, value[first + 1] - level
    return time[first] + (time[first + 1] - time[first]) * before / (before - past)


def splitter(columns):
    """Input resistance, gain, pole, common-mode error, path offsets and supply current of the whole circuit."""
    high = {name: average(columns, name, DC_HIGH) for name in ("src", "in", "vcm", "out", "outp", "outn", "isup")}
    low = {name: average(columns, name, DC_LOW) for name in ("src", "in", "vcm", "out", "outp", "outn", "isup")}
    x_high, x_low = high["in"] - high["vcm"], low["in"] - low["vcm"]
    if x_high - x_low <= 0:
        raise MeasureError("the input does not step down between the two dc points")
    current_high = (high["src"] - high["in"]) / SOURCE_R
    current_low = (low["src"] - low["in"]) / SOURCE_R
    if current_high - current_low <= 0:
        raise MeasureError("the input current does not follow the input")
    gain = ((high["outp"] - high["outn"]) - (low["outp"] - low["outn"])) / (2 * (x_high - x_low))
    if gain <= 0:
        raise MeasureError(f"the splitter's gain is {gain:.4g}, not positive")
    vcm_error = ((high["outp"] + high["outn"]) / 2 - high["vcm"] + (low["outp"] + low["outn"]) / 2 - low["vcm"]) / 2

    time = columns["time"]
    drive = phasor(time, columns["in"] - columns["vcm"], TONE_FREQ, TONE)
    split = phasor(time, columns["outp"] - columns["outn"], TONE_FREQ, TONE)
    if abs(drive) == 0 or abs(split) == 0:
        raise MeasureError("no signal at the tone frequency")
    lag = -math.atan2((split / drive).imag, (split / drive).real)
    if not 0 < lag < math.pi / 2:
        raise MeasureError(f"the splitter's phase lag at {TONE_FREQ / 1e3:g} kHz is {math.degrees(lag):.3g} deg")
    return {
        "r_in": (x_high - x_low) / (current_high - current_low),
        "gain": gain,
        "pole": TONE_FREQ / math.tan(lag),
        "vcm_error": vcm_error,
        "offset_a": high["out"] - (high["vcm"] + vcm_error + gain * x_high),
        "offset_b": low["out"] - (low["vcm"] + vcm_error - gain * x_low),
        "supply_current": -(high["isup"] + low["isup"]) / 2 - BIAS_CURRENT,
    }


def slew(time, out, at, step, rising):
    """Rate from 20 % to 80 % of a step of the given size that starts at `at`."""
    start = np.interp(at, time, out)
    sign = 1 if rising else -1
    early = first_crossing(time, out, start + sign * 0.2 * step, at, rising)
    late = first_crossing(time, out, start + sign * 0.8 * step, at, rising)
    return 0.6 * step / (late - early)


def settling_rate(time, out, at, end, step):
    """1 / tau of a small step, from its 10 % to 90 % time, ln 9 tau."""
    start = np.interp(at, time, out)
    final = average({"time": time, "out": out}, "out", (end - 0.2 * (end - at), end))
    if (final - start) * step <= 0 or abs(final - start) < 0.5 * abs(step):
        raise MeasureError(f"out moves {1e3 * (final - start):.3g} mV for a {1e3 * step:.3g} mV step")
    rising = final > start
    early = first_crossing(time, out, start + 0.1 * (final - start), at, rising)
    late = first_crossing(time, out, start + 0.9 * (final - start), at, rising)
    return math.log(9) / (late - early)


def crossing_deficit(columns, offset_a=0.0, offset_b=0.0, span=CROSSING):
    """Mean of max(ina, inb) plus the mean path offset, less the mean of out, over whole periods."""
    time = columns["time"]
    start, stop = span
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not cover the crossing window {start:.3g} to {stop:.3g} s")
    upper = np.maximum(columns["ina"], columns["inb"])
    expected = integrate(time, upper, start, stop) / (stop - start) + (offset_a + offset_b) / 2
    return expected - integrate(time, columns["out"], start, stop) / (stop - start)


def core(columns):
    """Core offsets, slew, small-signal rate and crossing deficit of the core alone."""
    time, out = columns["time"], columns["out"]
    offset_a = average(columns, "out", CORE_A) - average(columns, "ina", CORE_A)
    offset_b = average(columns, "out", CORE_B) - average(columns, "inb", CORE_B)
    amplitude = abs(phasor(time, columns["ina"] - columns["inb"], CROSSING_FREQ, CROSSING)) / 2
    if amplitude <= 0:
        raise MeasureError("the core's inputs carry no crossing signal")
    return {
        "slew_rise": slew(time, out, RISE_AT, SLEW_STEP, True),
        "slew_fall": slew(time, out, FALL_AT, SLEW_STEP, False),
        "rate": settling_rate(time, out, SMALL_AT, SMALL_END, SMALL_STEP),
        "core_offset_a": offset_a,
        "core_offset_b": offset_b,
        "crossing_amplitude": amplitude,
        "crossing_deficit": crossing_deficit(columns, offset_a, offset_b),
    }


def cutoff(frequency, gain):
    """-3 dB frequency of a low pass, against its gain at the lowest frequency, interpolated on log scales."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the ac record does not rise in frequency")
    if not np.all(gain > 0):
        raise MeasureError("the ac record holds a gain that is not positive")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if not len(below):
        raise MeasureError(f"the gain never falls 3 dB below its {gain[0]:.4g} at {frequency[0]:.3g} Hz")
    last = below[0]
    if last == 0 or np.any(gain[:last] > gain[0] * 1.01):
        raise MeasureError("the ac record is not a low pass")
    share = math.log(gain[last - 1] / level) / math.log(gain[last - 1] / gain[last])
    return math.exp(math.log(frequency[last - 1]) + share * math.log(frequency[last] / frequency[last - 1]))


def read_ac(path):
    """Frequency and gain of an ac record written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "gain"]:
        raise MeasureError(f"{path}: the header is not 'frequency gain'")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise MeasureError(f"{path}: fewer than two rows of two fields")
    return {"frequency": table[:, 0], "gain": table[:, 1]}


# The buffer's offset in either mode; beyond this the block has not reached its operating point.
ENV_OFFSET_LIMIT = 20e-3


def envelope(slow, fast, offsets):
    """Cut-offs of both modes and the buffer's offset, from the model_env deck's ac records and dc points.

    The offset is read in the fast mode, where the model's agreement is held. The 10 Hz mode adds the
    filter's leakage times R, which is reported beside it.
    """
    for name, value in offsets.items():
        if abs(value) > ENV_OFFSET_LIMIT:
            raise MeasureError(f"env - out reads {1e3 * value:.4g} mV in {name}, so the envelope is not at its operating point")
    found = {
        "env_cutoff": cutoff(slow["frequency"], slow["gain"]),
        "env_cutoff_fast": cutoff(fast["frequency"], fast["gain"]),
        "env_offset": offsets["offset_fast"],
    }
    if not found["env_cutoff_fast"] > found["env_cutoff"]:
        raise MeasureError(f"the fast mode's cut-off ({found['env_cutoff_fast']:.4g} Hz) is not above the 10 Hz mode's "
                           f"({found['env_cutoff']:.4g} Hz)")
    return found, {"env_offset_slow": offsets["offset_slow"]}


def bisect(function, target, low, high, count=24):
    """x in [low, high] where an increasing function meets target, on a log scale."""
    below, above = function(low), function(high)
    if not below <= target <= above:
        raise MeasureError(f"the target {target:.4g} lies outside {below:.4g} to {above:.4g}")
    for _ in range(count):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def model_card(name, constants):
    values = " ".join(f"{key}={constants[key]:.6g}" for key in CONSTANTS)
    return f".model {name} thamax ({values})"


def write_corners(folders, target):
    """The committed constants file, from the fitted.json of each corner's model run."""
    cards = []
    for folder in sorted(Path(folder) for folder in folders):
        path = folder / "fitted.json"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        fitted = json.loads(path.read_text())
        missing = [key for key in CONSTANTS if key not in fitted.get("constants", {})]
        if missing or "corner" not in fitted:
            raise MeasureError(f"{path}: no {', '.join(missing) or 'corner'}")
        cards.append(model_card(f"thamax_{fitted['corner']}", fitted["constants"]))
    if not cards:
        raise MeasureError("no corner was given")
    lines = [
        "* thamax model constants, one card a corner",
        "* Generated by `make model-fit` (python3 -m thamax.fit) from the model bench's block simulations.",
        "* Do not edit; refit and commit instead.",
        *cards,
    ]
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[0] != "write":
        print("usage: python3 -m thamax.fit write TARGET FOLDER...", file=sys.stderr)
        return 2
    try:
        write_corners(argv[2:], argv[1])
    except (MeasureError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
