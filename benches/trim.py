"""Trim at 27 C and 3.3 V as the tester does, then measure the channel at the corner."""

import sys

from nona import trim
from testbench import spice
from testbench.measure import MeasurementError

CHARGE_E = 2000
CHARGE_FC = CHARGE_E * spice.ELECTRON_CHARGE * 1e15


def measure(corner, header, pt, gain, name):
    time, voltage = spice.pulse(corner, header, pt, gain, CHARGE_E, "calibration", name)
    amplitude, peaking = spice.height(time, voltage)
    return amplitude / CHARGE_FC, peaking * 1e6


def main():
    corner = spice.Corner()
    centre, second, codes = spice.tester_trim(corner, CHARGE_E)
    print(f"tester readings {centre.amplitude_mv:.3f} mV, {centre.peaking_us:.4f} us at the centre codes; "
          f"{second.amplitude_mv:.3f} mV, {second.peaking_us:.4f} us at pt {second.pt}; "
          f"codes pt {codes.pt}, gain {codes.gain}")
    header = corner.header_at()

    # trimmed and centre codes at the corner
    # Where the corner is the tester's own condition, its readings are these runs already.
    tester_condition = corner.temp == 27 and corner.vdd == 3.3
    if tester_condition and codes.gain == trim.CENTRE:
        gain, peaking = second.gain_v_per_fc, second.peaking_us
    else:
        gain, peaking = measure(corner, header, codes.pt, codes.gain, "trimmed")
    if tester_condition:
        untrimmed = centre.gain_v_per_fc
    else:
        untrimmed, _ = measure(corner, header, trim.CENTRE, trim.CENTRE, "centre")
    spice.figure("peaking_us", peaking)
    spice.figure("gain_v_per_fc", gain)
    spice.figure("gain_untrimmed_v_per_fc", untrimmed)
    spice.figure("pt_code", codes.pt)
    spice.figure("gain_code", codes.gain)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
