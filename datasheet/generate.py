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
    "startup_slow_ramp": "Start-up after a 1 ms supply ramp",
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
        text += " at " + ", ".join(str(t) for t in temps[:-1]) + (" and " if len(temps) > 1 else "") \
            + f"{temps[-1]} C"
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
    folder = run / "spec" / "startup" / "slow_cold_temp_-40.0"
    time, supply, output, bleed = columns(folder / "startup.data", 3)
    found = re.search(r"^\.param ramp=(\S+)", read_text(folder / "run.sp"), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{folder / 'run.sp'} sets no ramp")
    ramp = spice_value(found.group(1), {})
    figure, (volts, share) = start_figure(rows=2)
    time = (time - ramp) * 1e6
    volts.plot(time, supply, color="0.4", label="vdd")
    volts.plot(time, output, color="tab:blue", label="csa output")
    volts.set_ylabel("V")
    volts.legend(loc="lower right", frameon=False)
    volts.set_title("Start-up at slow_cold and -40 C, 10 us supply ramp")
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
            total += values["w"] * values["l"] + values["as"] + values["ad"]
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
        "characteristics": "\n".join(table_lines + extra_lines),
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
