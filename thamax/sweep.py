"""Amplitude sweep of the model at every corner, out and env, with transistor points from the rectify bench beside it."""

import csv
import math
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from thamax import measure, model  # noqa: E402
from thamax.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_passives_low")
FREQUENCIES = (1e3, 10e3)
AMPLITUDES = (0.01, 0.014, 0.02, 0.03, 0.05, 0.07, 0.1, 0.14, 0.2, 0.3)
TRANSISTOR_AMPLITUDES = (0.01, 0.1, 0.3)
BENCH_PERIODS = 6
FIELDS = ("corner", "freq", "amp", "source", "error_pct", "env_error_pct", "lobe_mismatch_pct", "failure")
FIGURES = ("error_pct", "env_error_pct", "lobe_mismatch_pct")
SOURCES = ("model", "transistors")
SOURCES_NOTE = ("model: the cards of model/corners.sp in benches/model_rectify.sp; "
                "transistors: benches/rectify.sp by signoff sim, splitter and bias as schematics, core extracted; "
                "env in the fast mode")
TICKS_MV = (10, 20, 50, 100, 200, 300)
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "slow_passives_low": "tab:purple"}


def transistor_folder(root, corner, amp, freq):
    """Run folder that `signoff sim ... --at amp=A --at freq=F` gives one point."""
    return Path(root) / f"{corner}_amp_{float(amp)!r}_freq_{float(freq)!r}"


def measured(folder, amp, freq, periods=BENCH_PERIODS):
    """Figures of one rectify record, which must be the point asked for and run to its end."""
    folder = Path(folder)
    found_amp, found_freq = measure.read_parameters(folder / "rectify.par")
    if not (math.isclose(found_amp, amp, rel_tol=1e-6) and math.isclose(found_freq, freq, rel_tol=1e-6)):
        raise MeasureError(f"{folder}: holds amp = {found_amp:g}, freq = {found_freq:g}, not {amp:g}, {freq:g}")
    names = measure.COLUMNS + (("env",) if "env" in measure.read_header(folder / "rectify.dat") else ())
    columns = measure.read_table(folder / "rectify.dat", names)
    if columns["time"][-1] < periods / freq * (1 - 1e-6):
        raise MeasureError(f"{folder}: the record stops at {1e6 * columns['time'][-1]:.4g} us, "
                           f"before the bench's {periods} periods")
    return measure.rectify_figures(columns, amp, freq)


def point(corner, freq, amp, source, figures=None, failure=""):
    """One row; a record without env's figure is a failed point, with out's figures kept."""
    row = {"corner": corner, "freq": float(freq), "amp": float(amp), "source": source, "failure": failure}
    row.update({name: math.nan for name in FIGURES})
    if figures is not None:
        row.update({name: float(figures[name]) for name in FIGURES if name in figures})
        if not failure and "env_error_pct" not in figures:
            row["failure"] = "the record gives no env_error_pct"
    return row


def model_points(folder, constants_file=model.CONSTANTS_FILE):
    rows = []
    for corner in CORNERS:
        for freq in FREQUENCIES:
            for amp in AMPLITUDES:
                run = Path(folder) / f"{corner}_amp_{amp!r}_freq_{freq!r}"
                card = f"thamax_{corner}"
                try:
                    # env starts at vcm in the model, so its runs are longer than the bench's
                    periods = model.settled_periods(model.read_constants(constants_file, card), freq, BENCH_PERIODS)
                    model.model_rectify(run, constants_file, card, amp, freq, periods)
                    rows.append(point(corner, freq, amp, "model", measured(run, amp, freq, periods)))
                except (MeasureError, model.SimulationError) as error:
                    rows.append(point(corner, freq, amp, "model", failure=str(error)))
    return rows


def transistor_points(root):
    rows = []
    for corner in CORNERS:
        for freq in FREQUENCIES:
            for amp in TRANSISTOR_AMPLITUDES:
                try:
                    figures = measured(transistor_folder(root, corner, amp, freq), amp, freq)
                    rows.append(point(corner, freq, amp, "transistors", figures))
                except MeasureError as error:
                    rows.append(point(corner, freq, amp, "transistors", failure=str(error)))
    return rows


def gaps(rows, figure="error_pct"):
    """Model minus transistors in one figure at every transistor point, nan where a side has no figure."""
    model_error = {(row["corner"], row["freq"], row["amp"]): row[figure] for row in rows if row["source"] == "model"}
    found = []
    for row in rows:
        if row["source"] != "transistors":
            continue
        key = (row["corner"], row["freq"], row["amp"])
        if key not in model_error:
            raise MeasureError(f"no model point at {row['corner']}, {row['amp'] * 1e3:g} mV, {row['freq'] / 1e3:g} kHz")
        found.append({"corner": key[0], "freq": key[1], "amp": key[2], "model": model_error[key],
                      "transistors": row[figure], "gap": model_error[key] - row[figure]})
    return found


def largest_gap(found):
    """The gap of largest magnitude; a missing figure counts as the largest, since nothing bounds it."""
    if not found:
        raise MeasureError("no transistor point to compare")
    missing = [entry for entry in found if math.isnan(entry["gap"])]
    if missing:
        return missing[0]
    return max(found, key=lambda entry: abs(entry["gap"]))


def write_csv(rows, path, comments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in FIELDS})


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: empty")
    reader = csv.DictReader(lines)
    missing = [name for name in FIELDS if name not in (reader.fieldnames or [])]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    rows = []
    for number, entry in enumerate(reader, start=1):
        if None in entry or None in entry.values():
            raise MeasureError(f"{path}: data row {number} does not have {len(FIELDS)} fields")
        if entry["source"] not in SOURCES or entry["corner"] not in CORNERS:
            raise MeasureError(f"{path}: data row {number} names no known corner and source")
        try:
            values = {key: float(entry[key]) for key in ("freq", "amp") + FIGURES}
        except ValueError:
            raise MeasureError(f"{path}: data row {number} is not numeric") from None
        if not entry["failure"] and (math.isnan(values["error_pct"]) or math.isnan(values["env_error_pct"])):
            raise MeasureError(f"{path}: data row {number} has no figure and no failure")
        rows.append(dict(entry, **values))
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return rows


def plot(rows, target):
    figure, axes = plt.subplots(2, len(FREQUENCIES), figsize=(7, 5.4), dpi=100, sharex=True, sharey="row")
    for row_axes, name, label in zip(axes, ("error_pct", "env_error_pct"), ("out error (%)", "env error (%)")):
        for axis, freq in zip(row_axes, FREQUENCIES):
            for corner in CORNERS:
                for source in SOURCES:
                    chosen = sorted((row["amp"], row[name]) for row in rows
                                    if row["corner"] == corner and row["freq"] == freq and row["source"] == source)
                    amps = [1e3 * amp for amp, _ in chosen]
                    errors = [error for _, error in chosen]
                    if source == "model":
                        axis.plot(amps, errors, color=COLOURS[corner], linewidth=1.0, label=corner)
                    else:
                        axis.plot(amps, errors, color=COLOURS[corner], linestyle="none", marker="o", markersize=4, fillstyle="none")
            axis.set_xscale("log")
            axis.set_xticks(TICKS_MV)
            axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
            axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
            axis.axhline(0, color="0.6", linewidth=0.6)
            axis.grid(alpha=0.3, which="both")
        row_axes[0].set_ylabel(label)
    for axis, freq in zip(axes[0], FREQUENCIES):
        axis.set_title(f"{freq / 1e3:g} kHz", fontsize=10)
    for axis in axes[1]:
        axis.set_xlabel("amplitude (mV)")
    axes[0][0].legend(fontsize=7, title="lines: model, circles: transistors", title_fontsize=7)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Description": "generated by make sweep (python3 -m thamax.sweep)"})
    plt.close(figure)


def report(rows, found, env_found=()):
    lines = []
    for title, entries in (("out", found), ("env", env_found)):
        if not entries:
            continue
        lines.append(f"{title}: corner       freq_khz  amp_mv  model_pct  transistors_pct  gap_pct")
        for entry in entries:
            lines.append(f"{entry['corner']:<18} {entry['freq'] / 1e3:8g} {entry['amp'] * 1e3:7g} {entry['model']:10.4f} "
                         f"{entry['transistors']:16.4f} {entry['gap']:8.4f}")
        worst = largest_gap(entries)
        lines.append(f"{title}_largest_gap_pct = {worst['gap']:.4g} ({worst['corner']}, {worst['amp'] * 1e3:g} mV, {worst['freq'] / 1e3:g} kHz)")
    for row in rows:
        if row["failure"]:
            lines.append(f"failed: {row['source']} {row['corner']} {row['amp'] * 1e3:g} mV {row['freq'] / 1e3:g} kHz: {row['failure']}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m thamax.sweep TRANSISTOR_RUNS BUILD_FOLDER DOC_CSV DOC_PNG", file=sys.stderr)
        return 2
    transistors, build, doc_csv, doc_png = (Path(argument) for argument in argv)
    command = "make sweep (python3 -m thamax.sweep " + " ".join(argv) + ")"
    rows = model_points(build / "model") + transistor_points(transistors)
    build_csv = build / "sweep.csv"
    write_csv(rows, build_csv, [f"written by {command}", SOURCES_NOTE])
    write_csv(read_csv(build_csv), doc_csv, [f"generated by {command} from {build_csv}; do not edit", SOURCES_NOTE])
    try:
        plot([row for row in rows if not row["failure"]], doc_png)
        lines = report(rows, gaps(rows), gaps(rows, "env_error_pct"))
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    failed = sum(1 for row in rows if row["failure"])
    if failed:
        print(f"sweep: {failed} of {len(rows)} points failed; see {build_csv}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
