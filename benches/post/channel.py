"""Post script of the channel bench: readback, tone gain, pin tracking and release after code steps."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from spectrum import WaveformError, tone_amplitude, unique_times, whole_cycles  # noqa: E402

RESET_WORD = 0b10000111
PERIOD = 2e-6
TONE_HZ = 1000.0
TONE_PEAK = 5e-3
TONE_CYCLES = 20
TONE_END = 40e-3
GAIN_LIMITS = (24.5, 27.5)
PIN_LIMITS = (0.85, 1.05)
RELEASE_SETTLE = 10e-3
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


def mean_between(wave, name, start, end):
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples of {name} between {start} and {end}")
    return float(np.trapezoid(wave[name][inside], wave["time"][inside]) / (end - start))


def figures(wave, frames, vdd):
    result = {}
    expected = [RESET_WORD] + [word for _, word in frames[:-1]]
    read = [readback(wave, start, vdd) for start, _ in frames]
    result["readback_errors"] = sum(1 for got, want in zip(read, expected) if got != want)

    cut = wave["time"] <= TONE_END + 1e-9
    part = {"time": wave["time"][cut]}
    out = whole_cycles(part["time"], wave["out"][cut], TONE_HZ, TONE_CYCLES)
    pin = whole_cycles(part["time"], wave["pin"][cut], TONE_HZ, TONE_CYCLES)
    out_peak = tone_amplitude(out, TONE_CYCLES)
    result["gain_db"] = 20 * math.log10(out_peak / TONE_PEAK)
    result["pin_ratio"] = tone_amplitude(pin, TONE_CYCLES) / out_peak

    # each release after a code step: out held during settle against out 10 ms later
    shifts = []
    for index, (start, word) in enumerate(frames):
        settle = word >> 7
        if settle or index == 0 or index == 1:
            continue
        held = mean_between(wave, "out", start - 1e-3, start)
        later = start + RELEASE_SETTLE
        free = mean_between(wave, "out", later - 1e-3, later)
        shifts.append(free - held)
        result[f"release_{index}_shift_mv"] = 1000 * (free - held)
    worst = max(shifts, key=abs) if shifts else 0.0
    result["release_shift_mv"] = 1000 * worst

    low, high = GAIN_LIMITS
    ok = (result["readback_errors"] == 0 and low <= result["gain_db"] <= high
          and PIN_LIMITS[0] <= result["pin_ratio"] <= PIN_LIMITS[1] and abs(worst) <= RELEASE_LIMIT)
    result["ok"] = 1 if ok else 0
    return result


def main(folder, vdd):
    frames = read_frames(os.path.join("benches", "common", "channel_frames.inc"))
    wave = read_channel(os.path.join(folder, "channel_wave.txt"))
    for name, value in figures(wave, frames, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except (WaveformError, OSError, ValueError, KeyError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
