"""Post script of the dac bench: load current at every code, smallest step and monotonicity."""

import math
import os
import re
import sys

CODES = 64
FALLBACK = "Transient op started"


class DacError(ValueError):
    pass


def read_log(text):
    """Load current of every code and the codes whose operating point fell back to a transient one."""
    currents, fell_back = {}, set()
    code, ended = None, False
    for number, line in enumerate(text.splitlines(), 1):
        marker = re.match(r"^dac_code (\d+)\s*$", line)
        if marker:
            following = 0 if code is None else code + 1
            if int(marker.group(1)) != following or ended:
                raise DacError(f"line {number}: code {marker.group(1)} out of order")
            code = following
            continue
        if line.strip() == "dac_end":
            ended = True
            code = None
            continue
        if FALLBACK in line:
            if code is None:
                raise DacError(f"line {number}: a transient operating point outside any code")
            fell_back.add(code)
            continue
        load = re.match(r"^dac_load (\d+) (\S+)\s*$", line)
        if load:
            if code is None or int(load.group(1)) != code or code in currents:
                raise DacError(f"line {number}: load current out of place")
            try:
                value = float(load.group(2))
            except ValueError as error:
                raise DacError(f"line {number}: {error}") from error
            if not math.isfinite(value):
                raise DacError(f"line {number}: load current is not a number")
            currents[code] = value
    if not ended:
        raise DacError("the sweep did not reach its end")
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise DacError(f"no load current at codes {missing}")
    return [currents[code] for code in range(CODES)], sorted(fell_back)


def figures(currents):
    """Steps are counted in the mean step, (I63 - I0) / 63, so the figure reads in units of one code."""
    steps = [high - low for low, high in zip(currents, currents[1:])]
    mean_step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if mean_step <= 0:
        raise DacError("the load current at the top code is not above that at code 0")
    smallest = min(range(len(steps)), key=lambda index: steps[index])
    return {
        "load_0_na": currents[0] * 1e9,
        "load_5_na": currents[5] * 1e9,
        "load_63_na": currents[63] * 1e9,
        "min_step_units": steps[smallest] / mean_step,
        "min_step_code": smallest + 1,
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
    }


def main(folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        currents, fell_back = read_log(handle.read())
    if fell_back:
        raise DacError(f"operating point fell back to a transient one at codes {fell_back}")
    for name, value in figures(currents).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (DacError, OSError) as error:
        print(f"dac: {error}", file=sys.stderr)
        sys.exit(1)
