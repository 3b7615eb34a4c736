"""Gain and peaking of every pt code at gain 8 and every gain code at pt 8, or of the codes
given as arguments, at 27 C and 3.3 V."""

import concurrent.futures
import sys

from testbench import spice
from testbench.measure import MeasurementError

CHARGE_E = 2000
CODES = range(16)
CENTRE = 8
CHARGE_FC = CHARGE_E * spice.ELECTRON_CHARGE * 1e15

# two ngspice runs at a time, one thread each
# Decks that share a folder while they run can't be told apart for sharing.
PARALLEL_RUNS = 2
spice.SHARING = False


def measure(corner, header, pt, gain):
    name = f"pt{pt}_gain{gain}"
    time, voltage = spice.pulse(corner, header, pt, gain, CHARGE_E, "calibration", name)
    amplitude, peaking = spice.height(time, voltage)
    return amplitude / CHARGE_FC, peaking * 1e6


def main(arguments):
    corner = spice.Corner()
    header = corner.header_at(temp=27, vdd=3.3)
    # the codes given on the command line, or all of them
    chosen = sorted({int(code) for code in arguments} | {CENTRE}) if arguments else list(CODES)
    if not set(chosen) <= set(CODES):
        raise spice.SimulationError(f"codes run from 0 to 15, not {' '.join(arguments)}")

    # pt codes at gain 8, gain codes at pt 8
    # The centre codes are one run, shared by both halves of the table. The bench reads no
    # table of the trim procedure, since it makes that table.
    codes = sorted({(code, CENTRE) for code in chosen} | {(CENTRE, code) for code in chosen})
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = {pair: pool.submit(measure, corner, header, *pair) for pair in codes}
        results = {pair: run.result() for pair, run in runs.items()}

    for kind in ("pt", "gain"):
        for code in chosen:
            pair = (code, CENTRE) if kind == "pt" else (CENTRE, code)
            gain, peaking = results[pair]
            spice.figure(f"gain_v_per_fc_{kind}{code}", gain, digits=6)
            spice.figure(f"peaking_us_{kind}{code}", peaking, digits=6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"code table bench failed: {error}", file=sys.stderr)
        sys.exit(1)
