"""ENC of the trimmed channel at the corner: .noise at the output over the height of 2000 e-.

ngspice's .noise is an estimate from the small-signal operating point, which we check against
the transient's baseline before trusting it.
"""

import re
import sys

from nona import trim
from testbench import spice
from testbench.measure import (MeasurementError, band_rms, detector_leakage, equivalent_noise_charge,
                          shot_noise_resistance)

CHARGE_E = 2000
BASELINE_TOLERANCE = 5e-3

# white supply noise that alone would add this much ENC sets the port table's limit
SUPPLY_NOISE_ENC = 100

# csa devices whose share of the output noise is printed, by model and gate net
# The extracted core names its devices by number and splits them into fingers, so we find
# them by their gate in whichever csa netlist the run includes.
CONTRIBUTORS = {
    "input": ("sg13_hv_pmos", "in"),
    "bleed": ("sg13_hv_nmos", "vbleed"),
    "load": ("sg13_hv_nmos", "vload"),
}


def csa_devices(netlist_text, model, gate):
    """Instance prefixes of the csa's devices of one model and gate, as the noise summary names them."""
    inside = False
    prefixes = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "csa"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] == model and words[2] == gate:
            prefixes.append(f"xchannel.xcsa.{words[0].lower()}.")
    return prefixes


def main():
    corner = spice.Corner()
    _, _, codes = spice.tester_trim(corner, CHARGE_E)
    print(f"codes pt {codes.pt}, gain {codes.gain}")
    header = corner.header_at()

    # gain at the trimmed codes
    time, voltage = spice.pulse(corner, header, codes.pt, codes.gain, CHARGE_E, "calibration", "gain")
    amplitude, _ = spice.height(time, voltage)
    baseline = voltage[(time > spice.EVENT_TIME - 1e-6) & (time <= spice.EVENT_TIME)].mean()

    # noise with the leakage's shot noise
    rshot = shot_noise_resistance(detector_leakage(corner.temp), corner.temp)
    analysis = """let operating_out = v(out)
let operating_offset = v(xdut.amp) - v(vref)
echo "result operating_out $&operating_out"
echo "result operating_offset $&operating_offset"
noise v(out) Vnoiseinput dec 20 100 100meg 1
let total = onoise_total
echo "result onoise_total $&total"
print all > contributions.txt
ac dec 20 100 100meg
wrdata supply.data mag(v(out))"""
    stimulus = "Vnoiseinput noiseinput 0 dc 0 ac 1\nRnoiseinput noiseinput 0 1 noisy=0"
    deck = spice.channel_deck(header, corner.netlist, codes.pt, codes.gain, stimulus, analysis, rshot=rshot,
                              nodesets=spice.operating_point(corner, header, codes.pt, codes.gain))
    log = spice.run(deck, corner.folder, "noise")
    results = dict(re.findall(r"^result (\S+) (\S+)$", log, re.M))
    try:
        operating_out = float(results["operating_out"])
        operating_offset = float(results["operating_offset"])
        noise = float(results["onoise_total"])
    except (KeyError, ValueError):
        raise spice.SimulationError("the noise run printed no total") from None
    if not abs(operating_offset) < spice.AID_WINDOW:
        raise spice.SimulationError(
            f"the csa output sits {operating_offset * 1e3:.1f} mV from vref, where the operating-point aid still acts")
    if abs(operating_out - baseline) > BASELINE_TOLERANCE:
        raise spice.SimulationError(
            f".noise operating point {operating_out:.4f} V differs from the transient's {baseline:.4f} V")

    enc = equivalent_noise_charge(noise, amplitude, CHARGE_E)
    spice.figure("enc_e", enc)
    spice.figure("noise_uv", noise * 1e6)

    # supply to output transfer over the noise band
    frequency, transfer = spice.read_table(corner.folder / "supply.data")
    volts_per_electron = amplitude / CHARGE_E
    limit = SUPPLY_NOISE_ENC * volts_per_electron / band_rms(frequency, transfer)
    spice.figure("supply_noise_limit_nv", limit * 1e9)

    # shares of the csa's input, bleed and load devices
    # The per-device totals of the OSDI devices come on a scale of their own, so each share is
    # taken against the sum over all devices and not against onoise_total.
    contributions = (corner.folder / "contributions.txt").read_text()
    devices = {name: float(value) for name, value in
               re.findall(r"^onoise_total_n\.(\S+?)\s*=\s*(\S+)$", contributions, re.M)
               if not re.search(r"_(flicker|ib[ds]|idid\w*|ig\w+)$", name)}
    whole = sum(devices.values())
    if not devices or not whole > 0:
        raise spice.SimulationError("the noise summary lists no devices")
    netlist = corner.netlist.read_text()
    for label, (model, gate) in CONTRIBUTORS.items():
        prefixes = csa_devices(netlist, model, gate)
        if not prefixes:
            raise spice.SimulationError(f"the csa netlist has no {model} with its gate on {gate}")
        values = [value for name, value in devices.items()
                  if any(prefix in name.lower() for prefix in prefixes)]
        if len(values) < len(prefixes):
            raise spice.SimulationError(f"the noise summary lacks some of the csa's {label} devices")
        spice.figure(f"share_{label}_pct", sum(values) / whole * 100)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, trim.TrimError) as error:
        print(f"enc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
