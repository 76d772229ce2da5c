#!/usr/bin/env python3
"""Route ctrl through the ORFS flow on ihp-sg13g2 and print its timing and route figures."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 8
STA_MINUTES = 2
UNCONSTRAINED_NS = 1e6

# Tracks on the cells' grid (0.48 by 0.42) in place of the platform's
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# One corner in the session, so no clock latency mixes slow and fast.
STA = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA = """\
read_db {odb}
check_antennas -verbose
"""


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not a finite number")
    return value


def slack(text, what):
    # OpenSTA reports an unconstrained check as a huge slack, never as an error.
    value = number(text, what)
    if abs(value) > UNCONSTRAINED_NS:
        raise FlowError(f"{what}: {text} ns means no path was timed")
    return value


def parse_slacks(text, name="timing report"):
    """Worst setup and hold slack (ns) from one corner's report."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in found:
            raise FlowError(f"{name}: more than one worst slack {kind}")
        found[kind] = slack(value, f"{name}, worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{name}: no line 'worst slack {kind}'")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over corners, from {corner: report text}."""
    if not reports:
        raise FlowError("no corner was timed")
    slacks = [parse_slacks(text, f"{corner} corner") for corner, text in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def parse_route_drc(report, log):
    """Violations of the last detailed route: the DRC report's entries, checked against its log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("detailed route log has no final violation count")
    final = int(counts[-1])
    if final != entries:
        raise FlowError(f"detailed route log counts {final} violations, its DRC report lists {entries}")
    return final


def parse_antennas(text):
    """Net and pin antenna violations from check_antennas."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("antenna report has no single net and pin violation count")
    return int(nets[0]), int(pins[0])


def run(command, log, cwd, minutes, what):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran over {minutes} minutes, see {log}") from None
        except OSError as error:
            raise FlowError(f"{what} could not start: {error}") from None
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{what} exited with {result.returncode}, see {log}\n{tail}")


def work_folder():
    if len(sys.argv) > 2:
        raise FlowError("usage: run_flow.py [work folder]")
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"

    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)

    # A stale result must not stand in for this run.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)

    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", "finish"],
        work / "flow.log", work, FLOW_MINUTES, "flow")

    results = work / "results" / "ihp-sg13g2" / "ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "ctrl" / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, results / "6_final.gds"):
        if not path.is_file():
            raise FlowError(f"flow left no {path}")

    # Timing, one corner at a time
    timing = {}
    for corner in CORNERS:
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA.format(liberty=platform / "lib" / LIBERTY[corner], odb=odb,
                                     sdc=SDC, spef=spef))
        report = work / f"timing_{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
            report, work, STA_MINUTES, f"timing at the {corner} corner")
        timing[corner] = read_report(report)
    setup, hold = worst_slacks(timing)

    # Route violations and antennas
    drc = parse_route_drc(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
    script = work / "antenna.tcl"
    script.write_text(ANTENNA.format(odb=odb))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
        work / "antenna.rpt", work, STA_MINUTES, "antenna check")
    nets, _pins = parse_antennas(read_report(work / "antenna.rpt"))

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc + nets}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
