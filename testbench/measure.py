"""Waveform and noise measurements of the NONA testbenches."""

import math

import numpy


ELECTRON_CHARGE = 1.602176634e-19


class MeasurementError(ValueError):
    """A waveform or reading that gives no trustworthy figure."""


def _checked_waveform(time, voltage):
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 10:
        raise MeasurementError("waveform needs two equal columns of at least 10 points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(voltage))):
        raise MeasurementError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("waveform time does not increase")
    return time, voltage


def pulse_height(time, voltage, start, window, baseline_span=1e-6):
    """Height of a positive pulse that starts at `start`, and its peak's delay after `start`.

    The baseline is the mean over `baseline_span` before the start. The peak must lie inside the
    window, not on its edge, so a pulse that is still rising or falling at the edge is refused.
    """
    time, voltage = _checked_waveform(time, voltage)
    if not time[0] <= start - baseline_span or not start + window <= time[-1]:
        raise MeasurementError("pulse window lies outside the waveform")

    # baseline
    before = (time >= start - baseline_span) & (time <= start)
    if numpy.count_nonzero(before) < 3:
        raise MeasurementError("too few points before the pulse for a baseline")
    baseline = float(numpy.mean(voltage[before]))

    # peak inside the window
    inside = numpy.nonzero((time > start) & (time <= start + window))[0]
    if inside.size < 5:
        raise MeasurementError("too few points inside the pulse window")
    top = inside[numpy.argmax(voltage[inside])]
    if top in (inside[0], inside[-1]):
        raise MeasurementError("the largest value sits on the window's edge")

    # parabola through the three points around the top
    t = time[top - 1:top + 2]
    v = voltage[top - 1:top + 2]
    a, b, c = numpy.polyfit(t - t[1], v, 2)
    if a < 0:
        offset = -b / (2 * a)
        peak = c - b * b / (4 * a)
        peak_time = t[1] + offset
    else:
        peak = voltage[top]
        peak_time = time[top]

    height = float(peak) - baseline
    if height <= 0:
        raise MeasurementError("no positive pulse after the start")
    return height, float(peak_time) - start


def best_line_error(charges, heights):
    """Largest distance of the heights from their best straight line, in percent of full scale.

    Full scale is the line's value at the largest charge.
    """
    charges = numpy.asarray(charges, dtype=float)
    heights = numpy.asarray(heights, dtype=float)
    if charges.ndim != 1 or charges.shape != heights.shape or charges.size < 3:
        raise MeasurementError("linearity needs at least three pairs of charge and height")
    if not (numpy.all(numpy.isfinite(charges)) and numpy.all(numpy.isfinite(heights))):
        raise MeasurementError("linearity input holds a value that is not a number")
    if numpy.unique(charges).size != charges.size:
        raise MeasurementError("linearity charges repeat")
    slope, intercept = numpy.polyfit(charges, heights, 1)
    full_scale = slope * charges.max() + intercept
    if slope <= 0 or full_scale <= 0:
        raise MeasurementError("the heights do not grow with the charge")
    residual = heights - (slope * charges + intercept)
    return float(numpy.max(numpy.abs(residual)) / full_scale * 100)


def equivalent_noise_charge(noise_rms_volts, height_volts, charge_electrons):
    """ENC in electrons from the output's rms noise and the height of a known charge."""
    values = (noise_rms_volts, height_volts, charge_electrons)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError("noise, height and charge must be finite numbers")
    if noise_rms_volts < 0:
        raise MeasurementError("negative noise: a device gives negative thermal noise")
    if height_volts <= 0 or charge_electrons <= 0:
        raise MeasurementError("the gain must be positive")
    return noise_rms_volts / (height_volts / charge_electrons)


def shot_noise_resistance(current, temperature_celsius):
    """Resistance whose thermal noise current 4kT/R equals the shot noise 2qI."""
    if not current > 0:
        raise MeasurementError("shot noise needs a positive current")
    kelvin = temperature_celsius + 273.15
    boltzmann = 1.380649e-23
    return 2 * boltzmann * kelvin / (ELECTRON_CHARGE * current)


def detector_leakage(temperature_celsius):
    """Bench detector leakage: 200 pA at 27 C, five times more every 58 C."""
    return 200e-12 * 5 ** ((temperature_celsius - 27) / 58)


def band_rms(frequency, magnitude):
    """Square root of the integral of magnitude squared over frequency (trapezoids)."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 10:
        raise MeasurementError("a spectrum needs two equal columns of at least 10 points")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(magnitude))):
        raise MeasurementError("spectrum holds a value that is not a number")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasurementError("spectrum frequency does not increase")
    power = magnitude**2
    return float(numpy.sqrt(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency))))
