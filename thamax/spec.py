"""Rows, corners, benches and cells of a signoff configuration, with its included files."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SpecError(Exception):
    """The configuration can't be read as needed; the message is one line."""


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    cell: str | None = None
    samples: int | None = None
    statistic: str | None = None
    stretch: bool = False
    at: dict = field(default_factory=dict)


@dataclass
class Configuration:
    name: str
    kind: str
    corners: list
    rows: list
    benches: dict
    cells: list
    drawn: list

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.name}: no row {name}")


def load(path, root=ROOT, seen=None):
    """The configuration's tables, each file's entries after those of the files it includes.

    Included paths are taken from the project's root, as signoff takes them.
    """
    path = Path(path)
    full = path if seen is None or path.is_absolute() else Path(root) / path
    seen = set() if seen is None else seen
    if full.resolve() in seen:
        raise SpecError(f"{path}: included twice")
    seen.add(full.resolve())
    if not full.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        own = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    includes = own.pop("include", [])
    merged = {}
    for included in [includes] if isinstance(includes, str) else includes:
        for key, value in load(included, root, seen).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in own.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} is not a number")
    return float(value)


def read(path, root=ROOT):
    tables = load(path, root)
    name = tables.get("name", Path(path).stem)
    corners = [corner["name"] for corner in tables.get("corner", []) if "name" in corner]
    if not corners:
        raise SpecError(f"{path}: no corner")
    benches = {bench["name"]: bench for bench in tables.get("bench", []) if "name" in bench}

    library = tables.get("library", {})
    cells = list(library.get("cells", []))
    drawn = [cell for cell in cells if "layout" in library]
    for cell in tables.get("cell", []):
        if "layout" in cell and cell.get("name") not in drawn:
            drawn.append(cell.get("name"))

    rows = []
    for entry in tables.get("spec", []):
        where = f"{path}: row {entry.get('name', '?')}"
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not entry.get("name") or not figure:
            raise SpecError(f"{where}: no name or no figure BENCH.NAME")
        row = Row(
            name=entry["name"],
            bench=bench,
            figure=figure,
            unit=entry.get("unit", ""),
            about=entry.get("about", ""),
            minimum=number(entry, "min", where),
            maximum=number(entry, "max", where),
            corners=list(entry.get("corners", corners)),
            cell=entry.get("cell"),
            samples=entry.get("samples"),
            statistic=entry.get("statistic"),
            stretch=bool(entry.get("stretch", False)),
            at=dict(entry.get("at", {})),
        )
        if row.minimum is None and row.maximum is None and not row.stretch:
            raise SpecError(f"{where}: no min and no max, and not a stretch row")
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise SpecError(f"{where}: corner {', '.join(unknown)} is not in the configuration")
        rows.append(row)
    return Configuration(name, tables.get("kind", ""), corners, rows, benches, cells, drawn)
