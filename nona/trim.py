"""Production trim of the NONA channel.

The tester injects a known charge through its calibration capacitor with both codes at the
centre, reads the output's height and peaking time, and this procedure returns the two codes.
The peaking-time code scales every shaping resistor and the gain code switches Cs-Rs branches
of equal time constant, so each code is solved from its own reading. The two tables give the
peak and the gain of each code relative to the centre code.
"""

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

# readings outside these bounds are refused as garbled or swapped
AMPLITUDE_RANGE_MV = (0.2, 1200.0)
PEAKING_RANGE_US = (0.4, 2.5)
CHARGE_RANGE_E = (100.0, 20000.0)


# code tables, relative to code 8
# Fitted through codes 0, 8 and 15 of the trim bench's code table at the typical corner. The
# peak moves less than the resistors (0.70 to 1.30) because the reset decay and the csa's rise
# add a part that the pt code does not scale.
def peaking_scale(code):
    return 0.75630 + 0.029040 * code + 0.000178 * code * code


def gain_scale(code):
    return 0.81760 + 0.022606 * code


# The pt code also moves the gain a little, because a shorter shaping time loses more to
# the reset decay. The gain code is solved after the pt code, from the gain it leaves.
def peaking_code_gain(code):
    return 0.95673 + 0.0073737 * code - 0.00024558 * code * code


class TrimError(ValueError):
    """A reading that can't be trimmed, or a die outside the trim range."""


@dataclass(frozen=True)
class Reading:
    amplitude_mv: float
    peaking_us: float
    charge_e: float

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

    @property
    def gain_v_per_fc(self):
        return self.amplitude_mv * 1e-3 / (self.charge_e * ELECTRON_CHARGE_FC)


@dataclass(frozen=True)
class Trim:
    pt: int
    gain: int
    predicted_peaking_us: float
    predicted_gain_v_per_fc: float


def _nearest(target, centre_value, scale):
    """Code whose predicted value lies nearest the target, and that value."""
    predicted = {code: centre_value * scale(code) / scale(CENTRE) for code in CODES}
    code = min(CODES, key=lambda c: (abs(predicted[c] - target), c))
    return code, predicted[code]


def solve(reading, peaking_scale=peaking_scale, gain_scale=gain_scale,
          peaking_code_gain=peaking_code_gain, peaking_tolerance=0.06, gain_tolerance=0.03):
    """Both codes from a reading taken at the centre codes.

    A die whose best code still misses the target by more than the tolerance is refused, because
    it lies outside the trim range.
    """
    if not isinstance(reading, Reading):
        raise TrimError("solve takes a Reading")

    # peaking time
    pt, peaking = _nearest(TARGET_PEAKING_US, reading.peaking_us, peaking_scale)
    if abs(peaking / TARGET_PEAKING_US - 1) > peaking_tolerance:
        raise TrimError(f"peaking time {reading.peaking_us} us lies outside the trim range")

    # gain
    centre_gain = reading.gain_v_per_fc * peaking_code_gain(pt) / peaking_code_gain(CENTRE)
    gain, gain_value = _nearest(TARGET_GAIN_V_PER_FC, centre_gain, gain_scale)
    if abs(gain_value / TARGET_GAIN_V_PER_FC - 1) > gain_tolerance:
        raise TrimError(f"gain {reading.gain_v_per_fc:.4f} V/fC lies outside the trim range")

    return Trim(pt, gain, peaking, gain_value)


FIELDS = ("amplitude_mv", "peaking_us", "charge_e")


def parse_readings(text):
    """Readings of a tester's CSV file, one die a row, with a header naming the three fields."""
    rows = list(csv.reader(io.StringIO(text)))
    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise TrimError("no readings")
    header = [cell.strip() for cell in rows[0]]
    if sorted(header) != sorted(FIELDS):
        raise TrimError(f"header must name {', '.join(FIELDS)}; it reads {', '.join(header)}")
    readings = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TrimError(f"line {number} has {len(row)} fields, the header {len(header)}")
        values = {}
        for name, cell in zip(header, row):
            try:
                values[name] = float(cell)
            except ValueError:
                raise TrimError(f"line {number}: {name} is not a number: {cell.strip()!r}") from None
        readings.append(Reading(**values))
    if not readings:
        raise TrimError("a header but no readings")
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description="NONA trim codes from a tester's readings")
    parser.add_argument("readings", help="CSV file with amplitude_mv, peaking_us and charge_e, or - for stdin")
    arguments = parser.parse_args(argv)
    text = sys.stdin.read() if arguments.readings == "-" else open(arguments.readings).read()
    try:
        readings = parse_readings(text)
        trims = [solve(reading) for reading in readings]
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("pt,gain,predicted_peaking_us,predicted_gain_v_per_fc")
    for trim in trims:
        print(f"{trim.pt},{trim.gain},{trim.predicted_peaking_us:.4f},{trim.predicted_gain_v_per_fc:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
