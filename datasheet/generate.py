"""Write doc/datasheet.md and its curves from a sign-off run of signoff/nona.toml."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from testbench import measure  # noqa: E402
from testbench.spice import ELECTRON_CHARGE  # noqa: E402

TEMPLATE = ROOT / "datasheet" / "template.md"
CONFIGURATION = ROOT / "signoff" / "nona.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
TYPICAL = ("tt", 27)
PULSE_CHARGES = (500, 2000, 8000)
CODES = range(16)

# short names of the rows
PARAMETERS = {
    "function_typical": "Output peak, 2000 e- BGO pulse, centre codes",
    "function": "Output peak, 2000 e- BGO pulse, centre codes",
    "gain_untrimmed": "Charge gain before trim (codes 8, 8)",
    "gain": "Charge gain after trim",
    "gain_mismatch": "Charge gain after trim, mismatch",
    "peaking": "Peaking time after trim",
    "enc": "ENC, 10 pF detector with its leakage",
    "enc_stretch": "ENC at the typical corner (stretch)",
    "linearity": "Deviation from the best line, 0 to 8000 e-",
    "selftest_charge": "Self-test charge, 2 mV step on test",
    "supply_current": "Supply current",
    "preamp_pm": "Preamplifier phase margin",
    "shaper_pm": "Shaper phase margin",
    "reset_pm": "Reset loop phase margin",
    "startup": "Start-up after a supply ramp",
    "startup_slow_ramp": "Start-up after a slow supply ramp",
    "startup_mismatch": "Start-up after a supply ramp, mismatch",
    "startup_hot": "csa output within 30 mV after a ramp at 85 C",
    "startup_hot_pulldown": "Pull-down firings after a ramp at 85 C",
    "reset_boosted_margin": "Reset loop phase margin, power-up boost held on",
    "overload_recovery": "Recovery from 800000 e-",
    "model_agreement": "Model against transistors, 2000 e- peak",
    "model_function_typical": "Model output peak, 2000 e- BGO pulse, centre codes",
    "reset_decay_31pa": "Reset decay constant, 31 pA leakage",
    "reset_decay_1na": "Reset decay constant, 1 nA leakage",
    "reset_offset": "csa output offset from vref, mismatch",
    "gain_step": "Gain step from code 7 to 8",
}

# The trim bench measures these rows with the tester's pulse, not the detector's.
FAST_CHARGE = "2000 e- fast charge through the tester's 1 pF"
FAST_CHARGE_ROWS = ("gain", "gain_mismatch", "gain_untrimmed", "peaking")
CHARGE_E = 2000

NUMBER_WORDS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 8: "eight", 10: "ten"}

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
READINGS_LINE = re.compile(
    r"tester readings (?P<centre_mv>[\d.]+) mV, (?P<centre_us>[\d.]+) us at the centre codes; "
    r"(?P<second_mv>[\d.]+) mV, (?P<second_us>[\d.]+) us at pt (?P<second_pt>\d+); "
    r"codes pt (?P<pt>\d+), gain (?P<gain>\d+)")


class DatasheetError(RuntimeError):
    """A source of the datasheet that is missing or can't be read."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None


def significant(value, digits=4):
    """A value to `digits` significant figures, never in exponent form."""
    if value is None:
        return ""
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)
    return f"{rounded:.{max(places, 0)}f}"


# sign-off configuration

def spec_rows(configuration=CONFIGURATION):
    """The locked rows and our own, in the order signoff prints them."""
    own = tomllib.loads(read_text(configuration))
    locked = tomllib.loads(read_text(ROOT / own["include"]))
    rows = [dict(row, own=False) for row in locked.get("spec", [])]
    rows += [dict(row, own=True) for row in own.get("spec", [])]
    for row in rows:
        row["bench"] = row["figure"].split(".")[0]
    return rows, locked["corner"]


# run folder

def where_parts(where):
    """'slow_cold temp=-40 sample 2' -> ('slow_cold', {'temp': '-40'}, 2)."""
    words = where.split()
    if not words:
        raise DatasheetError("values.csv has a row with no corner")
    corner, conditions, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            conditions[key] = value
        else:
            raise DatasheetError(f"values.csv: can't read the place '{where}'")
    return corner, conditions, sample


def read_values(run):
    """values.csv: for each row, its values as (corner, conditions, sample, value, unit, netlist)."""
    path = run / "spec" / "values.csv"
    with open_or_fail(path) as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        values = {}
        for line, record in enumerate(reader, start=2):
            if None in record.values() or None in record:
                raise DatasheetError(f"{path}, line {line}: wrong number of columns")
            corner, conditions, sample = where_parts(record["where"])
            value = number(record["value"], f"{path}, line {line}")
            values.setdefault(record["row"], []).append(
                (corner, conditions, sample, value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def open_or_fail(path):
    try:
        return open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None


def read_statuses(run, rows):
    """Each row's status as signoff printed it in spec/table.md, found by the row's about text."""
    path = run / "spec" / "table.md"
    statuses = {}
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            statuses[cells[0]] = cells[7]
    found = {}
    for row in rows:
        status = statuses.get(row["about"])
        if status is None:
            raise DatasheetError(f"{path} has no line for the row {row['name']}")
        found[row["name"]] = re.sub(r" on the (schematic|extracted netlist|model)", "", status)
    return found


def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    return report.get("verdict", "unknown"), items


def bench_source(run, bench):
    """Which netlists a bench's runs simulated: the model, the extracted core or schematics."""
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise DatasheetError(f"the run has no cells.spice for the bench {bench}")
    channel = "extracted core" if "extracted by the project" in read_text(cells[0]) else "schematic"
    # the model bench holds the model against the channel's transistors
    return f"model, against the {channel}" if bench == "model" else channel


def bench_figures(path):
    """Every 'name = number' line of a command bench's log."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return found


def run_folders(run, bench):
    """A swept bench's runs: {(corner, temp): folder} from names like slow_cold_temp_-40."""
    folders = {}
    for folder in sorted((run / "spec" / bench).glob("*_temp_*")):
        corner, _, temp = folder.name.rpartition("_temp_")
        if corner in CORNERS:
            folders[(corner, int(temp))] = folder
    return folders


# electrical characteristics

def summary(values, corners):
    """Least, typical and greatest of one row's values; typical is tt at 27 C, none for samples."""
    if not values:
        return None, None, None
    numbers = [value for _, _, _, value, _, _ in values]
    typical = None
    for corner, conditions, sample, value, _, _ in values:
        temp = int(conditions.get("temp", corners.get(corner, {}).get("temp", 0)))
        if sample is None and (corner, temp) == TYPICAL:
            typical = value
    return min(numbers), typical, max(numbers)


def spoken(parts):
    """['a', 'b', 'c'] -> 'a, b and c'."""
    return ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1]


def conditions_text(values, row, corners):
    names = sorted({corner for corner, _, _, _, _, _ in values} or set(row.get("corners", [])),
                   key=lambda name: CORNERS.index(name) if name in CORNERS else 99)
    temps = sorted({int(conditions["temp"]) for _, conditions, _, _, _, _ in values if "temp" in conditions})
    temps = temps or row.get("at", {}).get("temp", [])
    samples = {sample for _, _, sample, _, _, _ in values if sample is not None} or (
        set(range(1, row["samples"] + 1)) if row.get("samples") else set())
    names = names or row.get("corners", list(CORNERS))
    text = "all corners" if set(names) == set(CORNERS) else ", ".join(names)
    if temps:
        text += f" at {spoken([str(t) for t in temps])} C"
    elif names and all(name in corners for name in names) and len(names) == 1:
        text += f" ({corners[names[0]]['vdd']:g} V, {corners[names[0]]['temp']} C)"
    if samples:
        count = len(samples)
        text += f", {NUMBER_WORDS.get(count, count)} mismatch samples"
    return text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def characteristics(run, rows, corners, values, statuses):
    """Table lines of every row, split where a row sweeps a condition other than temperature."""
    lines = ["| parameter | conditions | min | typ | max | unit | limit | status | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    sources = {}
    for row in rows:
        name = row["name"]
        parameter = PARAMETERS.get(name, row["about"])
        if row.get("own"):
            parameter += " (ours)"
        row_values = values.get(name, [])
        groups = {}
        for entry in row_values:
            key = tuple(sorted((k, v) for k, v in entry[1].items() if k != "temp"))
            groups.setdefault(key, []).append(entry)
        if not groups:
            groups = {(): []}
        bench = row["bench"]
        if bench not in sources:
            ran = (run / "spec" / bench).is_dir()
            sources[bench] = bench_source(run, bench) if ran else "not run"
        source = sources[bench]
        # a figure of the model alone, not its agreement with the transistors
        if bench == "model" and row["figure"] != "model.peak_error_pct":
            source = "model"
        for key, group in groups.items():
            least, typical, greatest = summary(group, corners)
            conditions = conditions_text(group, row, corners)
            for _, value in key:
                conditions += f", {value.replace('p', ' pF') if value.endswith('p') else value}"
            if name in FAST_CHARGE_ROWS:
                conditions += f", {FAST_CHARGE}"
            if bench.startswith("startup"):
                conditions += f", {supply_ramp(run, bench)} ramp"
            unit = group[0][4] if group else row.get("unit", "")
            if not group:
                cells = ["no figure", "", ""]
            else:
                cells = [significant(least), significant(typical), significant(greatest)]
            lines.append(f"| {parameter} | {conditions} | " + " | ".join(cells)
                         + f" | {unit} | {limit_text(row)} | {statuses[name]} | {source}, {bench} bench |")
    return "\n".join(lines)


def pending_reasons(path=ROOT / "signoff" / "pending"):
    """signoff/pending as {key: reason}."""
    reasons = {}
    for line in read_text(path).splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and not line.startswith("#"):
            reasons[words[0]] = words[1].strip()
    return reasons


def open_rows(rows, statuses, report_items, pending):
    """A line for each row that is not met, with its pending reason.

    signoff gives the reason of a failed row in its report. A stretch row gates nothing and has
    none there, so we take the pending row whose key begins with the row's name.
    """
    lines = []
    for row in rows:
        name = row["name"]
        status = statuses[name]
        if status.startswith("met"):
            continue
        reason = report_items.get(name, {}).get("pending")
        if not reason:
            keys = [key for key in pending if key.split(":")[-1].startswith(name)]
            reason = pending[keys[0]] if keys else report_items.get(name, {}).get("text")
        if not reason:
            raise DatasheetError(f"the row {name} is {status}, and neither the run nor signoff/pending says why")
        lines.append(f"| {PARAMETERS.get(name, row['about'])} ({name}) | {status} | {reason.rstrip('.')} |")
    if not lines:
        return "Every row of this run is met."
    return "\n".join(["| row | status | reason, from the pending list |", "|---|---|---|"] + lines)


def extra_characteristics(run):
    """Figures that the benches print beside the rows: supply noise limit and output baseline."""
    lines = []

    # supply noise limit over corners and temperatures
    noise = {}
    for (corner, temp), folder in run_folders(run, "enc").items():
        figures = bench_figures(folder / "command.log")
        if "supply_noise_limit_nv" not in figures:
            raise DatasheetError(f"{folder}/command.log prints no supply_noise_limit_nv")
        noise[(corner, temp)] = figures["supply_noise_limit_nv"]
    if not noise:
        raise DatasheetError("the run has no enc runs over temperature")
    lines.append(
        f"| White noise on vdd that adds 100 e- rms (ours) | all corners at -40, 27 and 85 C | "
        f"{significant(min(noise.values()), 3)} | {significant(noise.get(TYPICAL), 3)} | "
        f"{significant(max(noise.values()), 3)} | nV/√Hz | | printed | "
        f"{bench_source(run, 'enc')}, enc bench |")

    # output baseline from the pulse waveforms
    baselines = {}
    for corner in CORNERS:
        time, voltage = waveform(run / "spec" / "linearity" / corner / "bgo2000.data")
        start = event_time(run / "spec" / "linearity" / corner / "bgo2000.sp")
        before = (time >= start - 1e-6) & (time <= start)
        if numpy.count_nonzero(before) < 3:
            raise DatasheetError(f"the {corner} pulse has too few points before its event")
        baselines[corner] = float(numpy.mean(voltage[before]))
    lines.append(
        f"| Output baseline, trimmed codes (ours) | all corners | {significant(min(baselines.values()), 4)} | "
        f"{significant(baselines['tt'], 4)} | {significant(max(baselines.values()), 4)} | V | | printed | "
        f"{bench_source(run, 'linearity')}, linearity bench |")
    return lines, noise


def supply_ramp(run, bench):
    """The supply ramp that a start-up bench's runs share, as text such as '10 us'."""
    ramps = {deck_parameter(deck, "ramp") for deck in sorted((run / "spec" / bench).glob("*/run.sp"))}
    if len(ramps) != 1:
        raise DatasheetError(f"the {bench} runs give {len(ramps)} supply ramps, not one")
    ramp = ramps.pop()
    return f"{ramp * 1e3:g} ms" if ramp >= 1e-3 else f"{ramp * 1e6:g} us"


def value_at(values, row, corner, temp):
    """One row's value at a corner and temperature, without mismatch."""
    for name, conditions, sample, value, _, _ in values.get(row, []):
        if name == corner and sample is None and int(conditions.get("temp", temp)) == temp:
            return value
    raise DatasheetError(f"the run has no {row} value at {corner} and {temp} C")


def bgo_against_fast(values, found, corners):
    """{corner: (BGO height in V, its peak time in s, fast-charge height in V, its peaking in s)}.

    Both at the trimmed codes and the corner's own supply and temperature, the BGO pulse from the
    linearity bench and the fast charge from the trim bench's gain and peaking rows.
    """
    compared = {}
    for corner in CORNERS:
        temp = int(corners[corner]["temp"])
        gain = value_at(values, "gain", corner, temp)
        peaking = value_at(values, "peaking", corner, temp)
        _, _, height, peak_time = found[corner][CHARGE_E]
        compared[corner] = (height, peak_time, gain * CHARGE_E * ELECTRON_CHARGE * 1e15, peaking * 1e-6)
    return compared


def bgo_lines(compared, source):
    """Table lines of the 2000 e- BGO pulse's height and peak time at the trimmed codes."""
    lines = []
    for label, column, scale, unit in (("Output peak", 0, 1e3, "mV"), ("Peak time after the charge", 1, 1e6, "us")):
        figures = {corner: compared[corner][column] * scale for corner in CORNERS}
        lines.append(
            f"| {label}, 2000 e- BGO pulse, trimmed codes (ours) | all corners | "
            f"{significant(min(figures.values()), 4)} | {significant(figures['tt'], 4)} | "
            f"{significant(max(figures.values()), 4)} | {unit} | | printed | {source}, linearity bench |")
    return lines


def bgo_shortfall(compared):
    """How much lower, in %, and how much later, in us, the BGO pulse peaks at each corner."""
    less = {corner: (1 - height / fast) * 100 for corner, (height, _, fast, _) in compared.items()}
    later = {corner: (peak - peaking) * 1e6 for corner, (_, peak, _, peaking) in compared.items()}
    return less, later


def bgo_text(compared):
    """The BGO pulse against a fast charge of the same size, for the detector's notes."""
    less, later = bgo_shortfall(compared)

    def spread(figures, unit):
        low, high = significant(min(figures.values()), 2), significant(max(figures.values()), 2)
        return f"{low}{unit}" if low == high else f"{low} to {high}{unit}"

    height, peak, fast, peaking = compared["tt"]
    return (f"At tt and the trimmed codes, 2000 e- in a BGO pulse give {significant(height * 1e3, 3)} mV "
            f"at {significant(peak * 1e6, 3)} us after the pulse starts, where the same charge as a fast step "
            f"gives {significant(fast * 1e3, 3)} mV at {significant(peaking * 1e6, 3)} us. Over the three "
            f"corners the BGO pulse is {spread(less, '%')} lower and peaks {spread(later, ' us')} later.")


# what the startup bench holds to its final value, by the name in its settle_NAME_us figures
SETTLING_ITEMS = {"idd": "the supply current", "bleed": "the bleed current", "load": "the load current",
                  "ref_csa": "the csa's reference", "ref_shaper": "the shaper's reference",
                  "ref_follower": "the follower's reference", "reset": "the reset tail",
                  "amp": "the csa output"}


def last_settled(log):
    """What a startup run saw settle last, from its settle_NAME_us figures, or None."""
    times = {name[len("settle_"):-len("_us")]: value for name, value in bench_figures(log).items()
             if name.startswith("settle_") and name.endswith("_us") and name != "settle_us"}
    if not times:
        return None
    last = max(times, key=times.get)
    if last not in SETTLING_ITEMS:
        raise DatasheetError(f"{log}: no name for the settling item {last}")
    return SETTLING_ITEMS[last]


def startup_text(run, rows, values):
    """The start-up rows in words: the ramp, where the row is met and missed, and what came last."""
    row = next(row for row in rows if row["name"] == "startup")
    limit = row["max"]
    temp = int(row["at"]["temp"][0])
    figures = {corner: value for corner, _, sample, value, _, _ in values.get("startup", []) if sample is None}
    met = [corner for corner in CORNERS if figures.get(corner, math.inf) <= limit]
    missed = [corner for corner in CORNERS if corner not in met]

    def listed(corners):
        parts = [f"{significant(figures[corner], 3)} us at {corner}" if corner in figures
                 else f"no figure at {corner}" for corner in corners]
        return spoken(parts)

    def lasts(folders):
        found = sorted({last for last in (last_settled(folder / "run.log") for folder in folders) if last})
        return " and ".join(found)

    text = (f"After a {supply_ramp(run, 'startup')} supply ramp at {temp} C, the startup bench waits until the "
            f"supply current, the csa's bleed, load and reset tail currents and the blocks' reference currents "
            f"are within 2% of their final values, and the csa output within 30 mV of vref. ")
    if not missed:
        text += f"That takes {listed(met)}, within the limit of {limit:g} us."
    else:
        text += f"That takes {listed(met)}, but " if met else "That takes "
        text += listed(missed)
        last = lasts(run / "spec" / "startup" / f"{corner}_temp_{temp}" for corner in missed if corner in figures)
        text += f", where {last} comes last" if last else ""
        text += f", so start-up misses its limit of {limit:g} us at {' and '.join(missed)}."

    mismatch_row = next(row for row in rows if row["name"] == "startup_mismatch")
    samples = mismatch_row.get("samples", 0)
    mismatch = [value for _, _, sample, value, _, _ in values.get("startup_mismatch", []) if sample is not None]
    if samples:
        where = " and ".join(mismatch_row.get("corners", []))
        text += f" Over {NUMBER_WORDS.get(samples, samples)} mismatch samples at {where} it takes "
        text += f"{significant(min(mismatch), 3)} to {significant(max(mismatch), 3)} us" if mismatch else "no figure"
        if mismatch and len(mismatch) < samples:
            text += f", and {samples - len(mismatch)} of them give no figure"
        last = lasts(sorted((run / "spec" / "startup").glob("*_sample_*")))
        text += f", with {last} last" if last else ""
        text += "." if max(mismatch, default=math.inf) <= limit else ", so it misses the limit in mismatch too."

    slow = [value for _, _, _, value, _, _ in values.get("startup_slow_ramp", [])]
    slow_ramp = supply_ramp(run, "startup_slow_ramp")
    if slow:
        text += f" After a {slow_ramp} ramp it takes {significant(max(slow), 3)} us."
    else:
        stopped = None
        for log in sorted((run / "spec" / "startup_slow_ramp").glob("*/run.log")):
            found = re.search(r"Timestep too small; time = (\S+),", read_text(log))
            stopped = stopped or (found and number(found.group(1), f"{log}: stop time"))
        text += f" A {slow_ramp} ramp gives no figure yet"
        text += (f", because ngspice stops {significant(stopped * 1e6, 3)} us into it with its timestep too small"
                 if stopped else "")
        text += ". The table of rows not met above gives the pending list's reason."
    return text


def deck_parameter(deck, name):
    """A '.param' value of a start-up deck, in SI units."""
    found = re.search(rf"^\.param\b.*\b{name}=(\S+)", read_text(deck), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{deck} sets no {name}")
    return spice_value(found.group(1), {})


def after_window_text(run):
    """When the csa output stops moving after the slow loop's window, from the long start-up run.

    The window's end shows as the csa output's last step faster than 3 mV/us after the hand-over.
    The startup bench records the csa output but not `out`, which follows its steps through the
    shaper.
    """
    folders = sorted((run / "spec" / "startup_hot").glob("*_temp_*"))
    if len(folders) != 1:
        raise DatasheetError(f"the run has {len(folders)} startup_hot runs, not one")
    folder = folders[0]
    corner, _, temp = folder.name.rpartition("_temp_")
    ramp = deck_parameter(folder / "run.sp", "ramp")
    length = deck_parameter(folder / "run.sp", "run")
    handover = bench_figures(folder / "run.log").get("handover_us")
    if handover is None:
        raise DatasheetError(f"{folder}/run.log prints no handover_us")
    time, _, output, _ = columns(folder / "startup.data", 3)
    time = (time - ramp) * 1e6
    final = float(numpy.mean(output[time >= time[-1] * 0.98]))
    slope = numpy.abs(numpy.diff(output) / numpy.diff(time)) * 1e3
    moving = numpy.nonzero((slope > 3) & (time[1:] > handover))[0]
    if not moving.size:
        raise DatasheetError(f"{folder}/startup.data: the csa output makes no step after the hand-over")
    window_end = time[moving[-1] + 1]
    away = numpy.nonzero(numpy.abs(output - final) > 5e-3)[0]
    settled = time[away[-1] + 1] if away.size else 0.0

    # the short runs end before the window does if the hot window alone outlasts them
    short = {}
    for short_folder in sorted((run / "spec" / "startup").glob("*_temp_*")):
        figures = bench_figures(short_folder / "run.log")
        short[short_folder.name] = (deck_parameter(short_folder / "run.sp", "run") * 1e6,
                                    figures.get("handover_us"))
    short_temps = sorted({int(name.split("_temp_")[1].split("_")[0]) for name in short})
    cut = all(handover_short is not None and handover_short + window_end - handover > length_short
              for length_short, handover_short in short.values())

    text = (f"After the interval, the slow loop's window runs on for {significant(window_end - handover, 2)} us "
            f"at {corner} and {temp} C, and for longer in the cold, since a PTAT current times it. The csa "
            f"output still moves while the window runs, and `out` swings with it, so a measurement must wait "
            f"until `out` has settled after the window. In the {length * 1e3:g} ms start-up run at {corner} and "
            f"{temp} C, the interval ends {significant(handover, 2)} us after the ramp and the window "
            f"{significant(window_end, 2)} us after it, where the csa output steps for the last time. From "
            f"{significant(settled, 2)} us on the csa output stays within 5 mV of its final level. The startup "
            f"bench records the csa output but not `out`")
    if cut and short_temps:
        lengths = sorted({length_short for length_short, _ in short.values()})
        text += (f", and its runs at {' and '.join(f'{t} C' for t in short_temps)} end "
                 f"{' or '.join(significant(value, 2) for value in lengths)} us after the ramp, before their "
                 f"windows end, so we have no such time for the cold corners yet.")
    else:
        text += "."
    return text


# process corners at the tester's condition, where make code-ranges reads the ends of the ranges
TESTER_CORNERS = {"tt": "tt", "slow_cold": "slow_tester", "fast_hot": "fast_tester"}


def trim_table(run, ranges_run):
    """The codes that the tester's two readings pick at each corner, and the code ranges at the
    tester's condition from a run of make code-ranges."""
    lines = ["| corner | first reading, codes 8, 8 | second reading | codes | peaking, pt 0 and 15 | "
             "gain, gain 0 and 15 |",
             "|---|---|---|---|---|---|"]
    ranges = {}
    for corner in CORNERS:
        text = read_text(run / "spec" / "trim" / corner / "command.log")
        match = READINGS_LINE.search(text)
        if not match:
            raise DatasheetError(f"the trim bench at {corner} printed no tester readings")
        reading = match.groupdict()
        figures = bench_figures(ranges_run / "spec" / "code_ranges" / TESTER_CORNERS[corner] / "command.log")
        needed = [f"{quantity}_{kind}{code}" for quantity in ("peaking_us", "gain_v_per_fc")
                  for kind in ("pt", "gain") for code in (0, 15)]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise DatasheetError(f"the code ranges at {TESTER_CORNERS[corner]} give no {', '.join(missing)}")
        ranges[corner] = figures
        second = ("same as the first" if reading["second_pt"] == "8" and reading["pt"] == "8"
                  else f"{reading['second_mv']} mV, {reading['second_us']} us at pt {reading['second_pt']}")
        lines.append(
            f"| {corner} | {reading['centre_mv']} mV, {reading['centre_us']} us | {second} | "
            f"pt {reading['pt']}, gain {reading['gain']} | "
            f"{significant(figures['peaking_us_pt0'], 3)} to {significant(figures['peaking_us_pt15'], 3)} us | "
            f"{significant(figures['gain_v_per_fc_gain0'], 3)} to "
            f"{significant(figures['gain_v_per_fc_gain15'], 3)} V/fC |")
    return "\n".join(lines), ranges


def corner_table(corners):
    lines = ["| corner | process | vdd | temperature | resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | "
                     f"{corner['temp']} C | {passives} |")
    return "\n".join(lines)


# code table

def read_code_table(path):
    """nona/code_table.csv: gain and peaking at every pt code and every gain code."""
    table = {"pt": {}, "gain": {}}
    with open_or_fail(path) as stream:
        # its first line names the run that generated it
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        columns = {"kind", "code", "gain_v_per_fc", "peaking_us"}
        if not reader.fieldnames or not columns <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: needs the columns {', '.join(sorted(columns))}")
        for line, record in enumerate(reader, start=2):
            kind = record["kind"]
            if kind not in table:
                raise DatasheetError(f"{path}, line {line}: kind '{kind}' is neither pt nor gain")
            code = int(number(record["code"], f"{path}, line {line}"))
            if code not in CODES or code in table[kind]:
                raise DatasheetError(f"{path}, line {line}: code {record['code']} is out of range or repeated")
            table[kind][code] = (number(record["gain_v_per_fc"], f"{path}, line {line}"),
                                 number(record["peaking_us"], f"{path}, line {line}"))
    for kind, codes in table.items():
        if sorted(codes) != list(CODES):
            raise DatasheetError(f"{path}: the {kind} codes are not 0 to 15 once each")
    return table


# waveforms

def waveform(path):
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"no waveform in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 10:
        raise DatasheetError(f"the waveform in {path} has too few points")
    if not numpy.all(numpy.isfinite(data[:, :2])) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"the waveform in {path} is garbled")
    return data[:, 0], data[:, 1]


def event_time(deck):
    """The charge's arrival, from the stimulus line of the deck that made the waveform."""
    match = re.search(r"^Xstimulus .* t0=(\S+)", read_text(deck), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{deck} has no stimulus with a t0")
    return number(match.group(1), f"{deck}: t0")


def pulses(run):
    """{corner: {charge: (time after the event in us, output above baseline in mV, height, peaking)}}."""
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for charge in PULSE_CHARGES:
            folder = run / "spec" / "linearity" / corner
            time, voltage = waveform(folder / f"bgo{charge}.data")
            start = event_time(folder / f"bgo{charge}.sp")
            try:
                height, peaking = measure.pulse_height(time, voltage, start, 6.5e-6)
            except measure.MeasurementError as error:
                raise DatasheetError(f"{folder}/bgo{charge}.data: {error}") from None
            baseline = float(numpy.mean(voltage[(time >= start - 1e-6) & (time <= start)]))
            found[corner][charge] = ((time - start) * 1e6, (voltage - baseline) * 1e3, height, peaking)
    return found


# curves

STYLES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}


def start_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                            "axes.spines.top": False, "axes.spines.right": False})
    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=rows > 1)
    return figure, axes


def save_figure(figure, path, footer):
    from matplotlib import pyplot
    figure.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": "datasheet/generate.py", "Comment": footer})
    pyplot.close(figure)


def plot_pulses(found, path, footer):
    figure, axes = start_figure()
    for corner in CORNERS:
        for charge in PULSE_CHARGES:
            time, output, _, _ = found[corner][charge]
            shown = (time >= -0.5) & (time <= 6)
            label = f"{charge} e-" if corner == "tt" else None
            axes.plot(time[shown], output[shown], STYLES[corner], color=f"C{PULSE_CHARGES.index(charge)}",
                      linewidth=1.2 if corner == "tt" else 0.8, label=label)
    for corner in CORNERS:
        axes.plot([], [], STYLES[corner], color="0.3", label=corner)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("output above baseline (mV)")
    axes.set_title("BGO pulse at the trimmed codes, 10 pF load")
    axes.legend(ncol=2, loc="upper right", frameon=False)
    save_figure(figure, path, footer)


def plot_enc(values, path, footer):
    figure, axes = start_figure()
    for corner in CORNERS:
        points = sorted((int(conditions["temp"]), value) for name, conditions, _, value, _, _ in values["enc"]
                        if name == corner and "temp" in conditions)
        if not points:
            raise DatasheetError(f"the run has no ENC over temperature at {corner}")
        temps, encs = zip(*points)
        axes.plot(temps, encs, STYLES[corner], marker="o", markersize=4, color=COLOURS[corner], label=corner)
    axes.axhline(300, color="0.2", linewidth=0.8)
    axes.text(-40, 303, "limit 300 e-", fontsize=7, va="bottom")
    axes.axhline(200, color="0.5", linewidth=0.8, linestyle="--")
    axes.text(-40, 203, "stretch 200 e- at tt", fontsize=7, va="bottom", color="0.4")
    axes.set_xlim(-45, 90)
    axes.set_ylim(0, 330)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC after trim, 10 pF detector with its leakage, 1.0 us peaking")
    axes.legend(loc="lower right", frameon=False)
    save_figure(figure, path, footer)


def plot_codes(table, ranges, kind, path, footer):
    figure, (gain_axes, peaking_axes) = start_figure(rows=2)
    codes = list(CODES)
    if table is not None:
        gain_axes.plot(codes, [table[kind][code][0] for code in codes], "-o", markersize=3, color="tab:blue",
                       label="code table, tt")
        peaking_axes.plot(codes, [table[kind][code][1] for code in codes], "-o", markersize=3, color="tab:blue",
                          label="code table, tt")
    for corner in CORNERS:
        figures = ranges[corner]
        for code in (0, 15):
            gain = figures.get(f"gain_v_per_fc_{kind}{code}")
            peaking = figures.get(f"peaking_us_{kind}{code}")
            label = f"code ranges, {corner}" if code == 0 else None
            if gain is None or peaking is None:
                raise DatasheetError(f"the code ranges at {corner} give no {kind} {code} figures")
            gain_axes.plot(code, gain, "s", markersize=4, color=COLOURS[corner], fillstyle="none", label=label)
            peaking_axes.plot(code, peaking, "s", markersize=4, color=COLOURS[corner], fillstyle="none")
    other = "gain" if kind == "pt" else "pt"
    gain_axes.set_ylabel("gain (V/fC)")
    peaking_axes.set_ylabel("peaking (us)")
    peaking_axes.set_xlabel(f"{kind} code, {other} code 8, 27 C and 3.3 V")
    peaking_axes.set_xticks(codes)
    gain_axes.set_title(f"Gain and peaking over the {kind} code")
    gain_axes.legend(fontsize=7, frameon=False, ncol=2)
    save_figure(figure, path, footer)


# area

BLOCKS = ("csa", "csa_bias", "shaper", "follower", "bias")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?!\w)", re.IGNORECASE)


def columns(path, count):
    """Time and count signals from a wrdata file written with wr_singlescale."""
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"no waveform in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != count + 1 or data.shape[0] < 10:
        raise DatasheetError(f"the waveform in {path} has not {count} signals and enough points")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise DatasheetError(f"the waveform in {path} is garbled")
    return data.T


def plot_startup(run, path, footer):
    folder = run / "spec" / "startup" / "slow_cold_temp_-40"
    time, supply, output, bleed = columns(folder / "startup.data", 3)
    ramp = deck_parameter(folder / "run.sp", "ramp")
    figure, (volts, share) = start_figure(rows=2)
    time = (time - ramp) * 1e6
    volts.plot(time, supply, color="0.4", label="vdd")
    volts.plot(time, output, color="tab:blue", label="csa output")
    volts.set_ylabel("V")
    volts.legend(loc="lower right", frameon=False)
    volts.set_title(f"Start-up at slow_cold and -40 C, {supply_ramp(run, 'startup')} supply ramp")
    share.plot(time, bleed * 100, color="tab:orange")
    share.axhspan(98, 102, color="0.85")
    share.set_ylim(0, 120)
    share.set_ylabel("bleed current (% of final)")
    share.set_xlabel("time after the end of the ramp (us)")
    save_figure(figure, path, footer)


def overload_curves(run, comparison=None):
    """{(corner, armed): (time, csa output from its baseline)} of the overload runs, and the corners
    where the comparison's run wrote no curve.

    The sign-off's overload bench runs with the pull-down armed, and `make overload-comparison`
    runs it held off into its own folder. A comparison run that stopped writes no curve, which the
    figure names instead of failing the datasheet.
    """
    curves, missing = {}, []
    for corner in CORNERS:
        curves[corner, True] = columns(run / "spec" / "overload" / corner / "overload.data", 1)
        if comparison is not None:
            path = comparison / "spec" / "overload_comparison" / corner / "overload.data"
            if path.exists():
                curves[corner, False] = columns(path, 1)
            else:
                missing.append(corner)
    return curves, missing


def plot_overload(curves, path, footer):
    figure, axes = start_figure()
    for (corner, armed), (time, output) in curves.items():
        colour, label = ("tab:blue", "with the pull-down") if armed else ("tab:red", "pull-down held off")
        axes.plot((time - 5e-6) * 1e6, output * 1e3, STYLES[corner], color=colour,
                  label=label if corner == "tt" else None)
    for corner in CORNERS:
        axes.plot([], [], STYLES[corner], color="0.3", label=corner)
    axes.set_xscale("symlog", linthresh=10)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("csa output from its baseline (mV)")
    axes.set_title("Recovery from 800000 e-, a hundred times full scale")
    axes.legend(ncol=2, loc="upper left", frameon=False)
    save_figure(figure, path, footer)


def spice_value(text, parameters):
    """A SPICE value or {expression} of the subcircuit's parameters, in SI units."""
    expression = SPICE_NUMBER.sub(
        lambda match: repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)),
        text.strip("{}"))
    try:
        return float(eval(expression, {"__builtins__": {}, "floor": math.floor, "pow": pow}, dict(parameters)))
    except Exception as error:
        raise DatasheetError(f"can't evaluate the SPICE value '{text}': {error}") from None


def read_subcircuits(text):
    """{name: (default parameters, [(instance, model, parameters)])} of a SPICE file's subcircuits."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = (settings, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], nodes[-1], settings))
    return subcircuits


def device_area(subcircuits, name, given=None):
    """Drawn area of a block's devices in um²: MOS gate and diffusions, rppd body, cap_cmim plate."""
    if name not in subcircuits:
        raise DatasheetError(f"no subcircuit {name}")
    defaults, instances = subcircuits[name]
    parameters = {key: spice_value(value, {}) for key, value in defaults.items()}
    parameters.update(given or {})
    total = 0.0
    for instance, model, settings in instances:
        values = {key: spice_value(value, parameters) for key, value in settings.items()}
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            # A device given no junction areas has none in ngspice either (bias_timer's source).
            total += values["w"] * values["l"] + values.get("as", 0) + values.get("ad", 0)
        elif model in ("rppd", "cap_cmim"):
            total += values["w"] * values["l"]
        elif model in subcircuits:
            total += device_area(subcircuits, model, values) / 1e12
        else:
            raise DatasheetError(f"{instance} in {name}: no area for the model {model}")
    return total * 1e12


def core_area(core_run):
    """The drawn core's area in um², from the sign-off run of its own configuration."""
    path = core_run / "report.json"
    try:
        return float(json.loads(read_text(path))["figures"]["csa.area_um2"])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} gives no csa.area_um2: {error}") from None


def area_table(core_area_um2):
    """The drawn core's area, every block's device area, and the channel scaled by the core's ratio."""
    subcircuits = {}
    for block in BLOCKS:
        subcircuits.update(read_subcircuits(read_text(ROOT / "cells" / f"{block}.spice")))
    areas = {block: device_area(subcircuits, block) for block in BLOCKS}
    ratio = core_area_um2 / areas["csa"]
    lines = ["| block | state | device area (um²) | area (um²) |", "|---|---|---|---|"]
    for block in BLOCKS:
        drawn = block == "csa"
        area = f"{core_area_um2:.0f}, drawn" if drawn else f"about {significant(areas[block] * ratio, 2)}"
        lines.append(f"| {block} | {'drawn' if drawn else 'schematic'} | {areas[block]:.0f} | {area} |")
    others = sum(areas[block] for block in BLOCKS if block != "csa")
    total = core_area_um2 + others * ratio
    lines.append(f"| channel | | {sum(areas.values()):.0f} | about {significant(total, 2)} |")
    return "\n".join(lines), ratio, core_area_um2 + others, total


# datasheet

def fill(template, fields):
    def replace(match):
        key = match.group(1)
        if key not in fields:
            raise DatasheetError(f"the template asks for '{key}', which the generator doesn't make")
        return fields[key]
    return re.sub(r"\{\{(\w+)\}\}", replace, template)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder of a signoff run of signoff/nona.toml")
    parser.add_argument("commit", help="the commit that the run was made at")
    parser.add_argument("--made-by", default="run in a work tree",
                        help="how the run was made, for the datasheet's text")
    parser.add_argument("--code-table", type=pathlib.Path,
                        help="gain and peaking of every code at tt (nona/code_table.csv)")
    parser.add_argument("--code-ranges", type=pathlib.Path, default=ROOT / "build" / "code_ranges",
                        help="folder of a run of make code-ranges (default build/code_ranges)")
    parser.add_argument("--overload-comparison", type=pathlib.Path,
                        help="folder of make overload-comparison, the overload runs with the pull-down held off")
    parser.add_argument("--core-run", type=pathlib.Path,
                        help="folder of the same run's signoff/csa.toml (default: csa beside the run)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--figures", type=pathlib.Path, default=ROOT / "doc" / "datasheet")
    options = parser.parse_args(arguments)

    run = options.run
    rows, corners = spec_rows()
    corner_settings = {corner["name"]: corner for corner in corners}
    values = read_values(run)
    statuses = read_statuses(run, rows)
    verdict, report_items = read_report(run)
    table_lines = characteristics(run, rows, corner_settings, values, statuses).splitlines()
    extra_lines, supply_noise = extra_characteristics(run)
    trim_codes, ranges = trim_table(run, options.code_ranges)
    found = pulses(run)
    compared = bgo_against_fast(values, found, corner_settings)
    less, later = bgo_shortfall(compared)
    code_table = read_code_table(options.code_table) if options.code_table else None
    drawn_area = core_area(options.core_run or run.parent / "csa")
    area = area_table(drawn_area)

    # curves
    options.figures.mkdir(parents=True, exist_ok=True)
    source = bench_source(run, "linearity")
    footer = f"datasheet/generate.py, sign-off run at {options.commit}, {source}"
    plot_pulses(found, options.figures / "pulse.png", footer + ", linearity bench")
    plot_enc(values, options.figures / "enc.png", footer + ", enc bench, .noise estimate")
    table_note = "code table and " if code_table else ""
    plot_codes(code_table, ranges, "pt", options.figures / "pt_code.png", footer + f", {table_note}code ranges")
    plot_codes(code_table, ranges, "gain", options.figures / "gain_code.png", footer + f", {table_note}code ranges")
    plot_startup(run, options.figures / "startup.png", footer + ", startup bench")
    curves, missing = overload_curves(run, options.overload_comparison)
    overload_note = ", pull-down held off from make overload-comparison" if options.overload_comparison else ""
    if missing:
        overload_note += f" (no curve at {', '.join(missing)})"
    plot_overload(curves, options.figures / "overload.png", footer + ", overload bench" + overload_note)

    figures_folder = options.figures.resolve().relative_to(options.out.resolve().parent)
    heights = {corner: {charge: found[corner][charge][2] * 1e3 for charge in PULSE_CHARGES} for corner in CORNERS}
    fields = {
        "commit": options.commit,
        "made_by": options.made_by,
        "verdict": verdict,
        "corners": corner_table(corners),
        "characteristics": "\n".join(table_lines + extra_lines
                                     + bgo_lines(compared, bench_source(run, "linearity"))),
        "open_rows": open_rows(rows, statuses, report_items, pending_reasons()),
        "trim_codes": trim_codes,
        "figures": str(figures_folder),
        "pulse_heights": ", ".join(significant(heights["tt"][charge], 3) for charge in PULSE_CHARGES[:-1])
        + f" and {significant(heights['tt'][PULSE_CHARGES[-1]], 3)} mV",
        "supply_noise_typical": significant(supply_noise[TYPICAL], 3),
        "supply_noise_least": significant(min(supply_noise.values()), 3),
        "supply_noise_where": "{} at {} C".format(*min(supply_noise, key=supply_noise.get)),
        "code_table": ("The lines are the code table at tt (`nona/code_table.csv`), and the squares are codes "
                       "0 and 15 at 27 C and 3.3 V at each process corner (`make code-ranges`)."
                       if code_table else
                       "The code table (`nona/code_table.csv`) was not given to this run of the generator, so the "
                       "curves show only codes 0 and 15 at 27 C and 3.3 V at each process corner "
                       "(`make code-ranges`)."),
        "selftest": selftest_text(values),
        "bgo_less": f"{less['tt']:.0f}%",
        "bgo_later": significant(later["tt"], 1),
        "bgo_pulse": bgo_text(compared),
        "startup": startup_text(run, rows, values),
        "after_window": after_window_text(run),
        "overload_note": ("The runs with the pull-down held off come from `make overload-comparison`, "
                          "whose run the overload comparison names."
                          if options.overload_comparison else
                          "All of them run with the pull-down armed, as in the sign-off."),
        "core_area": f"{drawn_area:.0f}",
        "area_table": area[0],
        "area_ratio": f"{area[1]:.2f}",
        "area_least": significant(area[2], 3),
        "area_estimate": significant(area[3] / 1e6, 2),
    }
    options.out.write_text(fill(read_text(TEMPLATE), fields))
    return 0


def selftest_text(values):
    entries = values.get("selftest_charge")
    if not entries:
        return "This run gives no self-test charge."
    numbers = {corner: value for corner, _, _, value, _, _ in entries}
    low = min(numbers, key=numbers.get)
    high = max(numbers, key=numbers.get)
    return (f"In this run it gives {significant(numbers[low])} e- at {low} and {significant(numbers[high])} e- "
            f"at {high}.")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
