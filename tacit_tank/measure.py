"""Waveform measurements: period, peak-to-peak swing and start-up time."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def checked_signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and signal differ in shape")
    if time.size < 3:
        raise MeasurementError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("signal holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def rising_crossings(time, value, level=None):
    """Times where the signal rises through level (default: its mean), by linear interpolation."""
    time, value = checked_signal(time, value)
    if level is None:
        level = 0.5 * (value.max() + value.min())
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, value, start=None, min_cycles=20):
    """Mean period over whole cycles after start; fewer than min_cycles is an error."""
    time, value = checked_signal(time, value)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    edges = rising_crossings(time, value)
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{cycles} cycles found, at least {min_cycles} needed")
    return (edges[-1] - edges[0]) / cycles


def frequency(time, value, start=None, min_cycles=20):
    return 1.0 / period(time, value, start, min_cycles)


def cycle_swings(time, value, reference=None):
    """Peak-to-peak swing of each cycle between rising zero crossings, with the cycle's end time.

    The cycles are those of reference when one is given (the tank for a buffered output), else
    those of the value itself.
    """
    time, value = checked_signal(time, value)
    if reference is None:
        reference = value
    time, reference = checked_signal(time, reference)
    edges = rising_crossings(time, reference, level=0.0)
    if len(edges) < 2:
        raise MeasurementError("signal does not oscillate about zero")
    ends, swings = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError("fewer than 4 samples in a cycle")
        swings.append(value[inside].max() - value[inside].min())
        ends.append(last)
    return np.array(ends), np.array(swings)


def swing(time, value, start=None, min_cycles=20, reference=None):
    """Mean peak-to-peak swing of value over the whole cycles after start.

    The cycles are cut at reference's rising zero crossings when one is given, else at value's own.
    """
    time, value = checked_signal(time, value)
    if reference is not None:
        time, reference = checked_signal(time, reference)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
        if reference is not None:
            reference = reference[keep]
    ends, swings = cycle_swings(time, value, reference)
    if len(swings) < min_cycles:
        raise MeasurementError(f"{len(swings)} cycles found, at least {min_cycles} needed")
    return float(np.mean(swings))


def settling_time(time, value, edge, fraction=0.9, final_cycles=20):
    """Time from edge until the cycle swing first reaches fraction of its final value.

    The final value is the mean over the last final_cycles cycles, and the signal must have
    settled there: a mean more than 1% above that of the cycles before them is an error.
    """
    ends, swings = cycle_swings(time, value)
    if len(swings) < 2 * final_cycles:
        raise MeasurementError(f"{len(swings)} cycles, at least {2 * final_cycles} needed")
    tail = swings[-final_cycles:]
    final = float(np.mean(tail))
    if final <= 0:
        raise MeasurementError("no final swing")
    before = swings[-2 * final_cycles:-final_cycles]
    if abs(final - np.mean(before)) > 0.01 * final:
        raise MeasurementError("swing has not settled by the end of the run")
    reached = np.nonzero(swings >= fraction * final)[0]
    return float(ends[reached[0]] - edge)


def fundamental(time, value, f_hz, start, points_per_cycle=256):
    """Complex amplitude c of the component at f_hz, value ~ Re(c exp(j w t)), over whole cycles after start.

    The signal is resampled on a uniform grid of whole cycles, so a large DC part does not leak in.
    """
    time, value = checked_signal(time, value)
    if f_hz <= 0:
        raise MeasurementError("the frequency must be positive")
    cycles = math.floor((time[-1] - start) * f_hz + 1e-9)
    if start < time[0] or cycles < 1:
        raise MeasurementError("no whole cycle after start")
    inside = (time >= start) & (time <= start + cycles / f_hz)
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasurementError("fewer than 8 samples a cycle")
    grid = start + np.arange(cycles * points_per_cycle) / (points_per_cycle * f_hz)
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * f_hz * grid))


def sideband_levels(time, value, offset_hz, start, grid_step=1e-12):
    """Carrier frequency and the phase-modulation sidebands at +- offset_hz against the carrier (dB each).

    The signal is resampled on a uniform grid over a whole number of offset periods after start, turned into
    its analytic signal and held at unit magnitude, so amplitude modulation drops out and only the phase's
    sidebands are left. A Blackman-Harris window keeps the carrier's skirt 92 dB down four bins away.
    """
    time, value = checked_signal(time, value)
    if offset_hz <= 0 or grid_step <= 0:
        raise MeasurementError("the offset and the grid step must be positive")
    periods = math.floor((time[-1] - start) * offset_hz + 1e-9)
    if start < time[0] or periods < 4:
        raise MeasurementError("fewer than four offset periods after start")
    count = int(round(periods / offset_hz / grid_step))
    grid = start + np.arange(count) * grid_step
    samples = np.interp(grid, time, value)
    samples = samples - np.mean(samples)

    spectrum = np.fft.fft(samples)
    spectrum[count // 2 + 1:] = 0
    spectrum[1:count // 2] *= 2
    analytic = np.fft.ifft(spectrum)
    magnitude = np.abs(analytic)
    if np.min(magnitude) <= 1e-6 * np.max(magnitude):
        raise MeasurementError("the signal vanishes inside the window")
    limited = analytic / magnitude

    window = _blackman_harris(count)
    power = np.abs(np.fft.fft(limited * window)) ** 2
    bin_hz = 1 / (count * grid_step)
    carrier = int(np.argmax(power[:count // 2]))
    shift = int(round(offset_hz / bin_hz))
    if carrier - shift - 4 < 0 or carrier + shift + 4 >= count // 2:
        raise MeasurementError("the sidebands fall outside the spectrum")
    # each line spreads over the window's main lobe: sum the bins about it
    def line(index):
        return float(np.sum(power[index - 3:index + 4]))

    reference = line(carrier)
    lower = 10 * math.log10(line(carrier - shift) / reference)
    upper = 10 * math.log10(line(carrier + shift) / reference)
    return carrier * bin_hz, lower, upper


def _blackman_harris(count):
    n = np.arange(count)
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(a * np.cos(2 * math.pi * k * n / count) for k, a in enumerate(terms))
