"""PNGs of signoff runs: rectify waveforms, and the spread of a mismatch row's samples."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from thamax import measure, samples, spec  # noqa: E402
from thamax.spec import SpecError  # noqa: E402

SIZE, DPI = (7, 3.6), 100


def draw_rectify(axis, folder, legend=True):
    """out against vcm + |x| over two periods after settling, with the splitter's pair."""
    folder = Path(folder)
    amp, freq = measure.read_parameters(folder / "rectify.par")
    columns = measure.read_table(folder / "rectify.dat")
    error = measure.rectify_figures(columns, amp, freq)["error_pct"]
    start, _ = measure.window(columns["time"], freq)
    shown = (columns["time"] >= start) & (columns["time"] <= start + 2 / freq)
    time = 1e6 * (columns["time"][shown] - start)
    vcm = columns["vcm"][shown]

    axis.plot(time, 1e3 * (columns["outp"][shown] - vcm), color="0.75", linewidth=0.8, label="outp - vcm")
    axis.plot(time, 1e3 * (columns["outn"][shown] - vcm), color="0.75", linewidth=0.8, linestyle="--", label="outn - vcm")
    axis.plot(time, 1e3 * abs(columns["src"][shown] - vcm), color="tab:blue", linewidth=1.0, label="|x|")
    axis.plot(time, 1e3 * (columns["out"][shown] - vcm), color="tab:red", linewidth=1.0, label="out - vcm")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(f"A = {1e3 * amp:g} mV, {freq / 1e3:g} kHz, mean error {error:+.2f} %", fontsize=9)
    axis.grid(alpha=0.3)
    if legend:
        axis.legend(loc="lower right", fontsize=7)


def rectify(target, folders):
    figure, axes = plt.subplots(1, len(folders), figsize=SIZE, dpi=DPI, squeeze=False)
    for number, (axis, folder) in enumerate(zip(axes[0], folders)):
        draw_rectify(axis, folder, legend=number == 0)
    save(figure, target)


def spread(target, configuration, row_name, folder):
    """Each sample of a mismatch row at each of its corners, with the sigma and the row's limit on it."""
    configuration = spec.read(configuration)
    row = configuration.row(row_name)
    if row.statistic != "sigma" or row.maximum is None:
        raise SpecError(f"row {row.name} is not a sigma row with a max")
    read = {corner: samples.read_corner(folder, corner, row.figure, row.samples) for corner in row.corners}

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for level, (corner, values) in zip(range(len(read) - 1, -1, -1), read.items()):
        centre, deviation = samples.mean(values), samples.sigma(values)
        # Samples are spread over a band by their index, so that equal values stay visible
        heights = [level + 0.25 + 0.3 * (number % 5) / 4 for number in range(len(values))]
        axis.scatter(values, heights, s=14, color="tab:blue", zorder=3)
        axis.errorbar(centre, level, xerr=deviation, fmt="o", color="tab:red", capsize=4, zorder=3)
        axis.hlines(level - 0.2, centre - row.maximum, centre + row.maximum, color="0.4", linestyle="--")
        axis.plot([centre - row.maximum, centre + row.maximum], [level - 0.2] * 2, "|", color="0.4", markersize=8)
        axis.text(centre + deviation, level + 0.05, f"  sigma {deviation:.2f} mV, mean {centre:+.2f} mV",
                  fontsize=8, color="tab:red", va="bottom")
    axis.plot([], [], color="0.4", linestyle="--", label=f"mean +/- {row.maximum:g} {row.unit} (limit on sigma)")
    axis.plot([], [], color="tab:red", marker="o", label="mean +/- sigma")
    axis.set_yticks(range(len(read)), list(read)[::-1])
    axis.set_ylim(-0.6, len(read) - 0.3)
    axis.set_xlabel(f"{row.figure} ({row.unit})")
    axis.set_title(f"{row.name}, {row.samples} mismatch samples a corner", fontsize=9)
    axis.grid(alpha=0.3, axis="x")
    axis.legend(loc="lower right", fontsize=7)
    save(figure, target)
    return {corner: samples.sigma(values) for corner, values in read.items()}


def save(figure, target):
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


USAGE = "usage: python3 -m thamax.plot rectify TARGET.png FOLDER [FOLDER] | spread TARGET.png CONFIG.toml ROW BENCH_FOLDER"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) in (3, 4) and argv[0] == "rectify":
            rectify(argv[1], argv[2:])
        elif len(argv) == 5 and argv[0] == "spread":
            for corner, value in spread(*argv[1:]).items():
                print(f"{corner}: sigma {value:.6g}")
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (measure.MeasureError, SpecError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
