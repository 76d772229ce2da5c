"""Command of the logic bench: the controller's self-checking testbench in Icarus Verilog."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "ctrl.sv"), os.path.join(ROOT, "tb", "ctrl_tb.sv")]
FIGURES = ("failures", "reset_unknowns")

# The bench finishes in well under a second; these only stop a hung run.
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def parse(text):
    """failures and reset_unknowns from the bench's last two lines."""
    lines = text.rstrip().splitlines()
    found = {}
    for number, line in enumerate(lines):
        for name in FIGURES:
            if not re.match(rf"\s*{name}\b", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line)
            if not match:
                raise BenchError(f"garbled line {number + 1}: {line!r}")
            if name in found:
                raise BenchError(f"{name} printed twice (lines {found[name][0] + 1} and {number + 1})")
            found[name] = (number, int(match.group(1)))

    for name in FIGURES:
        if name not in found:
            raise BenchError(f"the bench printed no {name} line")
    if found["failures"][0] != len(lines) - 2 or found["reset_unknowns"][0] != len(lines) - 1:
        last = lines[-1]
        raise BenchError(f"the figures are not the bench's last two lines (it ends with {last!r})")
    return found["failures"][1], found["reset_unknowns"][1]


def run(command, folder, timeout_s, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {timeout_s} s") from None
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}")
    return result.stdout


def main(argv):
    if len(argv) > 2:
        raise BenchError("usage: run_logic.py [FOLDER]")
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no work folder: give one or set SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)

    compiled = os.path.join(folder, "ctrl_tb.vvp")
    run(["iverilog", "-g2012", "-o", compiled, *SOURCES], folder, COMPILE_TIMEOUT_S, "compile.log")
    output = run(["vvp", "-n", compiled], folder, RUN_TIMEOUT_S, "ctrl_tb.log")

    failures, unknowns = parse(output)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
