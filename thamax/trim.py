"""The trim search of a production tester: both paths and the envelope read at x = 0, the codes that null c, d and b, and what is left."""

import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thamax import measure, model
from thamax.measure import MeasureError, integrate

ROOT = Path(__file__).resolve().parent.parent
SEARCH_DECK = ROOT / "benches" / "trim.sp"
RECTIFY_DECK = ROOT / "benches" / "trim_rectify.sp"
FULL_CODE = 63
DM_PINS = tuple(f"trim_dm{bit}" for bit in range(6, -1, -1))
CM_PINS = tuple(f"trim_cm{bit}" for bit in range(6, -1, -1))
ENV_PINS = tuple(f"trim_env{bit}" for bit in range(6, -1, -1))
HOLD_PINS = ("hold_a", "hold_b")
MODE_PINS = ("env_fast", "pd")
PINS = DM_PINS + CM_PINS + ENV_PINS + HOLD_PINS + MODE_PINS

# Pin drive and schedule (s)
RAMP = 10e-6
EDGE = 10e-9
PIN_RESISTANCE = "1k"
HOLD_AT = 20e-6
WINDOW = 10e-6
MAX_STEP = 1e-6
ENV_MAX_STEP = 5e-6

# A window's two halves may differ by this much (V) before the plateau counts as unsettled:
# a twentieth of a step.
DRIFT_LIMIT = 3e-6

# Temperatures of the residual runs (C); the kit's resistor model is referred to TNOM
COLD, HOT, TRIM_TEMP = -20.0, 85.0, 27.0
RECTIFY_AMP, RECTIFY_FREQ = 0.01, 1e3
RESISTOR_MODELS = "models_resistors.spice"
RESISTOR_CELL = "sky130_fd_pr__res_xhigh_po"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv, ast.Pow: operator.pow}


@dataclass(frozen=True)
class Plateau:
    """One state of the pins, held for length; out - vcm is read over its last WINDOW."""
    name: str
    length: float
    hold: str
    dm: int = 0
    cm: int = 0
    env: int = 0
    fast: bool = False


# The first plateau opens at HOLD_AT and runs to 130 us. After the supply ramp the slow CM
# correction comes in with a time constant near 7 us, and at 85 C it was still 4 uV short at
# 100 us, where the offset bench's windows end. Swapping the holds drops out by about 0.1 V for a
# microsecond and kicks the splitter's common mode by about 1 mV, which the slow CM correction
# takes out again, so the plateau after the one swap lasts 40 us. A DM code settles on the fast
# loops. A CM code moves the slow CM correction itself; 80 us is about ten time constants, or
# 1 uV left of a 7.6 mV step.
START_UP = 110e-6

SEARCH = (
    Plateau("ob", START_UP, "a"),
    Plateau("oa", 40e-6, "b"),
    Plateau("oa_dm_up", 30e-6, "b", dm=FULL_CODE),
    Plateau("oa_dm_down", 30e-6, "b", dm=-FULL_CODE),
    Plateau("oa_cm_up", 80e-6, "b", cm=FULL_CODE),
    Plateau("oa_cm_down", 80e-6, "b", cm=-FULL_CODE),
)


def residual_plateaus(dm, cm):
    return (Plateau("ob", START_UP, "a", dm, cm), Plateau("oa", 40e-6, "b", dm, cm))


# The buffer's offset b = env - out is read in the fast mode, in a run of its own. The bench holds
# the filter capacitor at vcm until 100 us, so what is left to settle is out's own offset from vcm,
# at most a few mV across mismatch, and 1.3 ms is six time constants of the fast mode at the high
# corner (205 us). trim_env moves only the buffer, which settles within microseconds.
ENV_SETTLE = 1.3e-3

ENV_SEARCH = (
    Plateau("b", ENV_SETTLE, None, fast=True),
    Plateau("b_up", 30e-6, None, env=FULL_CODE, fast=True),
    Plateau("b_down", 30e-6, None, env=-FULL_CODE, fast=True),
)


def env_residual_plateaus(dm, cm, env):
    return (Plateau("b", ENV_SETTLE, None, dm, cm, env, fast=True),)


# codes and pins

def bits(code):
    """Sign and magnitude bits of a code, bit 6 first."""
    if not isinstance(code, (int, np.integer)) or abs(code) > FULL_CODE:
        raise ValueError(f"code {code!r} is not an integer within +/-{FULL_CODE}")
    magnitude = abs(int(code))
    return (1 if code < 0 else 0,) + tuple((magnitude >> bit) & 1 for bit in range(5, -1, -1))


def pin_levels(dm, cm, hold=None, env=0, fast=False):
    levels = dict(zip(DM_PINS, bits(dm))) | dict(zip(CM_PINS, bits(cm))) | dict(zip(ENV_PINS, bits(env)))
    levels.update({"hold_a": int(hold == "a"), "hold_b": int(hold == "b"), "env_fast": int(fast), "pd": 0})
    return levels


def plateau_levels(plateau, hold=True):
    return pin_levels(plateau.dm, plateau.cm, plateau.hold if hold else None, plateau.env, plateau.fast)


def seconds(value):
    return f"{value * 1e6:.6g}u"


def pin_sources(plateaus, start=None):
    """PWL sources for every pin: the first plateau's codes from power-up, then each plateau's levels.

    A high pin follows the supply ramp. Holds stay off until the first plateau, which opens at HOLD_AT.
    """
    start = start or plateau_levels(plateaus[0], hold=False)
    schedule, time = [], HOLD_AT
    for plateau in plateaus:
        schedule.append((time, plateau_levels(plateau)))
        time += plateau.length
    lines = []
    for pin in PINS:
        level = start[pin]
        points = ["0 0", f"{seconds(RAMP)} {'{vdd}' if level else 0}"]
        for time, levels in schedule:
            if levels[pin] != level:
                points += [f"{seconds(time)} {'{vdd}' if level else 0}", f"{seconds(time + EDGE)} {'{vdd}' if levels[pin] else 0}"]
                level = levels[pin]
        lines.append(f"vpin_{pin} drive_{pin} 0 pwl({' '.join(points)})")
        lines.append(f"rpin_{pin} drive_{pin} {pin} {PIN_RESISTANCE}")
    return "\n".join(lines)


def windows(plateaus):
    """Name, start and end of each plateau's reading window."""
    found, time = [], HOLD_AT
    for plateau in plateaus:
        time += plateau.length
        found.append((plateau.name, time - WINDOW, time))
    return found


def search_deck(plateaus, deck=SEARCH_DECK, max_step=MAX_STEP):
    # The run goes one step past the last window, so the record covers it whatever step ends it.
    stop = HOLD_AT + sum(plateau.length for plateau in plateaus) + max_step
    text = Path(deck).read_text()
    for key, value in (("$PINS", pin_sources(plateaus)), ("$STOP", seconds(stop)), ("$MAX_STEP", seconds(max_step))):
        text = text.replace(key, value)
    return text


def rectify_deck(dm, cm, env):
    plateau = Plateau("codes", 0.0, None, dm, cm, env, fast=True)
    return RECTIFY_DECK.read_text().replace("$PINS", pin_sources((plateau,), plateau_levels(plateau)))


# readings

def readings(columns, plateaus, column="level"):
    """A column (out - vcm, or env - out) averaged over each plateau's window, read twice, half by half."""
    time, level = columns["time"], columns[column]
    found = {}
    for name, start, stop in windows(plateaus):
        if time[0] > start or time[-1] < stop:
            raise MeasureError(f"the record ({time[0]:.3g} to {time[-1]:.3g} s) does not cover {name}'s window {start:.3g} to {stop:.3g} s")
        middle = (start + stop) / 2
        early = integrate(time, level, start, middle) / (middle - start)
        late = integrate(time, level, middle, stop) / (stop - middle)
        if abs(late - early) > DRIFT_LIMIT:
            raise MeasureError(f"{name}: out moves {1e6 * (late - early):.3g} uV across its window, so the plateau has not settled")
        found[name] = (early + late) / 2
    return found


def rounded(value):
    """Nearest integer, halves away from zero."""
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def code_for(shift, step):
    """The code whose steps move a quantity by shift, clipped to the full code."""
    if not math.isfinite(step) or step == 0:
        raise MeasureError(f"a trim step of {step:.4g} V gives no code")
    return max(-FULL_CODE, min(FULL_CODE, rounded(shift / step)))


def search_figures(read):
    """Offsets, steps, ranges and codes from the search's readings (V)."""
    missing = [plateau.name for plateau in SEARCH if plateau.name not in read]
    if missing:
        raise MeasureError(f"no reading of {', '.join(missing)}")
    oa, ob = read["oa"], read["ob"]
    dm_step = (read["oa_dm_up"] - read["oa_dm_down"]) / (2 * FULL_CODE)
    cm_step = (read["oa_cm_up"] - read["oa_cm_down"]) / (2 * FULL_CODE)
    common, difference = (oa + ob) / 2, (ob - oa) / 2
    # A DM code raises oa and lowers ob, so it lowers d by its steps; a CM code raises c.
    return {
        "oa": oa,
        "ob": ob,
        "dm_step": dm_step,
        "cm_step": cm_step,
        "dm_range": min(read["oa_dm_up"] - oa, oa - read["oa_dm_down"]),
        "cm_range": min(read["oa_cm_up"] - oa, oa - read["oa_cm_down"]),
        "dm_code": code_for(difference, dm_step),
        "cm_code": code_for(-common, cm_step),
    }


def envelope_figures(read):
    """The buffer's offset b = env - out, the env trim's step and range, and the code that nulls b (V)."""
    missing = [plateau.name for plateau in ENV_SEARCH if plateau.name not in read]
    if missing:
        raise MeasureError(f"no reading of {', '.join(missing)}")
    offset = read["b"]
    step = (read["b_up"] - read["b_down"]) / (2 * FULL_CODE)
    return {
        "b": offset,
        "env_step": step,
        "env_range": min(read["b_up"] - offset, offset - read["b_down"]),
        "env_code": code_for(-offset, step),
    }


def residual(read):
    """What is left of c and d after the trim (V)."""
    missing = [name for name in ("oa", "ob") if name not in read]
    if missing:
        raise MeasureError(f"no reading of {', '.join(missing)}")
    return (read["oa"] + read["ob"]) / 2, (read["ob"] - read["oa"]) / 2


# the kit's resistor coefficient

def evaluate(expression, names):
    """Value of a SPICE parameter expression of numbers, + - * / ** and the given names."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise MeasureError(f"'{expression}' divides by zero")
            return OPERATORS[type(node.op)](left, right)
        raise MeasureError(f"'{expression}' is not a plain expression of numbers and {', '.join(sorted(names)) or 'no names'}")
    try:
        tree = ast.parse(expression.strip().replace("{", "(").replace("}", ")"), mode="eval")
    except SyntaxError:
        raise MeasureError(f"'{expression}' does not parse") from None
    return value(tree)


def header_parameters(header):
    """Plain .param values and .include paths of the sign-off header, relative ones taken from its folder."""
    values, includes = {}, []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            includes.append(Path(header).parent / words[1].strip("\"'"))
        elif words[0].lower() == ".param":
            for name, number in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line[len(words[0]):]):
                try:
                    values[name] = float(number)
                except ValueError:
                    pass
    return values, includes


def parameter_expression(text, name):
    """The braced expression of `.param name = {...}` in a kit file."""
    match = re.search(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*\{{([^}}]*)\}}", text)
    if not match:
        raise MeasureError(f"no .param {name} = {{...}}")
    return match[1]


def body_coefficients(text, sheet):
    """tc1, tc2 and tnom of res_xhigh_po's body model in the kit's resistor file, at this sheet resistance."""
    cell = re.search(rf"(?ims)^\.subckt\s+{RESISTOR_CELL}\b(.*?)^\.ends\b", text)
    if not cell:
        raise MeasureError(f"no subcircuit {RESISTOR_CELL} in the kit's resistor models")
    card = re.search(r"(?im)^\.model\s+resbody\s+r\s+(.*)$", cell[1])
    if not card:
        raise MeasureError(f"{RESISTOR_CELL} has no .model resbody card")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card[1]))
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in fields]
    if missing:
        raise MeasureError(f"the resbody card of {RESISTOR_CELL} has no {', '.join(missing)}")
    names = {SHEET_PARAMETER: sheet}
    return tuple(evaluate(fields[key], names) for key in ("tc1", "tc2", "tnom"))


def kit_coefficients(header):
    """tc1, tc2 and tnom of the resistor body, with the sheet resistance of this header's corner."""
    values, includes = header_parameters(header)
    models = [path for path in includes if path.name == RESISTOR_MODELS]
    if not models:
        pdk = os.environ.get("PDK_ROOT")
        found = sorted(Path(pdk, "sky130A", "libs.tech", "combined").rglob(RESISTOR_MODELS)) if pdk else []
        if not found:
            raise MeasureError(f"no {RESISTOR_MODELS} in the header or under $PDK_ROOT/sky130A/libs.tech/combined")
        models = found[:1]
    sheet = None
    for path in includes:
        if path.is_file() and path.name.startswith("parameters_res"):
            text = path.read_text()
            if SHEET_PARAMETER in text:
                sheet = evaluate(parameter_expression(text, SHEET_PARAMETER), values)
    if sheet is None:
        raise MeasureError(f"the header sets no {SHEET_PARAMETER}")
    if not models[0].is_file():
        raise MeasureError(f"{models[0]}: no such file")
    return body_coefficients(models[0].read_text(), sheet)


def resistor_ratio(temp, coefficients, reference=TRIM_TEMP):
    """R(temp) / R(reference) of a resistor body."""
    tc1, tc2, tnom = coefficients
    def factor(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2
    return factor(temp) / factor(reference)


def scaled_residual(common, difference, found, ratio):
    """c and d with the applied correction scaled by R(T)/R(27 C), which ngspice leaves out.

    The DAC's voltage is a unit current through a resistor, so the correction follows the resistor.
    """
    gain = ratio - 1
    return (common + found["cm_code"] * found["cm_step"] * gain,
            difference - found["dm_code"] * found["dm_step"] * gain)


# runs

def run(folder, name, header, netlist, vdd, plateaus, temp=None, column="level", max_step=MAX_STEP):
    text = search_deck(plateaus, max_step=max_step)
    model.simulate(folder, name, model.transistor_deck(SEARCH_DECK, header, netlist, {"vdd": vdd}, text=text, temp=temp))
    return readings(measure.read_table(Path(folder) / "trim.dat", (column,)), plateaus, column)


def search(folder, header, netlist, vdd, envelope=True):
    """c and d from the stepped run; with envelope, b and its code from a run of its own."""
    found = search_figures(run(Path(folder) / "search", "trim search", header, netlist, vdd, SEARCH))
    if envelope:
        found.update(envelope_figures(run(Path(folder) / "envelope", "envelope trim search", header, netlist, vdd,
                                          ENV_SEARCH, column="gap", max_step=ENV_MAX_STEP)))
    return found


def residual_run(folder, header, netlist, vdd, found, temp=None):
    plateaus = residual_plateaus(found["dm_code"], found["cm_code"])
    label = "trim residual" + (f" at {temp:g} C" if temp is not None else "")
    return residual(run(folder, label, header, netlist, vdd, plateaus, temp))


def env_residual_run(folder, header, netlist, vdd, found):
    plateaus = env_residual_plateaus(found["dm_code"], found["cm_code"], found["env_code"])
    return run(folder, "envelope trim residual", header, netlist, vdd, plateaus, column="gap", max_step=ENV_MAX_STEP)["b"]


def figures_of(found):
    figures = {
        "oa_mv": found["oa"] * 1e3,
        "ob_mv": found["ob"] * 1e3,
        "dm_step_uv": found["dm_step"] * 1e6,
        "cm_step_uv": found["cm_step"] * 1e6,
        "dm_range_mv": found["dm_range"] * 1e3,
        "cm_range_mv": found["cm_range"] * 1e3,
        "dm_code": found["dm_code"],
        "cm_code": found["cm_code"],
    }
    if "b" in found:
        figures.update(b_mv=found["b"] * 1e3, env_step_uv=found["env_step"] * 1e6, env_range_mv=found["env_range"] * 1e3,
                       env_code=found["env_code"])
    return figures


def trim_bench(folder, header, netlist, vdd, temperatures, envelope=True):
    """The trim bench: search, residual, and at the temperatures given, the residual there.

    envelope adds the search and residual of b, which take about 1.3 ms of simulated time each.
    """
    folder = Path(folder)
    found = search(folder, header, netlist, vdd, envelope)
    figures = figures_of(found)
    common, difference = residual_run(folder / "residual", header, netlist, vdd, found)
    figures.update(residual_c_mv=common * 1e3, residual_d_mv=difference * 1e3)
    if envelope:
        figures["residual_b_mv"] = env_residual_run(folder / "residual_envelope", header, netlist, vdd, found) * 1e3
    if temperatures:
        coefficients = kit_coefficients(header)
        for label, temp in temperatures:
            common, difference = residual_run(folder / f"residual_{label}", header, netlist, vdd, found, temp)
            scaled = scaled_residual(common, difference, found, resistor_ratio(temp, coefficients))
            figures.update({f"residual_c_{label}_mv": common * 1e3, f"residual_d_{label}_mv": difference * 1e3,
                            f"residual_c_{label}_scaled_mv": scaled[0] * 1e3, f"residual_d_{label}_scaled_mv": scaled[1] * 1e3})
    return figures


def rectify_bench(folder, header, netlist, vdd, amp=RECTIFY_AMP, freq=RECTIFY_FREQ, envelope=False):
    """The search, then a rectify run with its codes; with envelope, b is trimmed too and env is read."""
    folder = Path(folder)
    found = search(folder, header, netlist, vdd, envelope)
    text = rectify_deck(found["dm_code"], found["cm_code"], found.get("env_code", 0))
    params = {"vdd": vdd, "amp": amp, "freq": freq}
    model.simulate(folder / "rectify", "trimmed rectify", model.transistor_deck(RECTIFY_DECK, header, netlist, params, text=text))
    rectified = measure.rectify(folder / "rectify")
    figures = {key: rectified[key] for key in ("error_pct", "lobe_mismatch_pct", "split_mismatch_pct")}
    figures.update(dm_code=found["dm_code"], cm_code=found["cm_code"])
    if envelope:
        figures.update(env_error_pct=rectified["env_error_pct"], env_tracking_mv=rectified["env_tracking_mv"], env_code=found["env_code"])
    return figures


USAGE = "usage: python3 -m thamax.trim search|rectify [--envelope]  (run by signoff as a command bench, with SIGNOFF_* set)"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("search", "rectify") or argv[1:] not in ([], ["--envelope"]) or argv == ["search", "--envelope"]:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        environment = model.signoff_environment()
    except model.SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    folder, header, netlist = (environment[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        if argv[0] == "search":
            # b is read on the nominal die, and the temperature residuals on the nominal die at tt alone.
            # Across samples b's search waits out the envelope's settling, which is for make yield.
            nominal = not os.environ.get("SIGNOFF_SEED")
            temperatures = (("cold", COLD), ("hot", HOT)) if nominal and environment["SIGNOFF_CORNER"] == "tt" else ()
            figures = trim_bench(folder, header, netlist, vdd, temperatures, envelope=nominal)
        else:
            # A row's at = {amp, freq} reaches a command as SIGNOFF_AMP and SIGNOFF_FREQ.
            amp = float(os.environ.get("SIGNOFF_AMP") or RECTIFY_AMP)
            freq = float(os.environ.get("SIGNOFF_FREQ") or RECTIFY_FREQ)
            figures = rectify_bench(folder, header, netlist, vdd, amp, freq, envelope=argv[1:] == ["--envelope"])
    except (MeasureError, model.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
