"""Recorded runs of tune_dac fed from bias_mirror, written as text tables under doc/records.

Every record uses the dac bench's own fixture (benches/dac.sp) with its loop taken out, on the netlists
that `make netlist` writes. Run from the project root: python3 benches/records/dac.py [NAME ...]
"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import records  # noqa: E402
from records import CODE, CODES, CORNERS, MODELS, OPTIONS, ROOT, fmt, write  # noqa: E402

# the dac bench's post script has the same module name as this file
_spec = importlib.util.spec_from_file_location("dac_post", os.path.join(ROOT, "benches", "post", "dac.py"))
dac_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dac_post)

records.COMMAND = "python3 benches/records/dac.py"

# crossings that the specification's ranges allow, beside the three corners
CROSSINGS = records.ALL_CROSSINGS
CASES = {**CORNERS, **CROSSINGS}
FALLBACK = "Transient op started"
CAPACITOR = "w=72e-6 l=72e-6 m=17"


def netlist(name, capacitor=None):
    path = os.path.join(ROOT, "build", "netlist", f"{name}.spice")
    with open(path) as handle:
        text = handle.read()
    if capacitor is None:
        return text
    if CAPACITOR not in text:
        raise RuntimeError(f"{path}: the filter capacitor is not {CAPACITOR}")
    return text.replace(CAPACITOR, capacitor)


def header(case, capacitor=None):
    process, passive, vdd, temp = CASES[case]
    lines = [
        f"* record at {case}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".option {OPTIONS} seed=1",
        netlist("bias_mirror"),
        netlist("tune_dac", capacitor),
    ]
    return "\n".join(lines)


def fixture(code=0):
    """The dac bench between its title line and its control section."""
    with open(os.path.join(ROOT, "benches", "dac.sp")) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    return body.replace(".param code=0", f".param code={code}")


def simulate(deck, printed=True):
    """Runs one deck and gives its printed values and its whole log."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        with open(init) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
            target.write(source.read())
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or (printed and not values) or re.search(r"^Error", result.stdout, re.M):
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stdout[-3000:]}")
    return values, result.stdout


def solved(values, log):
    if FALLBACK in log:
        raise RuntimeError("an operating point fell back to a transient one")
    return values


def device(name, kind, parameter, block="xdac"):
    return f"@n.{block}.x{name}.nsg13_lv_{kind}[{parameter}]"


# off-branch leakage at fast_hot

def leakage():
    rows = []
    for code in (0, 1):
        switches = [device(f"ms{bit}", "pmos", "ids") for bit in range(6)]
        deck = header("fast_hot") + fixture(code) + ".control\nop\n"
        deck += "".join(f"print {probe}\n" for probe in switches)
        deck += f"print {device('mub', 'pmos', 'ids')}\nprint {device('msb', 'pmos', 'ids')}\n"
        deck += f"print {device('mnt', 'nmos', 'ids')}\nprint i(vload)\n.endc\n.end\n"
        values = solved(*simulate(deck))
        unit = abs(values[device("mub", "pmos", "ids")]) / 3
        off = sum(abs(values[switches[bit]]) for bit in range(6) if not (code >> bit) & 1)
        on = abs(values[device("msb", "pmos", "ids")]) + sum(abs(values[switches[bit]]) for bit in range(6)
                                                              if (code >> bit) & 1)
        beyond = values[device("mnt", "nmos", "ids")] - on
        rows.append([code, fmt(unit, 1e12), fmt(off, 1e12), fmt(off / unit, 100, 3), fmt(beyond, 1e12),
                     fmt(beyond / unit, 100, 3), fmt(values["i(vload)"], 1e9)])
    write("dac_leakage_fast_hot", "Off-branch leakage of tune_dac at fast_hot, fed from bias_mirror", rows,
          ["code", "unit_pa", "off_switches_pa", "off_per_unit_pct", "beyond_on_pa", "beyond_per_unit_pct", "load_na"],
          "One unit is a third of MUB's current. off_switches is the sum of the drain currents of the switches of the "
          "branches that are off. beyond_on is what reaches the summing diode beyond the currents of the switches "
          "that are on (MSB and, at code 1, MS0). The bound is 10% of one unit at code 0 "
          "(peal4c architecture, Tuning, bias and test path). "
          "The load is the dac bench's 48 unit-T on bp_t.")


# the core's load on bp_t: M3 as drawn and the rest of the core as unit-T

BENCH_LOAD = "xload load_drain bp_t vdd vdd sg13_lv_pmos w=24u l=20u ng=48"
CORE_LOAD = """xm3a p_m3 bp_t vdd vdd sg13_lv_pmos w=18u l=20u ng=36
xm3b m3_drain bp_t p_m3 vdd sg13_lv_pmos w=18u l=20u ng=36
Vm3 m3_drain 0 0.45
xload load_drain bp_t vdd vdd sg13_lv_pmos w=10.5u l=20u ng=21"""
M3_DEVICES = ("xm3a", "xm3b")
LOAD_DEVICES = M3_DEVICES + ("xload",)


def core_load(body):
    """The bench's 48 unit-T load becomes M3 (two stacked w=18u l=20u ng=36) beside 21 unit-T for the rest."""
    if BENCH_LOAD not in body:
        raise RuntimeError("the dac bench's load line has changed")
    return body.replace(BENCH_LOAD, CORE_LOAD)


# bp_t filter: noise in M3's current and the resistor's drop

def noise_fixture(bypass=False):
    body = core_load(fixture(CODE).replace("Iref iref 0 5n", "Iref iref 0 dc 5n ac 1"))
    if bypass:
        body = body.replace("Vsettle settle 0 0", "Vsettle settle 0 {vdd}")
    return body + "Hsense sense 0 Vm3 1\n"


def noise_sources(values):
    """Integrated noise power of M3's current by device, from the noise sources that ngspice lists."""
    devices = {}
    for key, value in values.items():
        match = re.match(r"^onoise_total_n\.(\S+?)\.nsg13_lv_[np]mos_(\w+)$", key)
        if match:
            name, source = match.groups()
            if name in M3_DEVICES:
                name = "m3 shot" if source in ("idid", "ididedge") else "m3 other"
            devices[name] = devices.get(name, 0.0) + value ** 2
    if "onoise_total" not in values or not devices:
        raise RuntimeError("no integrated noise in the output")
    if abs(sum(devices.values()) / values["onoise_total"] ** 2 - 1) > 0.02:
        raise RuntimeError("the noise sources do not add up to the total")
    return devices


def noise_groups(devices):
    """M3's shot noise, M3's other sources, the rest of the load, the filter resistor and the chain."""
    groups = {"shot": 0.0, "m3_other": 0.0, "load": 0.0, "resistor": 0.0, "chain": 0.0}
    for name, power in devices.items():
        group = {"m3 shot": "shot", "m3 other": "m3_other", "xload": "load", "xdac.xmpf": "resistor",
                 "xdac.xmpf2": "resistor", "xdac.xmpf3": "resistor"}.get(name, "chain")
        groups[group] += power
    return groups


def filter_noise(case, multiplier, bypass=False):
    capacitor = f"w=72e-6 l=72e-6 m={multiplier}"
    deck = header(case, capacitor) + noise_fixture(bypass) + """.control
op
print i(vm3)
noise v(sense) iref dec 20 100 10k 1
setplot noise2
print all
.endc
.end
"""
    values = solved(*simulate(deck))
    return values["i(vm3)"], noise_sources(values)


def filter_drop(case):
    deck = header(case) + core_load(fixture()) + ".control\n"
    deck += "foreach c " + " ".join(map(str, CODES)) + "\n  alterparam code = $c\n  reset\n  op\n"
    deck += "  let drop = v(xdac.bp_diode) - v(bp_t)\n"
    deck += "  let gate = " + " + ".join(f"@n.{name}.nsg13_lv_pmos[{p}]" for name in LOAD_DEVICES
                                        for p in ("igs", "igd", "igb")) + "\n"
    deck += "  echo \"drop_$c = $&drop\"\n  echo \"gate_$c = $&gate\"\nend\n.endc\n.end\n"
    return solved(*simulate(deck))


def noise_ratio(groups):
    """Chain and filter resistor against M3's own channel noise, in rms."""
    return ((groups["chain"] + groups["resistor"]) / groups["shot"]) ** 0.5


def needed_capacitor(points):
    """Capacitance where the ratio passes 1, interpolated on log scales between the swept points; None outside."""
    points = sorted(points)
    if not all(capacitance > 0 and ratio > 0 for capacitance, ratio in points):
        raise ValueError("a capacitance or noise ratio is not a positive number")
    for (low_c, low_ratio), (high_c, high_ratio) in zip(points, points[1:]):
        if low_ratio >= 1 >= high_ratio and low_ratio != high_ratio:
            share = math.log(low_ratio) / (math.log(low_ratio) - math.log(high_ratio))
            return math.exp(math.log(low_c) + share * (math.log(high_c) - math.log(low_c)))
    return None


def noise_row(case, label, area, current, groups):
    return [case, label, area, fmt(current, 1e9, 3)] + [
        fmt(groups[name] ** 0.5, 1e12, 3) for name in ("shot", "chain", "resistor", "m3_other")] + [
        fmt(noise_ratio(groups), 1, 3)]


UNIT_PF = 7.8
UNIT_AREA = 72 * 72
MULTIPLIERS = (4, 7, 10, 14, 16, 17, 20, 24)


def filter_record():
    present = int(CAPACITOR.split("m=")[1])
    rows, needs, breakdown = [], [], None
    for case in ("tt", "slow_cold", "fast_hot"):
        current, devices = filter_noise(case, present, bypass=True)
        rows.append(noise_row(case, "shorted", "", current, noise_groups(devices)))
        points = []
        for multiplier in MULTIPLIERS:
            current, devices = filter_noise(case, multiplier)
            groups = noise_groups(devices)
            rows.append(noise_row(case, fmt(multiplier * UNIT_PF, 1, 3), multiplier * UNIT_AREA, current, groups))
            points.append((multiplier * UNIT_PF, noise_ratio(groups)))
            if multiplier == present and case == "fast_hot":
                breakdown = sorted(devices.items(), key=lambda item: -item[1])[:10]
        needed = needed_capacitor(points)
        if needed is None:
            smallest, largest = points[0][0], points[-1][0]
            label = f"below {smallest:.3g}" if points[0][1] <= 1 else f"above {largest:.3g}"
            needs.append([case, label, ""])
        else:
            needs.append([case, fmt(needed, 1, 3), fmt(needed / UNIT_PF * UNIT_AREA, 1, 3)])
    drops = []
    for case in ("tt", "slow_cold", "fast_hot"):
        values = filter_drop(case)
        drops.append([case] + [f"{values[f'drop_{code}'] * 1e3:.3f} mV, {values[f'gate_{code}'] * 1e12:.3g} pA"
                               for code in CODES])

    total = present * UNIT_PF
    lines = ["bp_t filter capacitor against the noise it must remove, tune_dac fed from bias_mirror",
             f"Made by: {records.COMMAND} dac_filter", "",
             f"Noise of M3's drain current at code {CODE}, integrated over 100 Hz to 10 kHz (pA rms). M3 is two stacked "
             "pMOS on bp_t (vdd to p_m3 to its drain at 0.45 V), each w=18u l=20u ng=36, and 21 unit-T "
             "(w=10.5u l=20u ng=21) stand for the rest of the core's load. shot is M3's channel noise, both devices. "
             "chain is every device of bias_mirror and tune_dac except the filter resistor (MPF, MPF2 and MPF3). m3_other is M3's "
             "flicker and gate-current noise, which no filter on bp_t removes. ratio is (chain + resistor) over "
             "shot in rms, and the filter must hold it at or below 1. The capacitor is swept by its multiplier in "
             f"a copy of the netlist (one unit is 72 um x 72 um, about {UNIT_PF} pF). The 'shorted' row has settle "
             f"high, so MPS bypasses the filter. The schematic has {total:.3g} pF ({present} units, "
             f"{present * UNIT_AREA} um2).", ""]
    lines += table(rows, ["corner", "capacitor_pf", "area_um2", "m3_na", "shot_pa", "chain_pa", "resistor_pa",
                          "m3_other_pa", "ratio"])
    lines += ["", "Capacitor that gives a ratio of 1, interpolated on log scales between the swept rows.", ""]
    lines += table(needs, ["corner", "needed_pf", "needed_um2"])
    lines += ["", f"Largest noise sources in M3's current at fast_hot with {total:.3g} pF (pA rms).", ""]
    lines += table([[name, fmt(power ** 0.5, 1e12, 3)] for name, power in breakdown], ["device", "noise_pa"])
    lines += ["", "Drop across the filter resistor (bp_diode - bp_t) and the summed gate current of M3 and the 21 unit-T, settle "
                  "low. The budget in the architecture (peal4c architecture, Budgets) allows at most 1 mV across "
                  "the filter at fast_hot.", ""]
    lines += table(drops, ["corner"] + [f"code {code}" for code in CODES])
    with open(os.path.join(ROOT, "doc", "records", "dac_filter.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# code steps with the settle bypass

def step_deck(case, start, end):
    bits = []
    for bit in range(6):
        first, last = (start >> bit) & 1, (end >> bit) & 1
        bits.append(f"Vcode{bit} c{bit} 0 pwl(0 {{vdd*{first}}} 1m {{vdd*{first}}} 1.00001m {{vdd*{last}}})")
    body = "\n".join(line for line in core_load(fixture(start)).splitlines()
                     if not line.startswith(("Vcode", "Vsettle")))
    body += "\n" + "\n".join(bits) + "\n"
    body += "Vsettle settle 0 pwl(0 {vdd} 11m {vdd} 11.00001m 0)\n"
    return header(case) + body + """.control
save i(vm3) v(bp_t)
tran 2u 16m 0 20u
meas tran before find i(vm3) at=0.9m
meas tran release find i(vm3) at=10.99m
meas tran after find i(vm3) at=15.9m
.endc
.end
"""


def final_current(case, code):
    deck = header(case) + core_load(fixture(code)) + ".control\nop\nprint i(vm3)\n.endc\n.end\n"
    return solved(*simulate(deck))["i(vm3)"]


def release_error(release, final):
    """Current at release against its final value, as a fraction. Both are the current that M3 sources."""
    if not release > 0 or not final > 0:
        raise ValueError(f"M3's current is not positive ({release}, {final})")
    return release / final - 1


# the largest steps, and steps to the specification's code, where the drop across the filter is largest at fast_hot
STEPS = ((63, 0), (0, 63), (63, CODE), (0, CODE))


def step_rows(cases):
    rows = []
    for case in cases:
        for start, end in STEPS:
            values = solved(*simulate(step_deck(case, start, end)))
            final = final_current(case, end)
            error = release_error(values["release"], final)
            rows.append([case, f"{start} to {end}", fmt(values["before"], 1e9), fmt(values["release"], 1e9),
                         fmt(values["after"], 1e9), fmt(final, 1e9), fmt(error, 100, 3),
                         "yes" if abs(error) <= 0.05 else "no"])
    return rows


STEP_COLUMNS = ["corner", "step", "start_na", "release_na", "5ms_later_na", "final_na", "release_error_pct",
                "within_5pct"]


def code_step():
    write("code_step", "M3's current after a code step with the settle bypass, tune_dac fed from bias_mirror",
          step_rows(("tt", "slow_cold", "fast_hot")), STEP_COLUMNS,
          "The code changes at 1 ms with settle high (10 ns edges through 1 kOhm), and settle falls at 11 ms, after "
          "the 10 ms dwell. I_tau is the current of M3, two stacked pMOS (w=18u l=20u ng=36 each) with its drain "
          "at 0.45 V, beside 21 unit-T for the rest of the core's load on bp_t. release is I_tau at 10.99 ms, "
          "5ms_later at 15.9 ms, and final is the operating point at the new code with settle low. The bound is "
          "5% (peal4c architecture, Tuning, bias and test path).")


# crossings

def dac_sweep(case):
    deck = header(case) + fixture()
    with open(os.path.join(ROOT, "benches", "dac.sp")) as handle:
        deck += ".control" + handle.read().split(".control", 1)[1]
    values, log = simulate(deck, printed=False)
    currents, fell_back = dac_post.read_log(log)
    if fell_back:
        return None, fell_back
    return dac_post.figures(currents), fell_back


def crossings():
    lines = ["tune_dac fed from bias_mirror at the crossings of the specification's ranges",
             f"Made by: {records.COMMAND} crossings_dac", "",
             "The dac bench's sweep of all 64 codes (load current of its 48 unit-T in nA, smallest step in units of "
             "the mean step), on a copy of the sign-off header with the process, passives, supply and temperature "
             "of each case. The three corners are repeated for comparison with the sign-off runs.", ""]
    rows = []
    for case in CASES:
        figures, fell_back = dac_sweep(case)
        if figures is None:
            rows.append([case, f"fell back at codes {fell_back}", "", "", "", "", ""])
            continue
        rows.append([case, fmt(figures["load_0_na"]), fmt(figures["load_5_na"]), fmt(figures["load_63_na"]),
                     fmt(figures["min_step_units"], 1, 3), figures["min_step_code"], figures["monotonic"]])
    lines += table(rows, ["case", "load_0_na", "load_5_na", "load_63_na", "min_step_units", "at_code", "monotonic"])
    lines += ["", "Code steps with the settle bypass at the crossings, as in the code_step record (M3's current, "
                  "bound 5%).", ""]
    lines += table(step_rows(CROSSINGS), STEP_COLUMNS)
    lines += ["", "Cases: " + ", ".join(f"{name} is {process} at {vdd} V and {temp} C with the passives at {passive}"
                                          for name, (process, passive, vdd, temp) in CROSSINGS.items()) + "."]
    with open(os.path.join(ROOT, "doc", "records", "crossings_dac.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def table(rows, columns):
    widths = [max(len(str(column)), *(len(str(row[i])) for row in rows)) for i, column in enumerate(columns)]
    out = ["  ".join(str(c).ljust(w) for c, w in zip(columns, widths)).rstrip(),
           "  ".join("-" * w for w in widths)]
    out += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return out


RECORDS = {
    "dac_leakage_fast_hot": leakage,
    "dac_filter": filter_record,
    "code_step": code_step,
    "crossings_dac": crossings,
}


if __name__ == "__main__":
    records.main(sys.argv[1:], RECORDS)
