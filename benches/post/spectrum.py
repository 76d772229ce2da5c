"""Tone amplitude and harmonic distortion of a sampled waveform over whole cycles."""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveform(path):
    """Two columns (time, value) as ngspice's wrdata writes them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes back or a value is not finite")
    data = unique_times(data)
    return data[:, 0], data[:, 1]


def unique_times(data):
    """ngspice repeats a time point at each breakpoint; the later row is kept."""
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return data[keep]


def whole_cycles(time, value, frequency, cycles, end=None):
    """The last `cycles` periods before `end`, resampled on a uniform grid."""
    if frequency <= 0 or cycles < 1:
        raise WaveformError("frequency and cycle count must be positive")
    end = time[-1] if end is None else end
    start = end - cycles / frequency
    if start < time[0] - 1e-12:
        raise WaveformError(f"the record holds less than {cycles} cycles")
    points = 64 * cycles
    grid = start + np.arange(points) * (end - start) / points
    return np.interp(grid, time, value)


def harmonic_phasors(samples, cycles, count=10):
    """Complex amplitudes of harmonics 1 to count, each value[k - 1] cos(k theta) taken as its real part."""
    # one least-squares fit of a line and the harmonics together, so that a slow
    # settling tail neither leaks into the bins nor takes part of the tone with it
    phase = 2 * np.pi * cycles * np.arange(len(samples)) / len(samples)
    columns = [np.ones_like(phase), phase]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return solution[2::2] - 1j * solution[3::2]


def harmonics(samples, cycles, count=10):
    """Peak amplitudes of the fundamental and its harmonics, 1 to count."""
    return np.abs(harmonic_phasors(samples, cycles, count))


def relative_phasor(phasors, order):
    """Harmonic `order` over the fundamental, with the fundamental's phase taken out order times.

    This is what stays fixed when the record is shifted in time, so the parts of one harmonic
    that different devices make can be added as phasors.
    """
    if len(phasors) < order or order < 2:
        raise WaveformError(f"no harmonic {order} among {len(phasors)}")
    fundamental = phasors[0]
    if not np.isfinite(fundamental) or abs(fundamental) == 0:
        raise WaveformError("no fundamental")
    return complex(phasors[order - 1] / fundamental * (abs(fundamental) / fundamental) ** (order - 1))


def thd_percent(samples, cycles):
    amplitudes = harmonics(samples, cycles)
    if amplitudes[0] <= 0:
        raise WaveformError("no fundamental")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def tone_amplitude(samples, cycles):
    return float(harmonics(samples, cycles, count=1)[0])
