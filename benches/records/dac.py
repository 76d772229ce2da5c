"""Recorded runs of tune_dac fed from bias_mirror, written as text tables under doc/records.

Every record uses the dac bench's own fixture (benches/dac.sp) with its loop taken out, on the netlists
that `make netlist` writes. Run from the project root: python3 benches/records/dac.py [NAME ...]
"""

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import records  # noqa: E402
from records import CORNERS, MODELS, OPTIONS, ROOT, fmt, write  # noqa: E402

# the dac bench's post script has the same module name as this file
_spec = importlib.util.spec_from_file_location("dac_post", os.path.join(ROOT, "benches", "post", "dac.py"))
dac_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dac_post)

records.COMMAND = "python3 benches/records/dac.py"

# crossings that the specification's ranges allow, beside the three corners
CROSSINGS = {
    "ff_1v08_70c": ("ff", "bcs", 1.08, 70),
    "ss_1v32_0c": ("ss", "wcs", 1.32, 0),
    "tt_wcs": ("tt", "wcs", 1.2, 27),
    "tt_bcs": ("tt", "bcs", 1.2, 27),
}
CASES = {**CORNERS, **CROSSINGS}
FALLBACK = "Transient op started"
CAPACITOR = "w=72e-6 l=72e-6 m=10"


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


def simulate(deck):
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
    if result.returncode != 0 or not values or re.search(r"^Error", result.stdout, re.M):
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
          "branches that are off; beyond_on is what reaches the summing diode beyond the currents of the switches "
          "that are on (MSB and, at code 1, MS0). The specification's bound is 10% of one unit at code 0. "
          "The load is the dac bench's 48 unit-T on bp_t.")


# bp_t filter: noise in M3's current and the resistor's drop

def noise_fixture():
    """M3 (27 unit-T, about 55 nA at code 7) taken out of the 48 unit-T load; its current is the noise output."""
    body = fixture(7).replace("Iref iref 0 5n", "Iref iref 0 dc 5n ac 1")
    load = "xload load_drain bp_t vdd vdd sg13_lv_pmos w=24u l=20u ng=48"
    if load not in body:
        raise RuntimeError("the dac bench's load line has changed")
    body = body.replace(load, "xm3 m3_drain bp_t vdd vdd sg13_lv_pmos w=13.5u l=20u ng=27\n"
                              "Vm3 m3_drain 0 0.45\n"
                              "xload load_drain bp_t vdd vdd sg13_lv_pmos w=10.5u l=20u ng=21")
    return body + "Hsense sense 0 Vm3 1\n"


def noise_groups(values):
    """Integrated noise power of M3's current, grouped: M3's shot noise, M3's other sources, the chain and MPF."""
    groups = {"shot": 0.0, "m3_other": 0.0, "load": 0.0, "resistor": 0.0, "chain": 0.0}
    for key, value in values.items():
        match = re.match(r"^onoise_total_n\.(\S+?)\.nsg13_lv_[np]mos_(\w+)$", key)
        if not match:
            continue
        name, source = match.groups()
        if name == "xm3":
            group = "shot" if source == "idid" else "m3_other"
        elif name == "xload":
            group = "load"
        elif name == "xdac.xmpf":
            group = "resistor"
        else:
            group = "chain"
        groups[group] += value ** 2
    total = values["onoise_total"] ** 2
    if abs(sum(groups.values()) / total - 1) > 0.02:
        raise RuntimeError("the noise sources do not add up to the total")
    return groups


def filter_noise(case, multiplier):
    capacitor = f"w=72e-6 l=72e-6 m={multiplier}"
    deck = header(case, capacitor) + noise_fixture() + """.control
op
print i(vm3)
noise v(sense) iref dec 20 100 10k 1
setplot noise2
print all
.endc
.end
"""
    values = solved(*simulate(deck))
    return values["i(vm3)"], noise_groups(values)


def filter_drop(case):
    deck = header(case) + fixture() + ".control\n"
    deck += "foreach c 0 7 63\n  alterparam code = $c\n  reset\n  op\n"
    deck += "  let drop = v(xdac.bp_diode) - v(bp_t)\n"
    deck += "  let gate = " + " + ".join(f"@n.xload.nsg13_lv_pmos[{p}]" for p in ("igs", "igd", "igb")) + "\n"
    deck += "  echo \"drop_$c = $&drop\"\n  echo \"gate_$c = $&gate\"\nend\n.endc\n.end\n"
    return solved(*simulate(deck))


def filter_record():
    unit_area = 72 * 72
    rows = []
    for case in ("tt", "slow_cold", "fast_hot"):
        for multiplier in (5, 7, 10, 14, 20):
            current, groups = filter_noise(case, multiplier)
            ratio = ((groups["chain"] + groups["resistor"]) / groups["shot"]) ** 0.5
            rows.append([case, fmt(multiplier * 7.8, 1, 3), multiplier * unit_area, fmt(current, 1e9, 3),
                         fmt(groups["shot"] ** 0.5, 1e12, 3), fmt(groups["chain"] ** 0.5, 1e12, 3),
                         fmt(groups["resistor"] ** 0.5, 1e12, 3), fmt(groups["m3_other"] ** 0.5, 1e12, 3),
                         fmt(ratio, 1, 3)])
    drops = []
    for case in ("tt", "slow_cold", "fast_hot"):
        values = filter_drop(case)
        drops.append(f"{case}: " + ", ".join(
            f"code {code} {values[f'drop_{code}'] * 1e3:.3f} mV at {values[f'gate_{code}'] * 1e12:.3g} pA"
            for code in (0, 7, 63)))
    note = ("Noise of M3's drain current at code 7, integrated over 100 Hz to 10 kHz (pA rms). M3 is 27 unit-T "
            "(w=13.5u l=20u ng=27) taken out of the dac bench's 48 unit-T load. shot is M3's channel noise; chain is "
            "every device of bias_mirror and tune_dac except the filter resistor MPF; m3_other is M3's flicker and "
            "gate-current noise, which no filter on bp_t removes. ratio is (chain + resistor) over shot, in rms, and "
            "must stay at or below 1. The capacitor is swept by its multiplier in a copy of the netlist; one unit is "
            "72 um x 72 um (about 7.8 pF).\n\nDrop across MPF (bp_diode - bp_t) and gate current of the 48 unit-T "
            "load, settle low: " + "; ".join(drops) + ". The specification's bound on the drop is 1 mV at fast_hot.")
    write("dac_filter", "bp_t filter capacitor against the noise it must remove, tune_dac fed from bias_mirror",
          rows, ["corner", "capacitor_pf", "area_um2", "m3_na", "shot_pa", "chain_pa", "resistor_pa",
                 "m3_other_pa", "ratio"], note)


# code steps with the settle bypass

def step_deck(case, start, end):
    bits = []
    for bit in range(6):
        first, last = (start >> bit) & 1, (end >> bit) & 1
        bits.append(f"Vcode{bit} c{bit} 0 pwl(0 {{vdd*{first}}} 1m {{vdd*{first}}} 1.00001m {{vdd*{last}}})")
    body = "\n".join(line for line in fixture(start).splitlines()
                     if not line.startswith(("Vcode", "Vsettle")))
    body += "\n" + "\n".join(bits) + "\n"
    body += "Vsettle settle 0 pwl(0 {vdd} 11m {vdd} 11.00001m 0)\n"
    return header(case) + body + """.control
save i(vload) v(bp_t)
tran 2u 16m 0 20u
meas tran before find i(vload) at=0.9m
meas tran release find i(vload) at=10.99m
meas tran after find i(vload) at=15.9m
.endc
.end
"""


def final_current(case, code):
    deck = header(case) + fixture(code) + ".control\nop\nprint i(vload)\n.endc\n.end\n"
    return solved(*simulate(deck))["i(vload)"]


def code_step():
    rows = []
    for case in ("tt", "slow_cold", "fast_hot"):
        for start, end in ((63, 0), (0, 63)):
            values = solved(*simulate(step_deck(case, start, end)))
            final = final_current(case, end)
            error = values["release"] / final - 1
            rows.append([case, f"{start} to {end}", fmt(values["before"], 1e9), fmt(values["release"], 1e9),
                         fmt(values["after"], 1e9), fmt(final, 1e9), fmt(error, 100, 3),
                         "yes" if abs(error) <= 0.05 else "no"])
    write("code_step", "Load current after a code step with the settle bypass, tune_dac fed from bias_mirror", rows,
          ["corner", "step", "start_na", "release_na", "5ms_later_na", "final_na", "release_error_pct",
           "within_5pct"],
          "The code changes at 1 ms with settle high (10 ns edges through 1 kOhm), settle falls at 11 ms, after a "
          "10 ms dwell. release is I_tau (the dac bench's 48 unit-T load) at 10.99 ms, 5ms_later at 15.9 ms, and "
          "final is the operating point at the new code with settle low. The specification's bound is 5%.")


# crossings

def dac_sweep(case):
    deck = header(case) + fixture()
    with open(os.path.join(ROOT, "benches", "dac.sp")) as handle:
        deck += ".control" + handle.read().split(".control", 1)[1]
    values, log = simulate(deck)
    currents, fell_back = dac_post.read_log(log)
    if fell_back:
        return None, fell_back
    return dac_post.figures(currents), fell_back


def bias_lines(case):
    """bias_mirror alone in test mode, each line loaded with one copy of its unit, drains at 0.45 V."""
    deck = header(case) + """
Iref iref 0 5n
Vdd vdd 0 {vdd}
Vtest test_en 0 {vdd}
xbias iref test_en bp_ref bn_ls bp_r bp_buf vdd 0 bias_mirror
xref ref_drain bp_ref vdd vdd sg13_lv_pmos w=1u l=10u ng=1
Vref ref_drain 0 0.45
xls ls_drain bn_ls 0 0 sg13_lv_nmos w=0.3u l=20u ng=1
Vls ls_drain 0 0.45
xr r_drain bp_r vdd vdd sg13_lv_pmos w=1u l=10u ng=1
Vr r_drain 0 0.45
xbuf buf_drain bp_buf vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Vbuf buf_drain 0 0.45
.control
op
print i(vref) i(vls) i(vr) i(vbuf)
.endc
.end
"""
    return solved(*simulate(deck))


def crossings():
    lines = ["tune_dac and bias_mirror", "", f"Made by: {records.COMMAND} crossings_dac", ""]
    lines.append("tune_dac: the dac bench's sweep of all 64 codes (load current in nA, smallest step in units of the "
                 "mean step).")
    lines.append("")
    rows = []
    for case in CASES:
        figures, fell_back = dac_sweep(case)
        if figures is None:
            rows.append([case] + ["fell back at codes " + str(fell_back)] + [""] * 5)
            continue
        rows.append([case, fmt(figures["load_0_na"]), fmt(figures["load_7_na"]), fmt(figures["load_63_na"]),
                     fmt(figures["min_step_units"], 1, 3), figures["min_step_code"], figures["monotonic"]])
    lines += table(rows, ["case", "load_0_na", "load_7_na", "load_63_na", "min_step_units", "at_code", "monotonic"])
    lines += ["", "bias_mirror: test mode on, each line loaded with one unit copy whose drain sits at 0.45 V "
                  "(current in nA; one unit is 1 nA by design, bp_buf 100 nA).", ""]
    rows = []
    for case in CASES:
        values = bias_lines(case)
        rows.append([case, fmt(values["i(vref)"], 1e9), fmt(-values["i(vls)"], 1e9), fmt(values["i(vr)"], 1e9),
                     fmt(values["i(vbuf)"], 1e9)])
    lines += table(rows, ["case", "bp_ref_unit_na", "bn_ls_unit_na", "bp_r_unit_na", "bp_buf_na"])
    lines += ["", "Cases: tt, slow_cold and fast_hot as in the sign-off configuration; ff_1v08_70c is ff at 1.08 V "
                  "and 70 C with passives bcs; ss_1v32_0c is ss at 1.32 V and 0 C with passives wcs; tt_wcs and "
                  "tt_bcs are tt at 1.2 V and 27 C with the passives at wcs and at bcs."]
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


def main(names):
    for name in names or RECORDS:
        began = time.time()
        RECORDS[name]()
        print(f"{name}: {time.time() - began:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
