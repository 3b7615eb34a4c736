"""Production trim of the NONA channel from two tester readings at 27 C and 3.3 V."""

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass

ELECTRON_CHARGE_FC = 1.602176634e-4
CENTRE = 8
CODES = range(16)

TARGET_GAIN_V_PER_FC = 0.1
TARGET_PEAKING_US = 1.0
PEAKING_TOLERANCE = 0.06
GAIN_TOLERANCE = 0.03

# A second reading further than these from the first belongs to another die or another step.
# The pt table misses the carry from 7 to 8 by about 2%, and pt moves the gain by up to 4%.
FOLLOW_PEAKING = 0.05
FOLLOW_GAIN = 0.06

# readings outside these bounds are refused as garbled or swapped
AMPLITUDE_RANGE_MV = (0.2, 1200.0)
PEAKING_RANGE_US = (0.4, 2.5)
CHARGE_RANGE_E = (100.0, 20000.0)


# code tables, relative to code 8
# Fitted through codes 0, 8 and 15 of the trim bench's code table at the typical corner. The
# peak moves less than the resistors (0.70 to 1.30) because the reset decay and the csa's rise
# add a part that the pt code does not scale. The pt code's own effect on the gain needs no
# table, since the gain code is solved from a reading taken at the new pt.
def peaking_scale(code):
    return 0.75630 + 0.029040 * code + 0.000178 * code * code


def gain_scale(code):
    return 0.81760 + 0.022606 * code


class TrimError(ValueError):
    """A reading that can't be trimmed, or a die outside the trim range."""


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value not in CODES:
        raise TrimError(f"{name} code is not one of 0 to 15: {value!r}")
    return value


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


@dataclass(frozen=True)
class Trim:
    pt: int
    gain: int
    predicted_peaking_us: float
    predicted_gain_v_per_fc: float


def _nearest(target, value, code_now, scale):
    """Code whose predicted value lies nearest the target, and that value."""
    predicted = {code: value * scale(code) / scale(code_now) for code in CODES}
    code = min(CODES, key=lambda c: (abs(predicted[c] - target), c))
    return code, predicted[code]


def _checked(reading, what):
    if not isinstance(reading, Reading):
        raise TrimError(f"the {what} reading is missing or is not a Reading")
    return reading


def solve_peaking(centre, peaking_scale=peaking_scale):
    """The pt code from the first reading, taken at the centre codes."""
    _checked(centre, "first")
    if (centre.pt, centre.gain) != (CENTRE, CENTRE):
        raise TrimError(f"the first reading must be taken at pt {CENTRE} and gain {CENTRE}, "
                        f"not at pt {centre.pt} and gain {centre.gain}")
    pt, peaking = _nearest(TARGET_PEAKING_US, centre.peaking_us, CENTRE, peaking_scale)
    if abs(peaking / TARGET_PEAKING_US - 1) > PEAKING_TOLERANCE:
        raise TrimError(f"peaking time {centre.peaking_us} us lies outside the trim range")
    return PeakingTrim(pt, peaking)


def solve(centre, second, peaking_scale=peaking_scale, gain_scale=gain_scale):
    """Both codes: pt from the first reading, the gain code from the second.

    The second reading is taken with pt applied and the gain code still at the centre. A die
    whose best gain code still misses the target by more than the tolerance is refused, because
    it lies outside the trim range.
    """
    peaking = solve_peaking(centre, peaking_scale)
    _checked(second, "second")

    # second reading at the new pt
    if (second.pt, second.gain) != (peaking.pt, CENTRE):
        raise TrimError(f"the second reading must be taken at pt {peaking.pt} and gain {CENTRE}, "
                        f"not at pt {second.pt} and gain {second.gain}")
    if second.charge_e != centre.charge_e:
        raise TrimError("the two readings were taken with different charges")
    if abs(second.peaking_us / peaking.predicted_peaking_us - 1) > FOLLOW_PEAKING:
        raise TrimError(f"the second reading peaks at {second.peaking_us} us where pt {peaking.pt} "
                        f"should give {peaking.predicted_peaking_us:.3f} us; another die or a swapped reading")
    if abs(second.amplitude_mv / centre.amplitude_mv - 1) > FOLLOW_GAIN:
        raise TrimError(f"the second reading's height {second.amplitude_mv} mV lies too far from the first's "
                        f"{centre.amplitude_mv} mV; another die or a swapped reading")

    # gain code from the gain that pt leaves
    gain, gain_value = _nearest(TARGET_GAIN_V_PER_FC, second.gain_v_per_fc, CENTRE, gain_scale)
    if abs(gain_value / TARGET_GAIN_V_PER_FC - 1) > GAIN_TOLERANCE:
        raise TrimError(f"gain {second.gain_v_per_fc:.4f} V/fC lies outside the trim range")

    return Trim(peaking.pt, gain, second.peaking_us, gain_value)


# tester files
FIELDS = ("die", "pt", "gain", "amplitude_mv", "peaking_us", "charge_e")


def parse_readings(text):
    """Readings of a tester's CSV file, one a row, with a header naming the fields, by die."""
    rows = [row for row in csv.reader(io.StringIO(text)) if any(cell.strip() for cell in row)]
    if not rows:
        raise TrimError("no readings")
    header = [cell.strip() for cell in rows[0]]
    if sorted(header) != sorted(FIELDS):
        raise TrimError(f"header must name {', '.join(FIELDS)}; it reads {', '.join(header)}")

    dies = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TrimError(f"line {number} has {len(row)} fields, the header {len(header)}")
        cells = {name: cell.strip() for name, cell in zip(header, row)}
        die = cells.pop("die")
        if not die:
            raise TrimError(f"line {number} names no die")
        values = {}
        for name, cell in cells.items():
            try:
                values[name] = int(cell) if name in ("pt", "gain") else float(cell)
            except ValueError:
                raise TrimError(f"line {number}: {name} is not a number: {cell!r}") from None
        reading = Reading(**values)

        # one reading a die and code pair
        codes = (reading.pt, reading.gain)
        if codes in dies.setdefault(die, {}):
            raise TrimError(f"line {number}: die {die} has two readings at pt {reading.pt} and gain {reading.gain}")
        dies[die][codes] = reading
    if not dies:
        raise TrimError("a header but no readings")
    return dies


def trim_file(text):
    """Codes of each die in a file: pt alone where a die has one reading, both where it has two."""
    results = {}
    for die, readings in parse_readings(text).items():
        centre = readings.get((CENTRE, CENTRE))
        if centre is None:
            raise TrimError(f"die {die} has no reading at the centre codes")
        peaking = solve_peaking(centre)
        if len(readings) == 1:
            # pt 8 needs no second reading, since the first was taken at the same codes
            second = centre if peaking.pt == CENTRE else None
        elif len(readings) == 2:
            second, = (reading for codes, reading in readings.items() if codes != (CENTRE, CENTRE))
        else:
            raise TrimError(f"die {die} has {len(readings)} readings; the procedure takes two")
        if second is None:
            results[die] = peaking
        else:
            results[die] = solve(centre, second)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="NONA trim codes from a tester's readings. A die with its centre reading alone "
                    "gets its pt code; apply it, read again at gain 8, and the file with both "
                    "readings gives both codes.")
    parser.add_argument("readings", help="CSV file with die, pt, gain, amplitude_mv, peaking_us and charge_e, or - for stdin")
    arguments = parser.parse_args(argv)
    try:
        text = sys.stdin.read() if arguments.readings == "-" else open(arguments.readings).read()
        results = trim_file(text)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("die,pt,gain,predicted_peaking_us,predicted_gain_v_per_fc")
    for die, result in results.items():
        if isinstance(result, Trim):
            print(f"{die},{result.pt},{result.gain},{result.predicted_peaking_us:.4f},{result.predicted_gain_v_per_fc:.5f}")
        else:
            print(f"{die},{result.pt},,{result.predicted_peaking_us:.4f},")
    return 0


if __name__ == "__main__":
    sys.exit(main())
