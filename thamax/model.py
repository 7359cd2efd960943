"""The model bench: block simulations of the transistors, the fit, and the model against the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from thamax import fit, measure, trim
from thamax.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "thamax.osdi"
CONSTANTS_FILE = ROOT / "model" / "corners.sp"
TOP = ROOT / "spice" / "thamax.sp"
PARENT_INCLUDE = ".include $ROOT/spice/thamax.sp"
BIAS_INCLUDE = ".include $ROOT/spice/thamax_bias.sp"
ENVELOPE_INCLUDE = ".include $ROOT/spice/thamax_envelope.sp"
SWAPPED = (PARENT_INCLUDE, BIAS_INCLUDE, ENVELOPE_INCLUDE)
AMP, FREQ = 0.1, 10e3
PERIODS = 6
# The model's env starts at vcm, so its runs last this many time constants of the fast mode
# longer than the out runs. Twelve leave 6 ppm of the step, under 0.001 % of 2A/pi.
ENV_SETTLING = 12
TRAVEL_RANGE = (1e-3, 2.0)


class SimulationError(Exception):
    """A simulation failed or left no result; the message is one line."""


def inline(path, seen=None):
    """Text of a SPICE file with its .include lines replaced by the included files."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(inline(path.parent / words[1].strip("\"'"), seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Name and text of each .subckt block."""
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, body = words[1].lower(), [line]
        elif name is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                found[name] = "\n".join(body)
                name = None
    return found


def parents(netlist_text, top=TOP):
    """Our cells that the sign-off netlist does not supply, so leaf cells come only from it."""
    supplied = subcircuits(netlist_text)
    return "\n".join(text for name, text in subcircuits(inline(top)).items() if name not in supplied)


def param_line(params):
    """Parameters set after the deck's own defaults, as signoff appends them."""
    return ".param " + " ".join(f"{key}={value}" for key, value in params.items())


def transistor_deck(deck, header, netlist, params, text=None, temp=None):
    """A bench deck with the sign-off header and netlist in place of our own cells.

    The first include of our cells is replaced by them all, and any later one is dropped. text, when
    given, stands for the deck file's contents, and temp replaces the corner's temperature.
    """
    netlist_text = Path(netlist).read_text()
    cells = f".include {header}\n.include {netlist}\n{parents(netlist_text)}"
    lines = []
    for line in (Path(deck).read_text() if text is None else text).splitlines():
        if line.strip() in SWAPPED:
            if cells not in lines:
                lines.append(cells)
        elif line.strip().lower() == ".end":
            lines.append(param_line(params))
            if temp is not None:
                lines.append(f".temp {temp:g}")
            lines.append(line)
        else:
            lines.append(line)
    if cells not in lines:
        raise SimulationError(f"{deck}: no '{PARENT_INCLUDE}' line to put the cells in")
    return "\n".join(lines) + "\n"


def model_deck(deck, constants_file, model, params, periods=PERIODS, text=None):
    text = Path(deck).read_text() if text is None else text
    for key, value in (("$CONSTANTS", constants_file), ("$MODEL", model), ("$OSDI", OSDI), ("$PERIODS", periods)):
        text = text.replace(key, str(value))
    lines = text.splitlines()
    if lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{deck}: does not end with .end")
    lines.insert(len(lines) - 1, param_line(params))
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck in its own folder; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small", line, re.I)]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"ngspice exited with {result.returncode}"
        raise SimulationError(f"{name}: {reason} (log in {folder / 'run.log'})")
    return folder


def read_constants(path, model):
    """Parameters of one .model card of the committed constants file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1] == model:
            values = {}
            for word in words[3:]:
                key, _, value = word.partition("=")
                try:
                    values[key] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: '{word}' of {model} is not a number") from None
            missing = [key for key in fit.CONSTANTS if key not in values]
            if missing:
                raise MeasureError(f"{path}: {model} has no {', '.join(missing)}")
            return values
    raise MeasureError(f"{path}: no model {model}")


def settled_periods(constants, freq, periods=PERIODS):
    """Periods of a model run whose last ones hold env settled in the fast mode."""
    settle = ENV_SETTLING / (2 * math.pi * constants["env_cutoff_fast"])
    return periods + math.ceil(settle * freq)


def model_rectify(folder, constants_file, model, amp, freq, periods=PERIODS):
    deck = model_deck(ROOT / "benches" / "model_rectify.sp", constants_file, model, {"amp": amp, "freq": freq}, periods)
    simulate(folder, f"model {model} at {amp * 1e3:g} mV, {freq / 1e3:g} kHz", deck)
    return measure.rectify(folder)


def crossing_deficit(folder, constants, travel, amp):
    """The model's deficit on the core_alone crossing, with the splitter and offsets taken out."""
    card = dict(constants, travel=travel, gain=1.0, vcm_error=0.0, offset_a=0.0, offset_b=0.0, pole=1e9, r_in=1e12)
    constants_file = Path(folder) / "crossing.sp"
    Path(folder).mkdir(parents=True, exist_ok=True)
    constants_file.write_text(fit.model_card("thamax_crossing", card) + "\n")
    deck = model_deck(ROOT / "benches" / "model_crossing.sp", constants_file, "thamax_crossing", {"amp": amp})
    simulate(folder, f"model crossing at travel {travel * 1e3:.4g} mV", deck)
    columns = measure.read_table(Path(folder) / "model_core.dat", ("ina", "inb", "out"))
    return fit.crossing_deficit(columns)


def fit_corner(folder, header, netlist, vdd):
    """Every constant of the model at this corner, from the block simulations."""
    folder = Path(folder)
    params = {"vdd": vdd}
    simulate(folder / "dc", "transistors, dc points and tone", transistor_deck(ROOT / "benches" / "model_dc.sp", header, netlist, params))
    constants = fit.splitter(measure.read_table(folder / "dc" / "model_dc.dat", ("src", "in", "vcm", "out", "outp", "outn", "isup")))
    simulate(folder / "core", "transistors, core alone", transistor_deck(ROOT / "benches" / "model_core.sp", header, netlist, params))
    core = fit.core(measure.read_table(folder / "core" / "model_core.dat", ("ina", "inb", "out")))
    constants.update({key: core[key] for key in ("slew_rise", "slew_fall", "rate")})
    simulate(folder / "env", "transistors, envelope alone", transistor_deck(ROOT / "benches" / "model_env.sp", header, netlist, params))
    envelope, envelope_extra = fit.envelope(fit.read_ac(folder / "env" / "env_slow.dat"), fit.read_ac(folder / "env" / "env_fast.dat"),
                                            fit.read_values(folder / "env" / "env_dc.par", ("offset_slow", "offset_fast")))
    constants.update(envelope)
    core.update(envelope_extra)
    found = trim.search(folder / "trim", header, netlist, vdd)
    if "env_step" not in found:
        raise MeasureError("the trim search gives no env_step, the step of trim_env at env, so step_env can't be fitted")
    constants.update(step_dm=found["dm_step"], step_cm=found["cm_step"], step_env=found["env_step"])
    constants["travel"] = fit.bisect(lambda travel: crossing_deficit(folder / "crossing", constants, travel, core["crossing_amplitude"]),
                                     core["crossing_deficit"], *TRAVEL_RANGE)
    return constants, core


def model_trim(folder, constants_file, model, vdd):
    """The trim search on the model, whose steps should read as its constants."""
    text = trim.search_deck(trim.SEARCH, ROOT / "benches" / "model_trim.sp")
    simulate(folder, f"model {model}, trim search", model_deck(ROOT / "benches" / "model_trim.sp", constants_file, model, {"vdd": vdd}, text=text))
    return trim.search_figures(trim.readings(measure.read_table(Path(folder) / "trim.dat", ("level",)), trim.SEARCH))


# Offsets and the common-mode error sit near zero, so their gaps are shown in mV and not ranked here
RANKED = ("r_in", "gain", "pole", "slew_rise", "slew_fall", "rate", "travel", "supply_current",
          "env_cutoff", "env_cutoff_fast", "step_dm", "step_cm", "step_env")


# measure.rectify's figures of env
ENV_FIGURES = ("env_error_pct", "env_tracking_mv")


def gaps(fitted, committed):
    """Relative gap of each ranked constant, fitted against committed, in %."""
    found = {}
    for key in RANKED:
        if committed[key] == 0:
            raise MeasureError(f"the committed {key} is zero")
        found[key] = abs(fitted[key] - committed[key]) / abs(committed[key]) * 100
    return found


def largest_gap(fitted, committed):
    """The constant whose fitted value lies furthest from the committed one, and that gap in %."""
    found = gaps(fitted, committed)
    key = max(found, key=found.get)
    return key, found[key]


def agreement_bench(folder, corner, header, netlist, vdd, constants_file=CONSTANTS_FILE):
    """The committed model against the transistors at A = 100 mV, 10 kHz, out and env."""
    folder = Path(folder)
    model = f"thamax_{corner}"
    committed = read_constants(constants_file, model)
    params = {"vdd": vdd, "amp": AMP, "freq": FREQ}
    simulate(folder / "transistors", "transistors, rectify", transistor_deck(ROOT / "benches" / "rectify.sp", header, netlist, params))
    transistors = measure.rectify(folder / "transistors")
    shipped = model_rectify(folder / "shipped", constants_file, model, AMP, FREQ, settled_periods(committed, FREQ))

    figures = {
        "transistor_error_pct": transistors["error_pct"],
        "model_error_pct": shipped["error_pct"],
        "agreement_pct": shipped["error_pct"] - transistors["error_pct"],
    }
    # A record without env's figures leaves the env rows without a figure, and the bench fails
    # once the rest is printed.
    problems = [f"the {name} rectify record gives no {', '.join(missing)}"
                for name, result in (("transistors'", transistors), ("model's", shipped))
                if (missing := [key for key in ENV_FIGURES if key not in result])]
    if not problems:
        figures["transistor_env_error_pct"] = transistors["env_error_pct"]
        figures["model_env_error_pct"] = shipped["env_error_pct"]
        figures["transistor_env_tracking_mV"] = transistors["env_tracking_mv"]
        figures["model_env_tracking_mV"] = shipped["env_tracking_mv"]
        figures["env_agreement_pct"] = shipped["env_error_pct"] - transistors["env_error_pct"]
    searched = model_trim(folder / "model_trim", constants_file, model, vdd)
    figures["model_dm_step_uV"] = searched["dm_step"] / 1e-6
    figures["model_cm_step_uV"] = searched["cm_step"] / 1e-6
    return figures, problems


def fit_bench(folder, corner, header, netlist, vdd, constants_file=CONSTANTS_FILE):
    """Every constant fitted from the block simulations, against the committed ones.

    fitted.json is what make model-fit writes into the constants file.
    """
    folder = Path(folder)
    model = f"thamax_{corner}"
    fitted, core = fit_corner(folder, header, netlist, vdd)
    (folder / "fitted.json").write_text(json.dumps({"corner": corner, "constants": fitted, "core": core}, indent=2) + "\n")
    committed = read_constants(constants_file, model)
    (folder / "refit").mkdir(exist_ok=True)
    refit_file = folder / "refit" / "constants.sp"
    refit_file.write_text(fit.model_card(model, fitted) + "\n")
    refit = model_rectify(folder / "refit", refit_file, model, AMP, FREQ, settled_periods(fitted, FREQ))

    figures = {}
    for key, (unit, size) in fit.CONSTANTS.items():
        suffix = f"_{unit.replace('/', '_per_')}" if unit else ""
        figures[f"{key}_fitted{suffix}"] = fitted[key] / size
        figures[f"{key}_committed{suffix}"] = committed[key] / size
    for key, gap in gaps(fitted, committed).items():
        figures[f"{key}_gap_pct"] = gap
    figures["largest_gap_pct"] = largest_gap(fitted, committed)[1]
    figures["refit_error_pct"] = refit["error_pct"]
    figures["env_offset_slow_mV"] = core["env_offset_slow"] / 1e-3
    problems = []
    if "env_error_pct" in refit:
        figures["refit_env_error_pct"] = refit["env_error_pct"]
    else:
        problems.append("the refit model's rectify record gives no env_error_pct")
    return figures, problems


BENCHES = {"agreement": agreement_bench, "fit": fit_bench}


SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def signoff_environment():
    """The variables that signoff gives a command bench; a missing one is an error."""
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in SIGNOFF_NAMES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python3 -m thamax.model agreement|fit  (run by signoff as the model and model_fit benches, with SIGNOFF_* set)",
              file=sys.stderr)
        return 2
    try:
        environment = signoff_environment()
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"model: {OSDI} is not built (make model)", file=sys.stderr)
        return 1
    try:
        figures, problems = BENCHES[argv[0]](environment["SIGNOFF_DIR"], environment["SIGNOFF_CORNER"], environment["SIGNOFF_HEADER"],
                                  environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_VDD"]))
    except (MeasureError, SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
