"""A synthetic lot on the Verilog-A model, trimmed by the production procedure at 27 C and 3.3 V.

Each die sits at one point of the process spread, drawn from a normal distribution whose three
sigma reach the slow and fast corners. Its model parameters are interpolated between those of
the model_records bench at slow_tester, tt and fast_tester. The tester's two readings come from
the model, the procedure gives the codes, and the model at those codes gives the trimmed die.
"""

import argparse
import concurrent.futures
import dataclasses
import json
import pathlib
import random
import sys
import types

from nona import trim
from testbench import model, spice
from testbench.measure import MeasurementError

CORNERS = {-1: "slow_tester", 0: "tt", 1: "fast_tester"}
DIES = 100
SEED = 20261223
SIGMA = 1 / 3
CHARGE_E = 2000
CHARGE_FC = CHARGE_E * spice.ELECTRON_CHARGE * 1e15
TESTER = types.SimpleNamespace(temp=27.0, vdd=3.3, vref=1.2)

# two ngspice runs at a time, one thread each
PARALLEL_RUNS = 2

NUMBERS = [field.name for field in dataclasses.fields(model.Parameters) if field.name not in ("pt", "gain")]


class LotError(RuntimeError):
    """Records that are missing or don't fit together."""


def load(run):
    """Parameters of each code pair at each of the three corners, and the trimmed pair of each."""
    tables, trimmed = {}, {}
    for position, corner in CORNERS.items():
        path = pathlib.Path(run) / "spec" / "model_records" / corner / "model_parameters.json"
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise LotError(f"no parameters of {corner}: {error}") from None
        if (data["temp"], data["vdd"]) != (TESTER.temp, TESTER.vdd):
            raise LotError(f"{corner} was not run at the tester's condition")
        tables[position] = {(entry["pt"], entry["gain"]): entry for entry in data["parameters"]}
        trimmed[position] = tuple(data["trimmed"])
    return tables, trimmed


def interpolated(tables, position, pair):
    """One code pair's parameters at a point of the process spread, between the corners."""
    side = -1 if position < 0 else 1
    weight = abs(position)
    values = {}
    for name in NUMBERS:
        centre = tables[0][pair][name]
        values[name] = centre + weight * (tables[side][pair][name] - centre)
    return values


def die_parameters(tables, position, pt, gain):
    """Parameters at any pt and gain, from the runs of pt at gain 8 and of gain at pt 8.

    The records run each code at the other's centre. At other pairs each parameter takes the
    product of its pt ratio and its gain ratio, which holds where a parameter follows one code.
    """
    centre = interpolated(tables, position, (trim.CENTRE, trim.CENTRE))
    by_pt = interpolated(tables, position, (pt, trim.CENTRE))
    by_gain = interpolated(tables, position, (trim.CENTRE, gain))
    values = {}
    for name in NUMBERS:
        if centre[name] == 0:
            values[name] = by_pt[name] + by_gain[name]
        else:
            values[name] = by_pt[name] * by_gain[name] / centre[name]
    return model.Parameters(pt=pt, gain=gain, **values)


def reading(parameters, folder):
    time, voltage = model.model_pulse(parameters, CHARGE_E, TESTER, folder, kind="calibration")
    amplitude, peaking = spice.height(time, voltage)
    return amplitude * 1e3, peaking * 1e6


def trim_die(tables, number, position, folder):
    """The die's readings, codes and trimmed figures, or the procedure's refusal."""
    row = {"die": number, "position": position}
    folder = folder / f"die{number:03d}"
    amplitude, peaking = reading(die_parameters(tables, position, trim.CENTRE, trim.CENTRE), folder / "centre")
    row.update(centre_mv=amplitude, centre_us=peaking)
    centre = trim.Reading(amplitude_mv=amplitude, peaking_us=peaking, charge_e=CHARGE_E)
    try:
        pt = trim.solve_peaking(centre).pt
        if pt == trim.CENTRE:
            second = centre
        else:
            amplitude, peaking = reading(die_parameters(tables, position, pt, trim.CENTRE), folder / "second")
            second = trim.Reading(amplitude_mv=amplitude, peaking_us=peaking, charge_e=CHARGE_E, pt=pt)
        codes = trim.solve(centre, second)
    except trim.TrimError as error:
        row.update(status=f"refused: {error}")
        return row
    amplitude, peaking = reading(die_parameters(tables, position, codes.pt, codes.gain), folder / "trimmed")
    row.update(status="trimmed", pt=codes.pt, gain=codes.gain, gain_v_per_fc=amplitude * 1e-3 / CHARGE_FC,
               peaking_us=peaking)
    return row


def settled_die(tables, number, position, folder):
    """A die whose model runs fail is kept in the lot as a failure, with its reason."""
    try:
        return trim_die(tables, number, position, folder)
    except (spice.SimulationError, MeasurementError) as error:
        return {"die": number, "position": position, "status": f"model run failed: {error}"}


def composition_check(tables, trimmed, folder):
    """The product rule against the block runs at each corner's own trimmed pair."""
    rows = []
    for position, corner in CORNERS.items():
        pair = trimmed[position]
        actual = model.Parameters(**tables[position][pair])
        composed = die_parameters(tables, position, *pair)
        actual_mv, _ = reading(actual, folder / f"{corner}_actual")
        composed_mv, _ = reading(composed, folder / f"{corner}_composed")
        rows.append((corner, pair, actual_mv, composed_mv, 100 * (composed_mv / actual_mv - 1)))
    return rows


def positions():
    """Fixed-seed process points, the normal distribution cut at the corners."""
    generator = random.Random(SEED)
    drawn = []
    for _ in range(100 * DIES):
        if len(drawn) == DIES:
            return drawn
        position = generator.gauss(0.0, SIGMA)
        if -1 <= position <= 1:
            drawn.append(position)
    raise LotError("too few process points inside the corners")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of the model_records bench (make records)")
    arguments = parser.parse_args(argv)
    run = pathlib.Path(arguments.run)
    try:
        tables, trimmed = load(run)
        folder = run / "lot"
        composition = composition_check(tables, trimmed, folder)
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            rows = list(pool.map(lambda item: settled_die(tables, item[0], item[1], folder),
                                 enumerate(positions(), start=1)))
    except (LotError, spice.SimulationError, MeasurementError) as error:
        print(f"lot: {error}", file=sys.stderr)
        return 1

    # one row a die
    columns = ("die", "position", "centre_mv", "centre_us", "pt", "gain", "gain_v_per_fc", "peaking_us", "status")
    lines = [",".join(columns)]
    for row in rows:
        cells = []
        for name in columns:
            value = row.get(name, "")
            cells.append(f"{value:.6g}" if isinstance(value, float) else str(value).replace(",", ";"))
        lines.append(",".join(cells))
    (run / "lot.csv").write_text("\n".join(lines) + "\n")
    lines = ["corner,pt,gain,block_runs_mv,product_rule_mv,difference_pct"]
    lines += [f"{corner},{pt},{gain},{actual:.6g},{composed:.6g},{difference:.4g}"
              for corner, (pt, gain), actual, composed, difference in composition]
    (run / "lot_product_rule.csv").write_text("\n".join(lines) + "\n")
    done = [row for row in rows if row["status"] == "trimmed"]
    print(f"lot: {len(rows)} dies, {len(done)} trimmed, {len(rows) - len(done)} not; {run / 'lot.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
