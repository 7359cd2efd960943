"""Ripple of env against input frequency in both modes, and env's wake-up after pd, from the model alone."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thamax import measure, model  # noqa: E402
from thamax.measure import MeasureError  # noqa: E402

DECK = model.ROOT / "benches" / "model_envelope.sp"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_passives_low")
MODES = ("10 Hz", "fast")

# Ripple
RIPPLE_CORNER = "tt"
AMP = 0.1
FREQUENCIES = (20.0, 50.0, 100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 10e3)
STEPS_PER_PERIOD = 200
MEASURED_PERIODS = 2
# The fast mode settles the mean first. After the switch to the 10 Hz mode only the ripple's
# phase is off, and eight time constants leave 3e-4 of it.
FAST_SETTLING = 12
SLOW_SETTLING = 8

# Wake-up
WAKE_BAND = 0.01
PD_HOLD = 10
WAKE_RUN = 12
WAKE_STEPS = 2000


def time_constant(constants, mode):
    cutoff = constants["env_cutoff_fast"] if mode == "fast" else constants["env_cutoff"]
    return 1 / (2 * math.pi * cutoff)


def ripple_schedule(constants, mode, freq):
    """Deck parameters and the measured window's start for one ripple point."""
    period = 1 / freq
    settled = math.ceil((FAST_SETTLING * time_constant(constants, "fast") + measure.START_UP) * freq) * period
    if mode == "fast":
        stop = settled + MEASURED_PERIODS * period
        params = {"fast_start": 1, "fast_end": 1, "fast_until": 2 * stop}
    else:
        stop = settled + (math.ceil(SLOW_SETTLING * time_constant(constants, "10 Hz") * freq) + MEASURED_PERIODS) * period
        params = {"fast_start": 1, "fast_end": 0, "fast_until": settled}
    params.update(amp=AMP, freq=freq, tstop=stop, tstep=period / STEPS_PER_PERIOD, pd_on=0, pd_until=2 * stop)
    return params, stop - MEASURED_PERIODS * period


def wake_schedule(constants, mode):
    """Deck parameters and the time pd falls, for a wake-up at x = 0 after pd has drained the filter.

    pd holds out at vss, so the filter drains through R in the mode's own time constant.
    """
    tau = time_constant(constants, mode)
    release = PD_HOLD * tau
    level = 1 if mode == "fast" else 0
    params = {"amp": 0.0, "freq": 1e3, "tstop": release + WAKE_RUN * tau, "tstep": tau / WAKE_STEPS,
              "fast_start": level, "fast_end": level, "fast_until": 2 * (release + WAKE_RUN * tau),
              "pd_on": 1, "pd_until": release}
    return params, release


def run(folder, constants_file, card, params, label):
    deck = model.model_deck(DECK, constants_file, card, params)
    model.simulate(folder, label, deck)
    columns = measure.read_table(Path(folder) / "envelope.dat", ("vcm", "out", "env"))
    if columns["time"][-1] < params["tstop"] * (1 - 1e-6):
        raise MeasureError(f"{folder}: the record stops at {columns['time'][-1]:.4g} s, before {params['tstop']:.4g} s")
    return columns


def ripple(time, env, start):
    """Peak-to-peak of env from start to the end of the record."""
    inside = time >= start
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"the record holds too few samples after {start:.4g} s")
    return float(np.max(env[inside]) - np.min(env[inside]))


def wake_time(time, env, release, band=WAKE_BAND):
    """Time from release until env stays within band of its final value, taken over the record's last tenth."""
    final = float(np.mean(env[time >= time[-1] - 0.1 * (time[-1] - release)]))
    if final <= 0:
        raise MeasureError(f"env ends at {final:.4g} V")
    outside = np.nonzero((time >= release) & (np.abs(env - final) > band * final))[0]
    if not len(outside):
        raise MeasureError("env is already within its band when pd falls, so the filter was not drained")
    last = outside[-1]
    if last + 1 >= len(time) or time[last] > time[-1] - 0.1 * (time[-1] - release):
        raise MeasureError("env does not settle within the record")
    before, after = abs(env[last] - final) - band * final, abs(env[last + 1] - final) - band * final
    return time[last] + (time[last + 1] - time[last]) * before / (before - after) - release, final


def ripple_points(folder, constants_file=model.CONSTANTS_FILE, corner=RIPPLE_CORNER):
    card = f"thamax_{corner}"
    constants = model.read_constants(constants_file, card)
    found = []
    for mode in MODES:
        for freq in FREQUENCIES:
            params, start = ripple_schedule(constants, mode, freq)
            label = f"model {corner}, {mode} mode, ripple at {freq:g} Hz"
            columns = run(Path(folder) / f"ripple_{mode.replace(' ', '_')}_{freq:g}", constants_file, card, params, label)
            found.append({"mode": mode, "freq": freq, "ripple": ripple(columns["time"], columns["env"], start)})
    return found


def wake_points(folder, constants_file=model.CONSTANTS_FILE):
    found, traces = [], {}
    for corner in CORNERS:
        card = f"thamax_{corner}"
        constants = model.read_constants(constants_file, card)
        for mode in MODES:
            params, release = wake_schedule(constants, mode)
            label = f"model {corner}, {mode} mode, wake-up after pd"
            columns = run(Path(folder) / f"wake_{corner}_{mode.replace(' ', '_')}", constants_file, card, params, label)
            time, final = wake_time(columns["time"], columns["env"], release)
            found.append({"corner": corner, "mode": mode, "tau": time_constant(constants, mode), "wake": time, "final": final})
            traces[(corner, mode)] = (columns["time"] - release, columns["env"])
    return found, traces


def slowest(wakes, mode):
    return max((entry for entry in wakes if entry["mode"] == mode), key=lambda entry: entry["wake"])


def table(ripples, wakes, command):
    lines = [
        ".. Generated by " + command + "; do not edit.",
        "",
        ".. list-table:: Ripple of env, peak to peak, at A = 100 mV through 10 kOhm, "
        f"at {RIPPLE_CORNER} (Verilog-A model only, committed cards of model/corners.sp)",
        "   :header-rows: 1",
        "",
        "   * - Input frequency",
        *[f"     - {mode} mode" for mode in MODES],
    ]
    for freq in FREQUENCIES:
        lines.append(f"   * - {freq:g} Hz")
        for mode in MODES:
            value = next(entry["ripple"] for entry in ripples if entry["mode"] == mode and entry["freq"] == freq)
            lines.append(f"     - {1e3 * value:.3g} mV")
    lines += [
        "",
        ".. list-table:: Wake-up of env after pd, at x = 0 with the filter drained, until env stays within 1 % "
        "of its final value (Verilog-A model only, committed cards of model/corners.sp)",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        *[f"     - {mode} mode" for mode in MODES],
    ]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        for mode in MODES:
            entry = next(entry for entry in wakes if entry["corner"] == corner and entry["mode"] == mode)
            scale, unit = (1e3, "ms")
            lines.append(f"     - {scale * entry['wake']:.3g} {unit} (tau {scale * entry['tau']:.3g} {unit})")
    return "\n".join(lines) + "\n"


def plot(ripples, wakes, traces, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for mode, colour in zip(MODES, ("tab:blue", "tab:red")):
        chosen = [(entry["freq"], entry["ripple"]) for entry in ripples if entry["mode"] == mode]
        left.loglog([freq for freq, _ in chosen], [1e3 * value for _, value in chosen], color=colour, marker="o",
                    markersize=3, label=f"{mode} mode")
        worst = slowest(wakes, mode)
        time, env = traces[(worst["corner"], mode)]
        kept = time >= 1e-6
        right.plot(1e3 * time[kept], env[kept], color=colour, label=f"{mode} mode, {worst['corner']}")
    left.set_xlabel("input frequency (Hz)")
    left.set_ylabel(f"env ripple, p-p (mV), A = {1e3 * AMP:g} mV")
    left.set_title(f"ripple at {RIPPLE_CORNER}", fontsize=10)
    right.set_xscale("log")
    right.set_xlabel("time after pd falls (ms)")
    right.set_ylabel("env (V), x = 0")
    right.set_title("wake-up, slowest card", fontsize=10)
    for axis in (left, right):
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Description": "generated by make envelope-records (python3 -m thamax.envelope_records)"})
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m thamax.envelope_records BUILD_FOLDER DOC_RST DOC_PNG", file=sys.stderr)
        return 2
    folder, doc_rst, doc_png = (Path(argument) for argument in argv)
    if not model.OSDI.is_file():
        print(f"envelope_records: {model.OSDI} is not built (make model)", file=sys.stderr)
        return 1
    command = "make envelope-records (python3 -m thamax.envelope_records " + " ".join(argv) + ")"
    try:
        ripples = ripple_points(folder)
        wakes, traces = wake_points(folder)
        doc_rst.parent.mkdir(parents=True, exist_ok=True)
        doc_rst.write_text(table(ripples, wakes, command))
        plot(ripples, wakes, traces, doc_png)
    except (MeasureError, model.SimulationError) as error:
        print(f"envelope_records: {error}", file=sys.stderr)
        return 1
    for entry in ripples:
        print(f"ripple_{entry['mode'].replace(' ', '_')}_{entry['freq']:g}_hz_mv = {1e3 * entry['ripple']:.4g}")
    for entry in wakes:
        print(f"wake_{entry['corner']}_{entry['mode'].replace(' ', '_')}_ms = {1e3 * entry['wake']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
