"""Post script of the channel bench: readback, tone gain, pin tracking and release after code steps."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from spectrum import WaveformError, tone_amplitude, unique_times, whole_cycles  # noqa: E402

RESET_WORD = 0b10000101
PERIOD = 2e-6
TONE_PEAK = 5e-3
TONE_CYCLES = 20
TONE_START = 80e-3
TONE_STOP = 132e-3
TONE_END = 105e-3
PIN_END = 130e-3
GAIN_LIMITS = (24.5, 27.5)
PIN_LIMIT_DB = 0.5
RELEASE_WAIT = 59e-3
RELEASE_WINDOW = 2e-3
RELEASE_LIMIT = 0.020


def read_frames(path):
    frames = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["*", "frame"]:
                frames.append((float(words[2]), int(words[3])))
    if not frames:
        raise WaveformError(f"{path}: no frames")
    return frames


def read_channel(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.shape[1] != 10 or data.shape[0] < 100:
        raise WaveformError(f"{path}: expected five time and value pairs, got {data.shape}")
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: time goes back or a value is not finite")
    data = unique_times(data)
    time = data[:, 0]
    return {"time": time, "out": data[:, 1], "pin": data[:, 3], "sdo": data[:, 5]}


def sample(wave, name, at):
    return float(np.interp(at, wave["time"], wave[name]))


def readback(wave, start, vdd):
    """The word on sdo at the eight rising sclk edges of the frame that starts at `start`."""
    word = 0
    for bit in range(8):
        level = sample(wave, "sdo", start + bit * PERIOD + PERIOD / 2 - 20e-9)
        word = (word << 1) | (1 if level > vdd / 2 else 0)
    return word


def cycle_mean(wave, name, end, tone_hz):
    """Mean over the whole tone cycles in the window that ends at `end`."""
    cycles = max(1, int(RELEASE_WINDOW * tone_hz))
    return float(np.mean(whole_cycles(wave["time"], wave[name], tone_hz, cycles, end=end)))


def releases(frames):
    """Indices of the frames that clear settle after a frame, or the reset, that set it."""
    found, settle = [], RESET_WORD >> 7
    for index, (_, word) in enumerate(frames):
        if settle and not word >> 7:
            found.append(index)
        settle = word >> 7
    return found


def figures(wave, frames, vdd, tone_hz, pin_dc):
    result = {}
    expected = [RESET_WORD] + [word for _, word in frames[:-1]]
    read = [readback(wave, start, vdd) for start, _ in frames]
    result["readback_errors"] = sum(1 for got, want in zip(read, expected) if got != want)

    # tone with test mode off, then the pin with it on
    out = whole_cycles(wave["time"], wave["out"], tone_hz, TONE_CYCLES, end=TONE_END)
    result["gain_db"] = 20 * math.log10(tone_amplitude(out, TONE_CYCLES) / TONE_PEAK)
    out = whole_cycles(wave["time"], wave["out"], tone_hz, TONE_CYCLES, end=PIN_END)
    pin = whole_cycles(wave["time"], wave["pin"], tone_hz, TONE_CYCLES, end=PIN_END)
    ratio = tone_amplitude(pin, TONE_CYCLES) / tone_amplitude(out, TONE_CYCLES)
    result["pin_track_db"] = 20 * math.log10(ratio / pin_dc)

    # every release, the power-up one too: out held during settle against out RELEASE_WAIT later
    shifts = []
    for count, index in enumerate(releases(frames), 1):
        start = frames[index][0]
        held = cycle_mean(wave, "out", start, tone_hz)
        free = cycle_mean(wave, "out", start + RELEASE_WAIT, tone_hz)
        shifts.append(free - held)
        result[f"release_{count}_shift_mv"] = 1000 * (free - held)
    if not shifts:
        raise WaveformError("the frames hold no release")
    result["release_count"] = len(shifts)
    result["release_shift_mv"] = 1000 * max(shifts, key=abs)

    low, high = GAIN_LIMITS
    ok = (result["readback_errors"] == 0 and low <= result["gain_db"] <= high
          and abs(result["pin_track_db"]) <= PIN_LIMIT_DB and max(abs(shift) for shift in shifts) <= RELEASE_LIMIT)
    result["ok"] = 1 if ok else 0
    return result


def main(folder, vdd, tone_hz, pin_dc):
    frames = read_frames(os.path.join(os.path.dirname(__file__), "..", "common", "channel_frames.inc"))
    wave = read_channel(os.path.join(folder, "channel_wave.txt"))
    for name, value in figures(wave, frames, vdd, tone_hz, pin_dc).items():
        print(f"{name} = {value:.6g}")
