"""Post script of the thd bench: THD of out over 20 whole cycles of the test tone."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from spectrum import WaveformError, read_waveform, thd_percent, whole_cycles  # noqa: E402

CYCLES = 20


def read_frequency(path):
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 1:
        raise WaveformError(f"{path}: expected one number")
    return float(words[0])


def main(folder):
    frequency = read_frequency(os.path.join(folder, "thd_tone.txt"))
    time, value = read_waveform(os.path.join(folder, "thd_out.txt"))
    samples = whole_cycles(time, value, frequency, CYCLES)
    print(f"thd_pct = {thd_percent(samples, CYCLES):.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (WaveformError, OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
