"""Post script of the stab bench: ringing after ten periods over the first peak, worst case."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from spectrum import WaveformError, read_waveform  # noqa: E402

CASES = 4
STEP_TIME = 30e-3


def ring_ratio(time, response, frequency, step_time=STEP_TIME):
    """Largest deviation from the final value in periods 10 to 12 over the first peak."""
    period = 1 / frequency
    after = time >= step_time
    if np.count_nonzero(after) < 16 or time[-1] < step_time + 12 * period:
        raise WaveformError("the record ends before twelve periods after the step")
    t, v = time[after] - step_time, response[after]
    # a bandpass passes no DC, so the response to a step returns to zero
    final = 0.0
    first = t <= 1.5 * period
    peak = np.max(np.abs(v[first] - final))
    if peak <= 0:
        raise WaveformError("no response to the step")
    late = (t >= 10 * period) & (t <= 12 * period)
    return float(np.max(np.abs(v[late] - final)) / peak)


def difference(base_path, step_path):
    time, base = read_waveform(base_path)
    step_time, stepped = read_waveform(step_path)
    return step_time, stepped - np.interp(step_time, time, base)


def main(folder):
    ratios = []
    for case in range(CASES):
        with open(os.path.join(folder, f"stab_f0_{case}.txt")) as handle:
            frequency = float(handle.read().split()[0])
        time, response = difference(os.path.join(folder, f"stab_base_{case}.txt"),
                                    os.path.join(folder, f"stab_step_{case}.txt"))
        ratios.append(ring_ratio(time, response, frequency))
    for case, ratio in enumerate(ratios):
        print(f"ring_case{case} = {ratio:.6g}")
    print(f"ring_ratio = {max(ratios):.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (WaveformError, OSError, ValueError, IndexError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
