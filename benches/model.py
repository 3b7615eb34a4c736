"""The Verilog-A model against the transistors: the 2000 e- BGO pulse at the trimmed codes."""

import sys

from nona import trim
from testbench import model, spice
from testbench.measure import MeasurementError

CHARGE_E = 2000


def main():
    corner = spice.Corner()
    header = corner.header_at()
    centre = (trim.CENTRE, trim.CENTRE)

    # tester trim at 27 C and 3.3 V
    # A die that the procedure refuses still gets its model at the centre codes, and the
    # agreement row then goes unmeasured, so it fails.
    try:
        _, _, codes = spice.tester_trim(corner, CHARGE_E)
        trimmed = (codes.pt, codes.gain)
        print(f"codes pt {codes.pt}, gain {codes.gain}")
    except trim.TrimError as error:
        trimmed = None
        print(f"the trim procedure refuses this die: {error}")

    # model parameters from the block runs
    found = model.parameters(corner, header, [centre] if trimmed is None else [trimmed, centre])

    # model at the centre codes
    time, voltage = model.model_pulse(found[centre], CHARGE_E, corner)
    centre_peak, _ = spice.height(time, voltage)
    spice.figure("centre_peak_mv", centre_peak * 1e3)
    if trimmed is None:
        return 0

    # model and transistors on the same BGO pulse
    for name, value in found[trimmed].figures().items():
        spice.figure(name, value)
    time, voltage = model.model_pulse(found[trimmed], CHARGE_E, corner)
    model_peak, model_peaking = spice.height(time, voltage)
    time, voltage = spice.pulse(corner, header, *trimmed, CHARGE_E, "scintillator", "channel")
    channel_peak, channel_peaking = spice.height(time, voltage)
    spice.figure("model_peak_mv", model_peak * 1e3)
    spice.figure("channel_peak_mv", channel_peak * 1e3)
    spice.figure("model_peaking_us", model_peaking * 1e6)
    spice.figure("channel_peaking_us", channel_peaking * 1e6)
    # signed, and as the row reads it
    spice.figure("peak_difference_pct", 100 * (model_peak / channel_peak - 1))
    spice.figure("peak_error_pct", 100 * abs(model_peak / channel_peak - 1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
