"""Spread of the rectify bench across mismatch, untrimmed or trimmed: every sample's figures, their statistics, a table and a plot."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from thamax import measure, samples, spec  # noqa: E402
from thamax.measure import MeasureError  # noqa: E402
from thamax.spec import SpecError  # noqa: E402

BENCH = "rectify_spread"


@dataclass(frozen=True)
class Layout:
    """Where a spread bench leaves its record and its figures in a sample's folder, and how its table names it."""
    record: str
    log: str
    title: str
    ran: str


# The trimmed bench is a command: its rectify run sits in a folder of its own, and it prints its figures itself.
LAYOUTS = {
    "rectify_spread": Layout("", "post.log", "Rectify spread across mismatch", "The rectify bench ran"),
    "trim_rectify_spread": Layout("rectify", "command.log", "Trimmed rectify spread across mismatch",
                                  "The trim search, then the rectify bench with its codes, ran"),
}
FIGURES = ("error_pct", "lobe_mismatch_pct", "split_mismatch_pct", "env_error_pct", "env_tracking_mv")
STATISTICS = ("mean", "sigma", "least", "greatest")
# benches/rectify.sp runs at least four whole periods past settling and start-up
WINDOW_PERIODS = 4
NGSPICE_ERROR = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small", re.I)
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "slow_passives_low": "tab:purple"}
# The nominal rows' limits, drawn for reference only
LIMITS = {"error_pct": {0.1: 2.0, 0.01: 5.0}, "lobe_mismatch_pct": {0.1: 1.0}}


@dataclass(frozen=True)
class Condition:
    at: tuple

    @property
    def amp(self):
        return float(dict(self.at)["amp"])

    @property
    def freq(self):
        return float(dict(self.at)["freq"])

    @property
    def label(self):
        return f"{1e3 * self.amp:g} mV, {self.freq / 1e3:g} kHz"


@dataclass
class Sample:
    corner: str
    condition: Condition
    number: int
    figures: dict = field(default_factory=dict)
    failure: str = ""


@dataclass
class Plan:
    conditions: list
    corners: list
    count: int


def plan(configuration, count=None, corners=None, bench=BENCH):
    """Conditions, corners and sample count of the configuration's rows on the spread bench, with overrides."""
    rows = [row for row in spec.read(configuration).rows if row.bench == bench]
    if not rows:
        raise SpecError(f"{configuration}: no row on bench {bench}")
    conditions = []
    for row in rows:
        if set(row.at) != {"amp", "freq"}:
            raise SpecError(f"{configuration}: row {row.name} does not set exactly amp and freq")
        condition = Condition(tuple(sorted(row.at.items())))
        if condition not in conditions:
            conditions.append(condition)
    if len({row.samples for row in rows}) != 1 or len({tuple(row.corners) for row in rows}) != 1:
        raise SpecError(f"{configuration}: the rows on bench {bench} differ in samples or corners")
    count = count or rows[0].samples
    if not count or count < 2:
        raise SpecError(f"a spread needs at least two samples, not {count}")
    return Plan(conditions, list(corners or rows[0].corners), count)


def run_folder(root, corner, condition, number):
    """The folder that signoff gives one sample, from its point's printed form (with no --seed, the seed is the number)."""
    point = " ".join([corner, *(f"{name}={value}" for name, value in condition.at), f"sample {number}"])
    return Path(root) / re.sub(r"[^\w.+-]", "_", point)


def read_sample(folder, condition, bench=BENCH):
    """The figures that the post script or the command printed, once the run is shown to be whole."""
    layout = LAYOUTS[bench]
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder.name}")
    figure_log = folder / layout.log
    folder = folder / layout.record
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("no run.log")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise MeasureError(f"ngspice: {errors[0]}")
    amp, freq = measure.read_parameters(folder / "rectify.par")
    if not (math.isclose(amp, condition.amp, rel_tol=1e-6) and math.isclose(freq, condition.freq, rel_tol=1e-6)):
        raise MeasureError(f"the run holds amp = {amp:g}, freq = {freq:g}, not {condition.amp:g}, {condition.freq:g}")
    start, stop = measure.window(measure.read_table(folder / "rectify.dat", ("time",))["time"], freq)
    periods = round((stop - start) * freq)
    if periods < WINDOW_PERIODS:
        raise MeasureError(f"the record holds {periods} whole periods after start-up, fewer than {WINDOW_PERIODS}")
    return {name: samples.read_figure(figure_log, name) for name in FIGURES}


def collect(root, chosen, bench=BENCH):
    found = []
    for corner in chosen.corners:
        for condition in chosen.conditions:
            for number in range(1, chosen.count + 1):
                sample = Sample(corner, condition, number)
                try:
                    sample.figures = read_sample(run_folder(root, corner, condition, number), condition, bench)
                except (MeasureError, SpecError) as error:
                    sample.failure = str(error).replace(str(root) + "/", "")
                found.append(sample)
    return found


def statistics(values):
    """Mean, sigma (n - 1), least and greatest, each nan where there are too few values for it."""
    if not values:
        return dict.fromkeys(STATISTICS, math.nan)
    return {
        "mean": samples.mean(values),
        "sigma": samples.sigma(values) if len(values) > 1 else math.nan,
        "least": min(values),
        "greatest": max(values),
    }


def summary(found, chosen):
    """One entry for each corner, condition and figure, over the samples that ran."""
    entries = []
    for corner in chosen.corners:
        for condition in chosen.conditions:
            group = [sample for sample in found if sample.corner == corner and sample.condition == condition]
            good = [sample for sample in group if not sample.failure]
            for name in FIGURES:
                entry = {"corner": corner, "condition": condition, "figure": name, "ran": len(good), "of": len(group)}
                entry.update(statistics([sample.figures[name] for sample in good]))
                entries.append(entry)
    return entries


def number(value):
    return "" if math.isnan(value) else f"{value:.4g}"


def csv_cell(text):
    return '"' + str(text).replace('"', '""') + '"' if re.search(r'[,"]', str(text)) else str(text)


def table(found, chosen, command, bench=BENCH, image="rectify_spread.png"):
    layout = LAYOUTS[bench]
    entries = summary(found, chosen)
    failed = [sample for sample in found if sample.failure]
    corners = chosen.corners[0] if len(chosen.corners) == 1 else "each of " + ", ".join(chosen.corners[:-1]) + " and " + chosen.corners[-1]
    lines = [
        f".. Generated by {command}; do not edit.",
        "",
        layout.title,
        "=" * len(layout.title),
        "",
        f"{layout.ran} {chosen.count} mismatch samples at {corners}, "
        f"at {' and at '.join(condition.label for condition in chosen.conditions)}, with the core extracted "
        f"(``signoff sim spread/thamax.toml {bench}``). Every figure is in %, and none is gated.",
        "",
    ]
    if failed:
        lines += [f"{len(failed)} of {len(found)} runs failed. They are listed as failed below, "
                  "and the statistics are taken over the other runs.", ""]
    lines += [f".. image:: {image}", "", "Statistics", "----------", "",
              ".. csv-table::", "   :header: Corner, Condition, Figure, Samples, Mean, Sigma, Least, Greatest", ""]
    for entry in entries:
        cells = [entry["corner"], entry["condition"].label, entry["figure"], f"{entry['ran']} of {entry['of']}",
                 *(number(entry[name]) for name in STATISTICS)]
        lines.append("   " + ", ".join(map(csv_cell, cells)))
    lines += ["", "Samples", "-------", "", ".. csv-table::",
              "   :header: Corner, Condition, Sample, " + ", ".join(FIGURES) + ", Run", ""]
    for sample in found:
        values = [""] * len(FIGURES) if sample.failure else [f"{sample.figures[name]:.4g}" for name in FIGURES]
        cells = [sample.corner, sample.condition.label, sample.number, *values,
                 f"failed: {sample.failure}" if sample.failure else "ok"]
        lines.append("   " + ", ".join(map(csv_cell, cells)))
    return "\n".join(lines) + "\n"


def plot(found, chosen, target, command):
    """Lobe mismatch against mean error, one point a sample, a panel for each condition."""
    figure, axes = plt.subplots(1, len(chosen.conditions), figsize=(7, 3.6), dpi=100, squeeze=False)
    for axis, condition in zip(axes[0], chosen.conditions):
        failed = 0
        for corner in chosen.corners:
            group = [sample for sample in found if sample.corner == corner and sample.condition == condition]
            good = [sample for sample in group if not sample.failure]
            failed += len(group) - len(good)
            axis.scatter([sample.figures["error_pct"] for sample in good],
                         [sample.figures["lobe_mismatch_pct"] for sample in good],
                         s=14, color=COLOURS.get(corner), label=corner, zorder=3)
        for name, line in (("error_pct", axis.axvline), ("lobe_mismatch_pct", axis.axhline)):
            limit = LIMITS[name].get(condition.amp)
            if limit:
                for value in (-limit, limit):
                    line(value, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(condition.label + (f", {failed} failed runs not shown" if failed else ""), fontsize=9)
        axis.set_xlabel("error_pct (%)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("lobe_mismatch_pct (%)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=8, frameon=False)
    figure.suptitle(f"{chosen.count} mismatch samples a corner, with the nominal rows' limits dashed", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Description": f"generated by {command}"})
    plt.close(figure)


def report(found, chosen):
    lines = ["corner      condition         figure               samples      mean     sigma     least  greatest"]
    for entry in summary(found, chosen):
        lines.append(f"{entry['corner']:<11} {entry['condition'].label:<17} {entry['figure']:<20} "
                     f"{entry['ran']:>3} of {entry['of']:<3}"
                     + "".join(f"{number(entry[name]):>10}" for name in STATISTICS))
    for sample in found:
        if sample.failure:
            lines.append(f"failed: {sample.corner} {sample.condition.label} sample {sample.number}: {sample.failure}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m thamax.spread", description="the rectify spread's table and plot")
    parser.add_argument("configuration")
    parser.add_argument("runs", help="signoff's folder of the bench, spec/BENCH in the --out folder")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--samples", type=int, help="samples a corner, in place of the rows'")
    parser.add_argument("--corner", help="corners, with commas between them, in place of the rows'")
    parser.add_argument("--bench", default=BENCH, choices=sorted(LAYOUTS), help=f"the spread bench, {BENCH} by default")
    arguments = parser.parse_args(argv)
    command = "make yield (python3 -m thamax.spread " + " ".join(argv) + ")"
    try:
        chosen = plan(arguments.configuration, arguments.samples, arguments.corner and arguments.corner.split(","), arguments.bench)
    except SpecError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    found = collect(arguments.runs, chosen, arguments.bench)
    Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.table).write_text(table(found, chosen, command, arguments.bench, Path(arguments.png).name))
    plot(found, chosen, arguments.png, command)
    print("\n".join(report(found, chosen)))
    failed = sum(1 for sample in found if sample.failure)
    if failed:
        print(f"spread: {failed} of {len(found)} runs failed; see {arguments.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
