"""The datasheet's electrical characteristics table, from the values.csv of signoff runs."""

import csv
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from thamax import spec
from thamax.spec import SpecError

MODEL_BENCHES = ("model", "model_fit")
NOT_MEASURED = "not measured"
VALUE_COLUMNS = ("row", "where", "value", "unit")
SAMPLE = re.compile(r"\bsample \d+$")


@dataclass
class Line:
    row: spec.Row
    values: dict
    simulated: str
    run: str


def read_values(path):
    """{row: {corner: (value, unit)}} from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such file (run signoff first)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SpecError(f"{path}: no column {', '.join(missing)} in the header")
        found = {}
        for number, record in enumerate(reader, start=2):
            if any(record.get(name) is None for name in VALUE_COLUMNS):
                raise SpecError(f"{path}: line {number} has too few fields")
            # where is the corner, then " amp=0.3" for a row's at, or ", sigma of 30 samples"
            corner = record["where"].replace(",", " ").split(" ")[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise SpecError(f"{path}: line {number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value) or not corner:
                raise SpecError(f"{path}: line {number}: no corner or no finite value")
            values = found.setdefault(record["row"], {})
            # a row held in every sample lists each sample's value, which the table reduces to the worst
            if SAMPLE.search(record["where"]):
                held = values.setdefault(corner, ([], record["unit"]))
                if not isinstance(held[0], list):
                    raise SpecError(f"{path}: row {record['row']} has a value and samples at {corner}")
                held[0].append(value)
                continue
            if corner in values:
                raise SpecError(f"{path}: row {record['row']} has two values at {corner}, and the table has one cell a corner")
            values[corner] = (value, record["unit"])
    return found


def worst(row, values):
    """The sample with the least room to the row's limits."""
    def room(value):
        margins = []
        if row.minimum is not None:
            margins.append(value - row.minimum)
        if row.maximum is not None:
            margins.append(row.maximum - value)
        return min(margins)
    if row.minimum is None and row.maximum is None:
        raise SpecError(f"row {row.name} has no limit, so its samples have no worst")
    return min(values, key=room)


def holds_drawn(configuration, bench):
    """Whether a deck bench places a drawn cell, itself or through the top level.

    A command bench, or a deck that is not in the project (the tests' configurations), is taken to.
    """
    deck = configuration.benches.get(bench, {}).get("deck")
    if not deck or not configuration.drawn or not (spec.ROOT / deck).is_file():
        return True
    text = (spec.ROOT / deck).read_text()
    return "spice/thamax.sp" in text or any(cell in text for cell in configuration.drawn)


def simulated(configuration, row):
    """What a row's bench simulates, from the configuration.

    values.csv calls every row of a models configuration 'schematic', even where the core is extracted,
    so its netlist column is not read.
    """
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.cell and row.cell not in configuration.drawn:
        return "schematic"
    if not holds_drawn(configuration, row.bench):
        return "schematic"
    if configuration.drawn:
        return "extracted " + ", ".join(cell.removeprefix("thamax_") for cell in configuration.drawn)
    return "schematic"


def lines(configuration, values, run, source="values.csv"):
    known = {row.name for row in configuration.rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise SpecError(f"{source}: row {', '.join(unknown)} is not in {configuration.name}")
    found = []
    for row in configuration.rows:
        measured = {}
        for corner, (value, unit) in values.get(row.name, {}).items():
            if corner not in row.corners:
                raise SpecError(f"{source}: row {row.name} has a value at {corner}, which the row does not ask for")
            if unit != row.unit:
                raise SpecError(f"{source}: row {row.name} is in '{unit}', and the specification gives '{row.unit}'")
            if isinstance(value, list):
                if not row.samples or row.statistic:
                    raise SpecError(f"{source}: row {row.name} has samples at {corner}, and the row takes one value there")
                value = worst(row, value)
            measured[corner] = value
        found.append(Line(row, measured, simulated(configuration, row), run))
    return found


def number(value):
    """Three significant digits, and never fewer than one decimal."""
    if value == 0:
        return "0"
    digits = math.floor(math.log10(abs(value))) + 1
    return f"{value:.{max(1, 3 - digits)}f}"


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    else:
        text = "none"
    if row.statistic:
        text = f"{row.statistic} of {row.samples} samples {text}"
    elif row.samples:
        text = f"worst of {row.samples} samples {text}"
    if row.stretch:
        text += " (stretch)"
    return text


def cells(line, corners):
    """Limit, a value a corner, minimum, typical and maximum, as table text."""
    row = line.row
    asked = [corner for corner in corners if corner in row.corners]
    shown = [number(line.values[corner]) if corner in line.values else NOT_MEASURED if corner in asked else ""
             for corner in corners]
    if all(corner in line.values for corner in asked):
        measured = [line.values[corner] for corner in asked]
        least, greatest = number(min(measured)), number(max(measured))
    else:
        least = greatest = NOT_MEASURED
    typical = shown[corners.index("tt")] if "tt" in corners else ""
    return [limit(row), *shown, least, typical, greatest]


def escaped(text):
    """Table text with RST markup characters taken literally."""
    text = re.sub(r"([\\*`|]|_(?!\w))", r"\\\1", str(text))
    # A cell of punctuation alone (%) would read as a section line
    if re.fullmatch(r"[^\w\s\\][^\w\s]*", text):
        text = "\\" + text
    return text


def table(found, corners, command):
    header = ["Row", "Parameter", "Limit", *corners, "Min", "Typ", "Max", "Unit", "Simulated", "Run"]
    text = [
        ".. Generated by the command below, which `make datasheet` runs; do not edit.",
        f"   {command}",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "",
    ]
    for cells_of_row in [header] + [[line.row.name, line.row.about, *cells(line, corners), line.row.unit, line.simulated, line.run]
                                    for line in found]:
        for number_of_cell, cell in enumerate(cells_of_row):
            text.append(f"   {'*' if number_of_cell == 0 else ' '} - {escaped(cell)}".rstrip())
    return "\n".join(text) + "\n"


def write(target, sources, command):
    """sources: (configuration path, values.csv path, run label) for each signoff run."""
    found, corners = [], []
    for config_path, values_path, run in sources:
        configuration = spec.read(config_path)
        found += lines(configuration, read_values(values_path), run, values_path)
        corners += [corner for corner in configuration.corners if corner not in corners]
    if "tt" not in corners:
        raise SpecError("no configuration has a tt corner, so there is no typical column")
    Path(target).write_text(table(found, corners, command))


USAGE = "usage: python3 -m thamax.characteristics TARGET.rst CONFIG.toml VALUES.csv LABEL [CONFIG.toml VALUES.csv LABEL ...]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 4 or (len(argv) - 1) % 3:
        print(USAGE, file=sys.stderr)
        return 2
    target, rest = argv[0], argv[1:]
    sources = [tuple(rest[index:index + 3]) for index in range(0, len(rest), 3)]
    if any(not label.strip() for _, _, label in sources):
        print("characteristics: a run label is empty", file=sys.stderr)
        return 2
    try:
        write(target, sources, shlex.join(["python3", "-m", "thamax.characteristics", *argv]))
    except SpecError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
