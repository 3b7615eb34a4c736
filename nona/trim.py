"""Production trim of the NONA channel from two tester readings at 27 C and 3.3 V."""

import argparse
import csv
import functools
import io
import math
import pathlib
import sys
from dataclasses import dataclass

ELECTRON_CHARGE_FC = 1.602176634e-4
CENTRE = 8
CODES = range(16)
KINDS = ("pt", "gain")

TARGET_GAIN_V_PER_FC = 0.1
TARGET_PEAKING_US = 1.0
PEAKING_TOLERANCE = 0.06
GAIN_TOLERANCE = 0.03

# A second reading further than this from its prediction belongs to another die or another
# step. The table holds the typical corner only, but the trim bench's second readings fell
# within 0.6% of their prediction at all three corners, mismatch samples included.
FOLLOW = 0.04

# readings outside these bounds are refused as garbled or swapped
AMPLITUDE_RANGE_MV = (0.2, 1200.0)
PEAKING_RANGE_US = (0.4, 2.5)
CHARGE_RANGE_E = (100.0, 20000.0)

TABLE_PATH = pathlib.Path(__file__).with_name("code_table.csv")
TABLE_FIELDS = ("kind", "code", "gain_v_per_fc", "peaking_us", "gain_scale", "peaking_scale")

# a scale that differs from its row's ratio to the centre by more than this was edited by hand
TABLE_CONSISTENCY = 2e-5


class TrimError(ValueError):
    """A reading that can't be trimmed, a die outside the trim range, or an unusable table."""


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value not in CODES:
        raise TrimError(f"{name} code is not one of 0 to 15: {value!r}")
    return value


# code table
@dataclass(frozen=True)
class CodeTable:
    """Gain and peaking of each pt code at gain 8 and each gain code at pt 8, relative to code 8."""

    gain: dict
    peaking: dict

    def gain_scale(self, kind, code):
        return self.gain[kind][code]

    def peaking_scale(self, kind, code):
        return self.peaking[kind][code]


def parse_table(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(cell.strip() for cell in rows[0]) != TABLE_FIELDS:
        raise TrimError(f"code table header must read {','.join(TABLE_FIELDS)}")

    found = {}
    for row in rows[1:]:
        if len(row) != len(TABLE_FIELDS):
            raise TrimError(f"code table row {','.join(row)} has {len(row)} fields")
        kind, code, *numbers = (cell.strip() for cell in row)
        try:
            code = int(code)
            numbers = [float(number) for number in numbers]
        except ValueError:
            raise TrimError(f"code table row {','.join(row)} is not numeric") from None
        if kind not in KINDS or code not in CODES:
            raise TrimError(f"code table row {','.join(row)} names no pt or gain code")
        if not all(math.isfinite(number) and number > 0 for number in numbers):
            raise TrimError(f"code table row {','.join(row)} holds a value that is not positive")
        if (kind, code) in found:
            raise TrimError(f"code table holds {kind} code {code} twice")
        found[kind, code] = numbers
    missing = [f"{kind} {code}" for kind in KINDS for code in CODES if (kind, code) not in found]
    if missing:
        raise TrimError(f"code table lacks {', '.join(missing)}")

    gain, peaking = {}, {}
    for kind in KINDS:
        centre_gain, centre_peaking, _, _ = found[kind, CENTRE]
        for code in CODES:
            row_gain, row_peaking, gain_scale, peaking_scale = found[kind, code]
            if (abs(gain_scale - row_gain / centre_gain) > TABLE_CONSISTENCY
                    or abs(peaking_scale - row_peaking / centre_peaking) > TABLE_CONSISTENCY):
                raise TrimError(f"code table's scales of {kind} code {code} disagree with its figures")
        gain[kind] = tuple(found[kind, code][2] for code in CODES)
        peaking[kind] = tuple(found[kind, code][3] for code in CODES)

    # Each code must move its own quantity one way, or the nearest code is not unique.
    for name, scales in (("peaking of the pt codes", peaking["pt"]), ("gain of the gain codes", gain["gain"])):
        if any(high <= low for low, high in zip(scales, scales[1:])):
            raise TrimError(f"code table's {name} does not rise with the code")
    return CodeTable(gain, peaking)


@functools.cache
def code_table(path=TABLE_PATH):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"no code table: {error}") from None
    return parse_table(text)


# readings
@dataclass(frozen=True)
class Reading:
    """Height and peaking time of the tester's calibration pulse, at the codes it was read at."""

    amplitude_mv: float
    peaking_us: float
    charge_e: float
    pt: int = CENTRE
    gain: int = CENTRE

    def __post_init__(self):
        for name, bounds in (("amplitude_mv", AMPLITUDE_RANGE_MV),
                             ("peaking_us", PEAKING_RANGE_US),
                             ("charge_e", CHARGE_RANGE_E)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"{name} is not a number: {value!r}")
            low, high = bounds
            if not low <= value <= high:
                raise TrimError(f"{name} = {value} lies outside {low} to {high}; a swapped or garbled reading")
        _code("pt", self.pt)
        _code("gain", self.gain)

    @property
    def gain_v_per_fc(self):
        return self.amplitude_mv * 1e-3 / (self.charge_e * ELECTRON_CHARGE_FC)


@dataclass(frozen=True)
class PeakingTrim:
    pt: int
    predicted_peaking_us: float
    predicted_gain_v_per_fc: float


@dataclass(frozen=True)
class Trim:
    pt: int
    gain: int
    predicted_peaking_us: float
    predicted_gain_v_per_fc: float


def _nearest(target, predicted):
    """Code whose predicted value lies nearest the target; the lower code on a tie."""
    return min(CODES, key=lambda code: (abs(predicted[code] - target), code))


def _checked(reading, what):
    if not isinstance(reading, Reading):
        raise TrimError(f"the {what} reading is missing or is not a Reading")
    return reading


def solve_peaking(centre, table=None):
    """The pt code from the first reading, taken at the centre codes."""
    table = table or code_table()
    _checked(centre, "first")
    if (centre.pt, centre.gain) != (CENTRE, CENTRE):
        raise TrimError(f"the first reading must be taken at pt {CENTRE} and gain {CENTRE}, "
                        f"not at pt {centre.pt} and gain {centre.gain}")
    peaking = [centre.peaking_us * table.peaking_scale("pt", code) for code in CODES]
    pt = _nearest(TARGET_PEAKING_US, peaking)
    if abs(peaking[pt] / TARGET_PEAKING_US - 1) > PEAKING_TOLERANCE:
        raise TrimError(f"peaking time {centre.peaking_us} us at the centre codes lies outside the trim "
                        f"range; pt {pt} would give {peaking[pt]:.3f} us")
    return PeakingTrim(pt, peaking[pt], centre.gain_v_per_fc * table.gain_scale("pt", pt))


def solve(centre, second, table=None):
    """Both codes: pt from the first reading, the gain code from the second.

    The second reading is taken with pt applied and the gain code still at the centre. A die
    whose best gain code still misses the target by more than the tolerance is refused, because
    it lies outside the trim range.
    """
    table = table or code_table()
    peaking = solve_peaking(centre, table)
    _checked(second, "second")

    # second reading at the new pt
    if (second.pt, second.gain) != (peaking.pt, CENTRE):
        raise TrimError(f"the second reading must be taken at pt {peaking.pt} and gain {CENTRE}, "
                        f"not at pt {second.pt} and gain {second.gain}")
    if second.charge_e != centre.charge_e:
        raise TrimError("the two readings were taken with different charges")
    if abs(second.peaking_us / peaking.predicted_peaking_us - 1) > FOLLOW:
        raise TrimError(f"the second reading peaks at {second.peaking_us} us where pt {peaking.pt} "
                        f"should give {peaking.predicted_peaking_us:.3f} us; another die or a swapped reading")
    if abs(second.gain_v_per_fc / peaking.predicted_gain_v_per_fc - 1) > FOLLOW:
        expected = centre.amplitude_mv * table.gain_scale("pt", peaking.pt)
        raise TrimError(f"the second reading's height {second.amplitude_mv} mV lies too far from the "
                        f"{expected:.2f} mV that pt {peaking.pt} should give; another die or a swapped reading")

    # gain code from the gain that pt leaves
    gain = [second.gain_v_per_fc * table.gain_scale("gain", code) for code in CODES]
    code = _nearest(TARGET_GAIN_V_PER_FC, gain)
    if abs(gain[code] / TARGET_GAIN_V_PER_FC - 1) > GAIN_TOLERANCE:
        raise TrimError(f"gain {second.gain_v_per_fc:.4f} V/fC at pt {peaking.pt} lies outside the trim "
                        f"range; gain {code} would give {gain[code]:.4f} V/fC")

    return Trim(peaking.pt, code, second.peaking_us * table.peaking_scale("gain", code), gain[code])


# tester files
FIELDS = ("die", "pt", "gain", "amplitude_mv", "peaking_us", "charge_e")


def parse_readings(text, source="readings", dies=None):
    """Readings of a tester's CSV file, one a row under a header naming the fields, by die.

    Readings already read from other files can be passed in `dies`, and are added to.
    """
    dies = {} if dies is None else dies
    rows = [(number, row) for number, row in enumerate(csv.reader(io.StringIO(text)), start=1)
            if any(cell.strip() for cell in row)]
    if not rows:
        raise TrimError(f"{source}: no readings")
    header = [cell.strip() for cell in rows[0][1]]
    if sorted(header) != sorted(FIELDS):
        raise TrimError(f"{source}: the header must name {', '.join(FIELDS)} once each; "
                        f"it reads {', '.join(header)}")
    if len(rows) == 1:
        raise TrimError(f"{source}: a header but no readings")

    for number, row in rows[1:]:
        where = f"{source} line {number}"
        if len(row) != len(header):
            raise TrimError(f"{where} has {len(row)} fields, the header {len(header)}")
        cells = {name: cell.strip() for name, cell in zip(header, row)}
        die = cells.pop("die")
        if not die:
            raise TrimError(f"{where} names no die")
        values = {}
        for name, cell in cells.items():
            try:
                values[name] = int(cell) if name in ("pt", "gain") else float(cell)
            except ValueError:
                raise TrimError(f"{where}: {name} is not a number: {cell!r}") from None
        try:
            reading = Reading(**values)
        except TrimError as error:
            raise TrimError(f"{where}: {error}") from None

        # one reading a die and code pair
        codes = (reading.pt, reading.gain)
        if codes in dies.setdefault(die, {}):
            raise TrimError(f"{where}: die {die} has a second reading at pt {reading.pt} and gain {reading.gain}")
        dies[die][codes] = reading
    return dies


def first_step(dies):
    """pt of each die, from its reading at the centre codes alone."""
    results = {}
    for die, readings in dies.items():
        if list(readings) != [(CENTRE, CENTRE)]:
            taken = ", ".join(f"pt {pt} and gain {gain}" for pt, gain in readings)
            raise TrimError(f"die {die}: the pt step takes one reading, at pt {CENTRE} and gain {CENTRE}, "
                            f"not at {taken}")
        try:
            results[die] = solve_peaking(readings[CENTRE, CENTRE])
        except TrimError as error:
            raise TrimError(f"die {die}: {error}") from None
    return results


def second_step(dies):
    """Both codes of each die, from its first reading and the second at its pt and gain 8."""
    results = {}
    for die, readings in dies.items():
        try:
            centre = readings.get((CENTRE, CENTRE))
            if centre is None:
                raise TrimError(f"no first reading at pt {CENTRE} and gain {CENTRE}")
            pt = solve_peaking(centre).pt
            others = [codes for codes in readings if codes != (CENTRE, CENTRE)]

            # pt 8 leaves the first reading as the second
            if pt == CENTRE and not others:
                second = centre
            elif len(others) == 1:
                second = readings[others[0]]
            elif not others:
                raise TrimError(f"no second reading; take it at pt {pt} and gain {CENTRE}")
            else:
                raise TrimError(f"{len(readings)} readings, where the procedure takes two")
            results[die] = solve(centre, second)
        except TrimError as error:
            raise TrimError(f"die {die}: {error}") from None
    return results


def _read(path):
    try:
        if path == "-":
            return sys.stdin.read()
        return pathlib.Path(path).read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: can't be read: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nona.trim",
        description="NONA trim codes from the tester's readings of its 2000 e- calibration pulse "
                    "at 27 C and 3.3 V. First read every die at pt 8 and gain 8 and run the pt step. "
                    "Apply each die's pt, read it again at gain 8, and run the gain step on both readings.")
    steps = parser.add_subparsers(dest="step", required=True, metavar="STEP")
    first = steps.add_parser("pt", help="pt code of each die from its first reading")
    first.add_argument("readings", help="CSV file of first readings, or - for stdin")
    second = steps.add_parser("gain", help="both codes of each die from its two readings")
    second.add_argument("readings", nargs="+",
                        help="CSV files that hold both readings of each die between them, or - for stdin")
    arguments = parser.parse_args(argv)

    # every die of every file, before anything is printed
    try:
        code_table()
        dies = {}
        paths = [arguments.readings] if arguments.step == "pt" else arguments.readings
        for path in paths:
            parse_readings(_read(path), path, dies)
        results = first_step(dies) if arguments.step == "pt" else second_step(dies)
    except TrimError as error:
        print(f"trim {arguments.step}: {error}", file=sys.stderr)
        return 1

    if arguments.step == "pt":
        print("die,pt,predicted_peaking_us")
        for die, result in results.items():
            print(f"{die},{result.pt},{result.predicted_peaking_us:.4f}")
    else:
        print("die,pt,gain,predicted_peaking_us,predicted_gain_v_per_fc")
        for die, result in results.items():
            print(f"{die},{result.pt},{result.gain},{result.predicted_peaking_us:.4f},"
                  f"{result.predicted_gain_v_per_fc:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
