"""The bench detector's shot-noise branch against the known answer of a noiseless CR-RC."""

import math
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from testbench import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TAU = 1e-6
CHARGE_E = 2000
CHARGE = CHARGE_E * measure.ELECTRON_CHARGE

# ideal charge amplifier and CR-RC of 1 us, every resistor noiseless
CHANNEL = f"""
.include {ROOT / 'benches' / 'fixture.spice'}
Xdetector in 0 detector rshot={{rshot}}
Eamplifier amp 0 0 in 1e5
Cfeedback amp in 50f
Rfeedback amp in 1g noisy=0
Cdifferentiator amp high 1n
Rdifferentiator high 0 1k noisy=0
Ebuffer buffered 0 0 high 1
Rintegrator buffered out 1k noisy=0
Cintegrator out 0 1n
"""


def ngspice(tmp_path, name, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("temperature", [27, 85])
def test_shot_noise_of_the_leakage(tmp_path, temperature):
    leakage = measure.detector_leakage(temperature)
    rshot = measure.shot_noise_resistance(leakage, temperature)

    # height of 2000 e- from the tester's calibration step
    ngspice(tmp_path, "height", f""".param rshot={rshot:.6g}
.temp {temperature}
{CHANNEL}
Xcalibration in calibration step={CHARGE / 1e-12:.6g} t0=5u
.control
tran 10n 12u
wrdata height.data v(out)
.endc""")
    data = numpy.loadtxt(tmp_path / "height.data")
    height, peaking = measure.pulse_height(data[:, 0], data[:, 1], 5e-6, 6e-6)
    assert peaking == pytest.approx(TAU, rel=0.03)

    # output noise
    log = ngspice(tmp_path, "noise", f""".param rshot={rshot:.6g}
.temp {temperature}
{CHANNEL}
Vinput source 0 dc 0 ac 1
Rinput source 0 1 noisy=0
.control
noise v(out) Vinput dec 20 100 100meg
setplot noise2
let total = onoise_total
echo "result $&total"
.endc""")
    noise = float(re.search(r"^result (\S+)$", log, re.M).group(1))
    enc = measure.equivalent_noise_charge(noise, height, CHARGE_E)

    # parallel noise of a CR-RC: ENC^2 = (e^2/8) * 2qI * tau / q^2
    expected = math.sqrt(math.e**2 / 8 * 2 * leakage * TAU / measure.ELECTRON_CHARGE)
    assert enc == pytest.approx(expected, rel=0.03)
    if temperature == 27:
        assert enc == pytest.approx(48, rel=0.03)


def test_silent_branch_by_default(tmp_path):
    log = ngspice(tmp_path, "silent", f""".param rshot=1e18
{CHANNEL.replace('rshot={rshot}', '')}
Vinput source 0 dc 0 ac 1
Rinput source 0 1 noisy=0
.control
noise v(out) Vinput dec 20 100 100meg
setplot noise2
let total = onoise_total
echo "result $&total"
.endc""")
    noise = float(re.search(r"^result (\S+)$", log, re.M).group(1))
    assert noise < 1e-7
