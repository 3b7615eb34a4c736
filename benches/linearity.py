"""Deviation from the best straight line over 0 to 8000 e- of BGO pulses, trimmed codes."""

import sys

from nona import trim
from testbench import spice
from testbench.measure import MeasurementError, best_line_error

CHARGES_E = (500, 2000, 4000, 6000, 8000)


def main():
    corner = spice.Corner()
    _, _, codes = spice.tester_trim(corner)
    print(f"codes pt {codes.pt}, gain {codes.gain}")
    header = corner.header_at()

    heights = []
    for charge in CHARGES_E:
        time, voltage = spice.pulse(corner, header, codes.pt, codes.gain, charge, "scintillator", f"bgo{charge}")
        amplitude, _ = spice.height(time, voltage)
        print(f"{charge} e- gives {amplitude * 1e3:.3f} mV")
        heights.append(amplitude)

    spice.figure("error_pct_fs", best_line_error(CHARGES_E, heights))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, trim.TrimError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
