"""Records on the Verilog-A model at one corner: the full code tables and the linearity at many charges."""

import concurrent.futures
import dataclasses
import json
import sys

from nona import trim
from testbench import model, spice
from testbench.measure import MeasurementError, best_line_error

CHARGE_E = 2000
CHARGE_FC = CHARGE_E * spice.ELECTRON_CHARGE * 1e15
CODES = range(16)

# 42 charges over the input range, closer together at the small end
LINEARITY_CHARGES_E = (50, 100) + tuple(range(200, 8001, 200))

# two ngspice runs at a time, one thread each
# Decks that share a folder while they run can't be told apart for sharing.
PARALLEL_RUNS = 2
spice.SHARING = False


def main():
    corner = spice.Corner()
    header = corner.header_at()

    # tester trim on the transistors
    _, _, codes = spice.tester_trim(corner, CHARGE_E)
    trimmed = (codes.pt, codes.gain)
    print(f"codes pt {codes.pt}, gain {codes.gain}")

    # model parameters at every code and at the trimmed codes
    table_codes = [(code, trim.CENTRE) for code in CODES] + [(trim.CENTRE, code) for code in CODES]
    found = model.parameters(corner, header, table_codes + [trimmed])
    (corner.folder / "model_parameters.json").write_text(json.dumps(
        {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd, "vref": corner.vref,
         "trimmed": list(trimmed),
         "parameters": [dataclasses.asdict(found[pair]) for pair in dict.fromkeys(table_codes + [trimmed])]},
        indent=1))

    def calibration(pair):
        folder = corner.folder / f"table_pt{pair[0]}_gain{pair[1]}"
        time, voltage = model.model_pulse(found[pair], CHARGE_E, corner, folder, kind="calibration")
        amplitude, peaking = spice.height(time, voltage)
        return amplitude / CHARGE_FC, peaking * 1e6

    def scintillator(charge):
        folder = corner.folder / f"linearity_{charge}"
        time, voltage = model.model_pulse(found[trimmed], charge, corner, folder)
        amplitude, _ = spice.height(time, voltage)
        return amplitude

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        table = dict(zip(dict.fromkeys(table_codes), pool.map(calibration, dict.fromkeys(table_codes))))
        heights = list(pool.map(scintillator, LINEARITY_CHARGES_E))

    # code tables, 2000 e- tester step
    lines = ["kind,code,gain_v_per_fc,peaking_us"]
    for kind in ("pt", "gain"):
        for code in CODES:
            pair = (code, trim.CENTRE) if kind == "pt" else (trim.CENTRE, code)
            gain, peaking = table[pair]
            lines.append(f"{kind},{code},{gain:.6g},{peaking:.6g}")
    (corner.folder / "model_code_table.csv").write_text("\n".join(lines) + "\n")

    # linearity, BGO pulses at the trimmed codes
    lines = ["charge_e,height_mv"] + [f"{charge},{height * 1e3:.6g}"
                                      for charge, height in zip(LINEARITY_CHARGES_E, heights)]
    (corner.folder / "model_linearity.csv").write_text("\n".join(lines) + "\n")

    spice.figure("pt_code", codes.pt)
    spice.figure("gain_code", codes.gain)
    spice.figure("linearity_charges", len(LINEARITY_CHARGES_E))
    spice.figure("error_pct_fs", best_line_error(LINEARITY_CHARGES_E, heights))
    for kind in ("pt", "gain"):
        for code in (0, 15):
            pair = (code, trim.CENTRE) if kind == "pt" else (trim.CENTRE, code)
            spice.figure(f"gain_v_per_fc_{kind}{code}", table[pair][0])
            spice.figure(f"peaking_us_{kind}{code}", table[pair][1])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, trim.TrimError) as error:
        print(f"model records bench failed: {error}", file=sys.stderr)
        sys.exit(1)
