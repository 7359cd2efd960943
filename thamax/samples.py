"""Figures of a mismatch row's samples, read from the run.log of each sample's folder."""

import math
import re
from pathlib import Path

from thamax.spec import SpecError


def read_figure(log, figure):
    """The one value that a run printed as `figure = number`."""
    log = Path(log)
    if not log.is_file():
        raise SpecError(f"{log}: no such file")
    found = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise SpecError(f"{log}: {figure} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise SpecError(f"{log}: {figure} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise SpecError(f"{log}: {figure} is not finite")
    return value


def read_corner(folder, corner, figure, count):
    """Every sample's figure at one corner, from signoff's CORNER_sample_N folders."""
    if not count or count < 2:
        raise SpecError(f"a spread needs at least two samples, not {count}")
    folder = Path(folder)
    missing = [number for number in range(1, count + 1) if not (folder / f"{corner}_sample_{number}").is_dir()]
    if missing:
        raise SpecError(f"{folder}: no {corner}_sample_{missing[0]} ({len(missing)} of {count} samples missing)")
    return [read_figure(folder / f"{corner}_sample_{number}" / "run.log", figure) for number in range(1, count + 1)]


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation about the mean (n - 1), as signoff's sigma statistic."""
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))
