import math

import numpy
import pytest

from testbench import measure

TAU = 1e-6
START = 5e-6


def crrc(height, tau=TAU, start=START, stop=12e-6, points=1200):
    """CR-RC step response: height * (t/tau) * exp(1 - t/tau), peaking at tau."""
    time = numpy.linspace(0, stop, points)
    x = numpy.clip(time - start, 0, None) / tau
    return time, 0.8 + height * x * numpy.exp(1 - x)


def test_known_pulse():
    time, voltage = crrc(0.032)
    height, peaking = measure.pulse_height(time, voltage, START, 6e-6)
    assert height == pytest.approx(0.032, rel=1e-3)
    assert peaking == pytest.approx(TAU, rel=1e-2)


def test_height_and_time_scale():
    time, voltage = crrc(0.064, tau=0.5e-6)
    height, peaking = measure.pulse_height(time, voltage, START, 6e-6)
    assert height == pytest.approx(0.064, rel=1e-3)
    assert peaking == pytest.approx(0.5e-6, rel=2e-2)


def test_negative_pulse_is_refused():
    time, voltage = crrc(-0.032)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_height(time, voltage, START, 6e-6)


def test_peak_on_window_edge_is_refused():
    time, voltage = crrc(0.032, tau=3e-6)
    with pytest.raises(measure.MeasurementError, match="edge"):
        measure.pulse_height(time, voltage, START, 2e-6)


@pytest.mark.parametrize("damage", ["nan", "short", "unequal", "backwards", "outside"])
def test_damaged_waveform_is_refused(damage):
    time, voltage = crrc(0.032)
    start = START
    if damage == "nan":
        voltage[600] = numpy.nan
    elif damage == "short":
        time, voltage = time[:5], voltage[:5]
    elif damage == "unequal":
        voltage = voltage[:-1]
    elif damage == "backwards":
        time = time[::-1]
    elif damage == "outside":
        start = 11e-6
    with pytest.raises(measure.MeasurementError):
        measure.pulse_height(time, voltage, start, 6e-6)


def test_straight_line_has_no_error():
    charges = [500, 2000, 4000, 8000]
    assert measure.best_line_error(charges, [2e-6 * q + 0.1 for q in charges]) == pytest.approx(0, abs=1e-9)


def test_known_line_error():
    # a bump of 0.04 in the middle point of 0, 1, 2 on a line of slope 1:
    # the best line is 1x + 0.0133 and the middle point lies 0.0267 above it, full scale 2.0133
    error = measure.best_line_error([0, 1, 2], [0, 1.04, 2])
    assert error == pytest.approx(0.02666667 / 2.01333333 * 100, rel=1e-6)


def test_line_error_does_not_depend_on_order():
    charges = [500, 2000, 4000, 6000, 8000]
    heights = [0.008, 0.0322, 0.0641, 0.0955, 0.128]
    forward = measure.best_line_error(charges, heights)
    backward = measure.best_line_error(charges[::-1], heights[::-1])
    assert forward == pytest.approx(backward)
    # the worst point is picked wherever it stands
    bumped_low = list(heights)
    bumped_low[1] += 0.002
    bumped_high = list(heights)
    bumped_high[3] += 0.002
    assert measure.best_line_error(charges, bumped_low) > forward
    assert measure.best_line_error(charges, bumped_high) > forward


@pytest.mark.parametrize("charges,heights", [
    ([1, 2], [1, 2]),
    ([1, 2, 2], [1, 2, 3]),
    ([1, 2, 3], [3, 2, 1]),
    ([1, 2, float("nan")], [1, 2, 3]),
    ([1, 2, 3], [1, 2]),
])
def test_bad_linearity_input_fails(charges, heights):
    with pytest.raises(measure.MeasurementError):
        measure.best_line_error(charges, heights)


def test_enc_known_answer():
    # 1 mV rms of noise where 2000 e- give 32 mV is 62.5 e-
    assert measure.equivalent_noise_charge(1e-3, 32e-3, 2000) == pytest.approx(62.5)
    assert measure.equivalent_noise_charge(2e-3, 32e-3, 2000) == pytest.approx(125)


@pytest.mark.parametrize("values", [(-1e-3, 0.032, 2000), (1e-3, 0, 2000), (float("nan"), 0.032, 2000),
                                    (1e-3, -0.032, 2000), ("1e-3", 0.032, 2000)])
def test_bad_enc_input_fails(values):
    with pytest.raises(measure.MeasurementError):
        measure.equivalent_noise_charge(*values)


def test_shot_noise_resistance():
    # 4kT/R = 2qI
    resistance = measure.shot_noise_resistance(200e-12, 27)
    kelvin = 300.15
    assert 4 * 1.380649e-23 * kelvin / resistance == pytest.approx(2 * 1.602176634e-19 * 200e-12)
    with pytest.raises(measure.MeasurementError):
        measure.shot_noise_resistance(0, 27)


def test_detector_leakage():
    assert measure.detector_leakage(27) == pytest.approx(200e-12)
    assert measure.detector_leakage(85) == pytest.approx(1e-9)
    assert measure.detector_leakage(-40) == pytest.approx(31e-12, rel=0.02)


def test_band_rms_of_a_single_pole():
    # the integral of 1/(1 + (f/fc)^2) from 0 to 100 fc is fc*atan(100)
    corner = 1e5
    frequency = numpy.geomspace(1, 100 * corner, 4000)
    magnitude = 1 / numpy.sqrt(1 + (frequency / corner) ** 2)
    expected = math.sqrt(corner * math.atan(100))
    assert measure.band_rms(frequency, magnitude) == pytest.approx(expected, rel=1e-3)
    assert measure.band_rms(frequency, 2 * magnitude) == pytest.approx(2 * expected, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_damaged_spectrum_fails(damage):
    frequency = numpy.geomspace(1, 1e6, 100)
    magnitude = numpy.ones(100)
    if damage == "nan":
        magnitude[5] = numpy.nan
    elif damage == "backwards":
        frequency = frequency[::-1]
    else:
        frequency, magnitude = frequency[:3], magnitude[:3]
    with pytest.raises(measure.MeasurementError):
        measure.band_rms(frequency, magnitude)
