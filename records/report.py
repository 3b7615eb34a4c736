"""doc/records.md from the records that `make records` ran on the Verilog-A model."""

import argparse
import csv
import pathlib
import re
import statistics
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_tester", "fast_tester")
CONDITIONS = {
    "tt": "tt, 3.3 V, 27 C",
    "slow_cold": "ss, wcs, 2.7 V, -40 C",
    "fast_hot": "ff, bcs, 3.6 V, 85 C",
    "slow_tester": "ss, wcs, 3.3 V, 27 C",
    "fast_tester": "ff, bcs, 3.3 V, 27 C",
}
CODES = range(16)

# the specification's limits that the records are read against
LINEARITY_MAX_PCT = 1.0
GAIN_RANGE = (0.097, 0.103)
PEAKING_RANGE = (0.94, 1.06)

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_csv(path):
    with open(path, newline="") as stream:
        return [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]


def corner_records(run, corner):
    """Figures and tables of one corner, or the reason it has none."""
    folder = run / "spec" / "model_records" / corner
    log = folder / "command.log"
    if not log.exists():
        return {"failure": "the bench did not run"}
    text = log.read_text()
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    try:
        table = read_csv(folder / "model_code_table.csv")
        linearity = read_csv(folder / "model_linearity.csv")
    except OSError:
        failed = [line for line in text.splitlines() if "failed" in line or "Error" in line]
        return {"failure": failed[-1] if failed else "no tables were written"}
    codes = {(row["kind"], int(row["code"])): (float(row["gain_v_per_fc"]), float(row["peaking_us"]))
             for row in table}
    return {"figures": figures, "codes": codes, "linearity": linearity}


def code_tables(records, corners):
    lines = []
    for kind, other in (("pt", "gain"), ("gain", "pt")):
        lines += [f"### {kind} code, {other} at 8", "",
                  "Gain in V/fC and peaking in us for a 2000 e- tester step, at each corner's own supply and temperature.", "",
                  "| code | " + " | ".join(f"{corner} gain | {corner} peaking" for corner in corners) + " |",
                  "| --- |" + " --- | --- |" * len(corners)]
        for code in CODES:
            cells = []
            for corner in corners:
                gain, peaking = records[corner]["codes"][kind, code]
                cells.append(f"{gain:.4f} | {peaking:.3f}")
            lines.append(f"| {code} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def transistor_comparison(records):
    """The model's code table at tt against the channel's, which the trim procedure uses."""
    path = ROOT / "nona" / "code_table.csv"
    rows = read_csv(path)
    channel = {(row["kind"], int(row["code"])): (float(row["gain_v_per_fc"]), float(row["peaking_us"])) for row in rows}
    model = records["tt"]["codes"]
    gain_errors = [100 * (model[key][0] / channel[key][0] - 1) for key in channel]
    peaking_errors = [100 * (model[key][1] / channel[key][1] - 1) for key in channel]
    return [
        "### Model against the transistors at tt",
        "",
        "The trim procedure's own table (nona/code_table.csv) comes from the channel's transistors at tt "
        "with the same 2000 e- step. Over its 32 rows the model's gain differs from it by "
        f"{min(gain_errors):+.2f} to {max(gain_errors):+.2f}% and its peaking time by "
        f"{min(peaking_errors):+.2f} to {max(peaking_errors):+.2f}%.",
        "",
    ]


def spread(values, digits):
    return (f"{min(values):.{digits}f} | {statistics.mean(values):.{digits}f} | {max(values):.{digits}f} | "
            f"{statistics.stdev(values):.{digits}f}")


def lot_section(run, status):
    lines = ["## Synthetic lot", ""]
    if status != 0 or not (run / "lot.csv").exists():
        return lines + [f"The lot did not run (records/lot.py exited {status}; its log is build/records_lot.log).", ""]
    rows = read_csv(run / "lot.csv")
    trimmed = [row for row in rows if row["status"] == "trimmed"]
    # refused by the procedure, or a model run that failed
    refused = [row for row in rows if row["status"] != "trimmed"]
    gains = [float(row["gain_v_per_fc"]) for row in trimmed]
    peakings = [float(row["peaking_us"]) for row in trimmed]
    gain_misses = [g for g in gains if not GAIN_RANGE[0] <= g <= GAIN_RANGE[1]]
    peaking_misses = [p for p in peakings if not PEAKING_RANGE[0] <= p <= PEAKING_RANGE[1]]
    pts = sorted({int(row["pt"]) for row in trimmed})
    gain_codes = sorted({int(row["gain"]) for row in trimmed})
    lines += [
        f"The lot has {len(rows)} dies. Each sits at one point of the process spread, drawn with a fixed seed "
        "from a normal distribution whose three sigma reach the slow and fast corners, and cut there. "
        "Its model parameters are interpolated between those of slow_tester, tt and fast_tester, so "
        "transistors and passives move together. The tester's two readings come from the model at 27 C "
        "and 3.3 V, the production procedure (nona/trim.py) gives the codes, and the model at those codes "
        "gives the trimmed die, at the same condition.",
        "",
        f"{len(trimmed)} dies were trimmed and {len(refused)} were not. The codes span pt {pts[0]} to {pts[-1]} "
        f"and gain {gain_codes[0]} to {gain_codes[-1]}." if trimmed else f"No die was trimmed, and {len(refused)} were not.",
        "",
    ]
    if trimmed:
        lines += [
            "| after trim | min | mean | max | standard deviation | outside the specification's range |",
            "| --- | --- | --- | --- | --- | --- |",
            f"| gain, V/fC | {spread(gains, 5)} | {len(gain_misses)} of {len(gains)} |",
            f"| peaking, us | {spread(peakings, 4)} | {len(peaking_misses)} of {len(peakings)} |",
            "",
        ]
    for row in refused:
        lines.append(f"- die {row['die']}: {row['status']}")
    if refused:
        lines.append("")

    # the product rule
    rule = read_csv(run / "lot_product_rule.csv")
    lines += [
        "The records run each pt code at gain 8 and each gain code at pt 8. At any other pair the lot "
        "takes each parameter as the product of its pt ratio and its gain ratio. At each corner's own "
        "trimmed pair, where the records also ran the block runs, the two give these 2000 e- heights:",
        "",
        "| corner | pt | gain | block runs, mV | product rule, mV | difference |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for row in rule:
        lines.append(f"| {row['corner']} | {row['pt']} | {row['gain']} | {float(row['block_runs_mv']):.3f} | "
                     f"{float(row['product_rule_mv']):.3f} | {float(row['difference_pct']):+.2f}% |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("status", type=int, help="exit status of the signoff sim run")
    parser.add_argument("lot_status", type=int, help="exit status of records/lot.py")
    parser.add_argument("commit")
    arguments = parser.parse_args(argv)
    run = arguments.run

    records = {corner: corner_records(run, corner) for corner in CORNERS}
    done = [corner for corner in CORNERS if "failure" not in records[corner]]
    lines = [
        "# Records on the model",
        "",
        "Generated by `make records` (records/report.py) from `signoff sim records/records.toml model_records` "
        f"at commit {arguments.commit}, which exited {arguments.status}, and from records/lot.py. Edit the "
        "generators, not this file. Every figure here comes from the Verilog-A model (model/nona.va), whose "
        "parameters the bench takes from block runs at each corner, with the extracted csa core and the "
        "other blocks as schematics. The codes of each corner are those that the production procedure gives "
        "from the transistor channel's two readings at 27 C and 3.3 V.",
        "",
        "| corner | condition | trimmed codes | linearity charges | largest deviation from the best line | state |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for corner in CORNERS:
        record = records[corner]
        if "failure" in record:
            lines.append(f"| {corner} | {CONDITIONS[corner]} | | | | failed: {record['failure']} |")
            continue
        figures = record["figures"]
        error = figures["error_pct_fs"]
        state = "within 1% of full scale" if error <= LINEARITY_MAX_PCT else "over 1% of full scale"
        lines.append(f"| {corner} | {CONDITIONS[corner]} | pt {figures['pt_code']:.0f}, gain {figures['gain_code']:.0f} | "
                     f"{figures['linearity_charges']:.0f}, 50 to 8000 e- | {error:.3f}% of full scale | {state} |")
    lines += ["", "The linearity runs take BGO pulses at the trimmed codes at each corner's own supply and temperature. "
              "The heights are in model_linearity.csv of each corner's run folder.", "",
              "## Code tables", ""]
    if done:
        lines += code_tables(records, done)
    if "tt" in done:
        lines += transistor_comparison(records)
    lines += lot_section(run, arguments.lot_status)
    print("\n".join(lines).rstrip() + "\n", end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
