"""Post script of the tune bench: centre frequency at every code, its ends and monotonicity."""

import math
import os
import re
import sys

import numpy as np

CODES = 64
# below this peak gain a code has no working operating point, and no centre frequency
WORKING_GAIN = 1.0
FALLBACK = "Transient op started"


class TuneError(ValueError):
    pass


def read_response(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TuneError(f"{path}: {error}") from error
    if data.shape[0] < 8 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise TuneError(f"{path}: not a frequency response")
    frequency, magnitude = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise TuneError(f"{path}: frequency is not rising")
    return frequency, magnitude


def crossing(frequency, magnitude, level, first, last):
    """Frequency where magnitude passes level between two indices, on a log scale."""
    step = 1 if last > first else -1
    for index in range(first, last, step):
        a, b = magnitude[index], magnitude[index + step]
        if (a - level) * (b - level) <= 0 and a != b:
            share = (level - a) / (b - a)
            log_a, log_b = math.log(frequency[index]), math.log(frequency[index + step])
            return math.exp(log_a + share * (log_b - log_a))
    return None


def centre_frequency(frequency, magnitude):
    """Geometric mean of the two -3 dB frequencies around the peak."""
    peak = int(np.argmax(magnitude))
    if magnitude[peak] < WORKING_GAIN:
        return None
    level = magnitude[peak] / math.sqrt(2)
    low = crossing(frequency, magnitude, level, peak, 0)
    high = crossing(frequency, magnitude, level, peak, len(frequency) - 1)
    if low is None or high is None:
        return None
    return math.sqrt(low * high)


def fallback_codes(text):
    """Codes whose operating point fell back to a transient one, from the part of the log after each marker."""
    fell_back, code, count, ended = set(), None, 0, False
    for number, line in enumerate(text.splitlines(), 1):
        marker = re.match(r"^tune_code (\d+)\s*$", line)
        if marker:
            if ended or int(marker.group(1)) != count:
                raise TuneError(f"log line {number}: code {marker.group(1)} out of order")
            code, count = count, count + 1
            continue
        if re.match(r"^tune_end\s*$", line):
            ended, code = True, None
            continue
        if FALLBACK in line:
            if code is None:
                raise TuneError(f"log line {number}: a transient operating point outside any code")
            fell_back.add(code)
    if not ended or count != CODES:
        raise TuneError(f"the log ends after {count} codes")
    return sorted(fell_back)


def figures(frequencies):
    steps = [high - low for low, high in zip(frequencies, frequencies[1:])]
    return {
        "f_low_hz": frequencies[0],
        "f_high_hz": frequencies[-1],
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
        "smallest_step_hz": min(steps),
    }


def main(folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        fell_back = fallback_codes(handle.read())
    if fell_back:
        raise TuneError(f"operating point fell back to a transient one at codes {fell_back}")

    frequencies, missing = [], []
    for code in range(CODES):
        f0 = centre_frequency(*read_response(os.path.join(folder, f"tune_ac_{code}.txt")))
        if f0 is None:
            missing.append(code)
        frequencies.append(f0)
    if missing:
        raise TuneError(f"no centre frequency at codes {missing}: the operating point there does not work")
    for name, value in figures(frequencies).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (TuneError, OSError, ValueError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
