"""Block runs of test_buf outside signoff: the headroom record, the crossings and the block note's tables.

Run from the project root after `make netlist`, for example: python3 benches/records/test_buf.py headroom
"""

import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
COMMAND = "python3 benches/records/test_buf.py"
LEVELS = ("0.15", "0.25", "0.40")
CELLS = ("bias_mirror", "test_buf")

# cases beyond the sign-off corners: (process, passives, vdd, temp)
FAST_LOW = {"ff_1v08_70c": ("ff", "bcs", 1.08, 70)}
CROSSINGS = {
    "ff_1v08_70c": ("ff", "bcs", 1.08, 70),
    "ss_1v32_0c": ("ss", "wcs", 1.32, 0),
    "ss_passives_bcs": ("ss", "bcs", 1.08, 0),
    "ff_passives_wcs": ("ff", "wcs", 1.32, 70),
}

# Rls in the block decks, the output impedance of the core's level shifter, and the sink behind it
SOURCE_OHMS = 5e6
SINK_PA = 5000

DC_KEYS = ("pin", "gate", "follower_vsg", "follower_vsd", "follower_vdsat", "source_vsd", "source_vdsat",
           "source_ua", "follower_ua", "diode_na", "supply_ua", "ls_drop_uv")
OFF_KEYS = ("pin", "gate", "supply_na", "ls_drop_uv")


def load_config():
    """Sign-off corners and simulator options, as the configuration gives them."""
    with open(os.path.join(ROOT, "signoff", "peal4c.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    with open(os.path.join(ROOT, "signoff", "peal4c.toml"), "rb") as handle:
        config = tomllib.load(handle)
    corners = {corner["name"]: (corner["process"], corner.get("cap", "typ"), corner["vdd"], corner["temp"])
               for corner in limits["corner"]}
    return corners, config["spice"]["options"]


def header(case, cells=CELLS, options=None):
    process, passives, vdd, temp = case
    if options is None:
        options = load_config()[1]
    lines = [
        f"* test_buf run at {process}, passives {passives}, {vdd} V, {temp} C",
        f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
        f".lib {KIT}/models/cornerCAP.lib cap_{passives}",
        f".lib {KIT}/models/cornerRES.lib res_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".option {options} seed=1",
    ]
    lines += [f".include {ROOT}/build/netlist/{cell}.spice" for cell in cells]
    return "\n".join(lines) + "\n"


def deck_body(name):
    """A bench under benches/, without its title line, with $ROOT filled in."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read()
    return text.split("\n", 1)[1].replace("$ROOT", ROOT)


def simulate(deck):
    """Runs ngspice on one deck and returns its standard output; any failure raises."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        with open(os.path.join(KIT, ".spiceinit")) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
            target.write(source.read())
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=1800)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{text[-3000:]}")

    # ngspice carries on from a pseudo-transient when Newton fails; such a point is not a DC solution
    if "source stepping failed" in text:
        raise RuntimeError("ngspice found no DC solution:\n" + text[-3000:])
    for line in text.splitlines():
        if re.search(r"\bmeas\w*\b.*\bfailed\b|^Error", line.strip(), re.IGNORECASE):
            raise RuntimeError(f"ngspice reported: {line.strip()}")
    return text


def fields(line, tag):
    """The key=value fields of one 'tag: ...' line; anything else on it is an error."""
    values = {}
    for token in line[len(tag) + 1:].split():
        name, equals, value = token.partition("=")
        if not equals or not name:
            raise ValueError(f"garbled field {token!r} in: {line}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"not a number in {token!r} in: {line}") from None
    return values


def tagged(text, tag, keys):
    """Every 'tag:' line merged into one dict, which must hold every key."""
    values = {}
    for line in text.splitlines():
        if line.startswith(tag + ":"):
            values.update(fields(line, tag))
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"'{tag}' lacks {', '.join(missing)}")
    return values


def parse(text, tag, keys, levels=LEVELS):
    """Collects 'tag: ls=L key=value ...' lines into {L: {key: value}}, and demands every key at every level."""
    points = {}
    for line in text.splitlines():
        if not line.startswith(tag + ":"):
            continue
        values = fields(line, tag)
        if "ls" not in values:
            raise ValueError(f"no ls level in: {line}")
        points.setdefault(f"{values.pop('ls'):.2f}", {}).update(values)
    for level in levels:
        if level not in points:
            raise ValueError(f"no '{tag}' result at ls = {level} V")
        missing = [key for key in keys if key not in points[level]]
        if missing:
            raise ValueError(f"'{tag}' at ls = {level} V lacks {', '.join(missing)}")
    return points


def scalars(text, names):
    """Values that ngspice printed as 'name = value'."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("ngspice printed no " + ", ".join(missing))
    return values


def source_margin(point):
    """M7's source-drain voltage above its saturation voltage; negative once it leaves saturation."""
    return point["source_vsd"] - point["source_vdsat"]


def into_ls_pa(point, ohms=SOURCE_OHMS):
    """The buffer's DC current into ls, from ls's rise above its source; positive opposes the core's sink."""
    return point["ls_drop_uv"] * 1e-6 / ohms * 1e12


def with_figures(points):
    for point in points.values():
        if "source_vsd" in point:
            point["source_margin"] = source_margin(point)
        point["into_ls_pa"] = into_ls_pa(point)
    return points


def worst(cases, key):
    """The (case, level) whose value of key is smallest, over {case: {level: {key: value}}}."""
    pairs = [(points[level][key], case, level) for case, points in cases.items() for level in points]
    if not pairs:
        raise ValueError("nothing to pick a worst case from")
    value, case, level = min(pairs)
    return case, level, value


def largest(cases, key):
    """The (case, level) whose value of key is largest in magnitude, over {case: {level: {key: value}}}."""
    pairs = [(abs(points[level][key]), case, level, points[level][key]) for case, points in cases.items()
             for level in points]
    if not pairs:
        raise ValueError("nothing to pick a largest value from")
    _, case, level, value = max(pairs)
    return case, level, value


def dc_points(case, options=None):
    text = simulate(header(case, options=options) + deck_body("blocks/test_buf_dc.sp"))
    return with_figures(parse(text, "on", DC_KEYS)), with_figures(parse(text, "off", OFF_KEYS))


def table(columns, rows):
    widths = [max(len(str(column)), *(len(str(row[i])) for row in rows)) for i, column in enumerate(columns)]
    lines = ["  ".join(str(c).ljust(w) for c, w in zip(columns, widths)).rstrip(),
             "  ".join("-" * w for w in widths)]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def level_rows(cases):
    """One row per case and ls level: the source's VSD against its saturation, the follower and the pin."""
    rows = []
    for name, (on, _) in cases.items():
        for level in LEVELS:
            point = on[level]
            rows.append([name, level, f"{point['source_vsd']:.3f}", f"{point['source_vdsat']:.3f}",
                         f"{point['source_margin']:.3f}", f"{point['gate']:.3f}", f"{point['follower_vsg']:.3f}",
                         f"{point['follower_vsd']:.3f}", f"{point['follower_vdsat']:.3f}", f"{point['pin']:.3f}",
                         f"{point['source_ua']:.3f}", f"{point['into_ls_pa']:.1f}"])
    return rows


LEVEL_COLUMNS = ["case", "ls_v", "M7_vsd_v", "M7_vdsat_v", "M7_margin_v", "M6_gate_v", "M6_vsg_v", "M6_vsd_v",
                 "M6_vdsat_v", "pin_v", "M7_ua", "into_ls_pa"]


def off_rows(cases):
    rows = []
    for name, (_, off) in cases.items():
        rows.append([name] + [f"{off[level]['into_ls_pa']:.1f}" for level in LEVELS]
                    + [f"{off['0.25']['supply_na']:.3f}"])
    return rows


OFF_COLUMNS = ["case", "into_ls_pa_0.15", "into_ls_pa_0.25", "into_ls_pa_0.40", "supply_na"]


def headroom():
    corners, options = load_config()
    cases = dict(corners)
    cases.update(FAST_LOW)
    results = {name: dc_points(case, options) for name, case in cases.items()}
    case, level, value = worst({name: on for name, (on, _) in results.items()}, "source_margin")
    on_case, on_level, on_value = largest({name: on for name, (on, _) in results.items()}, "into_ls_pa")
    off_case, off_level, off_value = largest({name: off for name, (_, off) in results.items()}, "into_ls_pa")
    text = [
        f"test_buf headroom, written by `{COMMAND} headroom` from benches/blocks/test_buf_dc.sp on the schematic netlists",
        "",
        "ls is driven from a source through 5 MOhm (U_T over the 5 nA in Mls), test mode on, bias from bias_mirror",
        "with the 5 nA reference. M7 is the current source, M6 the follower. Voltages in V, currents as named.",
        "into_ls_pa is the buffer's DC current into ls (positive pushes against the core's sink).",
        "",
        table(LEVEL_COLUMNS, level_rows(results)),
        "",
        f"Least margin of M7 above its saturation voltage: {value:.3f} V at {case}, ls = {level} V.",
        "",
        "Test mode off (current into ls at each ls level, and the block's supply current at ls = 0.25 V):",
        "",
        table(OFF_COLUMNS, off_rows(results)),
        "",
        f"Largest DC current into ls: {on_value:.1f} pA in test mode ({on_case}, ls = {on_level} V) and "
        f"{off_value:.1f} pA with test mode off ({off_case}, ls = {off_level} V),",
        f"that is {abs(on_value) / SINK_PA:.2%} and {abs(off_value) / SINK_PA:.2%} of the 5 nA sink in Mls.",
        "",
        "Cases: " + "; ".join(f"{name} = {p}, passives {c}, {v} V, {t} C" for name, (p, c, v, t) in cases.items()) + ".",
    ]
    path = os.path.join(ROOT, "doc", "records", "testbuf_headroom.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("\n".join(text))


def testmode_channel(case, options):
    """The testmode bench on the whole channel at one case, as signoff runs it at its corners."""
    cells = ("c4_core", "tune_dac", "bias_mirror", "test_buf")
    text = simulate(header(case, cells, options) + deck_body("testmode.sp"))
    return scalars(text, ("f0_shift_pct", "track_db", "buffer_db"))


def crossings():
    _, options = load_config()
    block = {name: dc_points(case, options) for name, case in CROSSINGS.items()}
    channel = {name: testmode_channel(case, options) for name, case in CROSSINGS.items()}
    case, level, value = worst({name: on for name, (on, _) in block.items()}, "source_margin")
    channel_rows = [[name, f"{values['f0_shift_pct']:.4f}", f"{values['track_db']:.4f}", f"{values['buffer_db']:.3f}"]
                    for name, values in channel.items()]
    text = [
        f"Crossings run once outside CI, written by `{COMMAND} crossings` on the schematic netlists.",
        "",
        "## test_buf",
        "",
        "Shortest bench, benches/blocks/test_buf_dc.sp (operating points at ls = 0.15, 0.25 and 0.40 V, test mode on and off):",
        "",
        table(LEVEL_COLUMNS, level_rows(block)),
        "",
        f"Least margin of M7 above its saturation voltage: {value:.3f} V at {case}, ls = {level} V.",
        "",
        table(OFF_COLUMNS, off_rows(block)),
        "",
        "The block has no kit passives, so the passive corners change nothing in it. They act on the channel,",
        "so the testmode bench (benches/testmode.sp, code 5) was run at the same cases on the whole channel:",
        "",
        table(["case", "f0_shift_pct", "track_db", "buffer_db"], channel_rows),
        "",
        "The specification's limits are 3% for f0_shift_pct and 0.5 dB for track_db.",
        "Cases: " + "; ".join(f"{name} = {p}, passives {c}, {v} V, {t} C" for name, (p, c, v, t) in CROSSINGS.items()) + ".",
    ]
    path = os.path.join(ROOT, "doc", "records", "crossings_buf.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("\n".join(text))


def ac():
    corners, options = load_config()
    rows = []
    for name, case in corners.items():
        text = simulate(header(case, options=options) + deck_body("blocks/test_buf_ac.sp"))
        on = parse(text, "ac_on", ("gain_1k", "flat_db", "cin_ff", "pole_hz"))
        off = parse(text, "ac_off", ("isolation_db", "cin_ff"), levels=("0.25",))
        for level in LEVELS:
            point = on[level]
            rows.append([name, level, f"{point['gain_1k']:.4f}", f"{point['flat_db']:.4f}", f"{point['cin_ff']:.1f}",
                         f"{point['pole_hz'] / 1e3:.0f}", f"{off['0.25']['cin_ff']:.1f}",
                         f"{off['0.25']['isolation_db']:.0f}"])
    print(table(["corner", "ls_v", "gain_1k", "flat_db_100hz_10khz", "cin_ff", "pole_khz", "cin_off_ff",
                 "isolation_off_db"], rows))


def tran():
    corners, options = load_config()
    rows = []
    for name, case in corners.items():
        text = simulate(header(case, options=options) + deck_body("blocks/test_buf_tran.sp"))
        switch_on = tagged(text, "switch_on", ("charge_fc", "ls_peak_mv", "settle_us", "pp_ratio", "supply_on_ua",
                                               "supply_off_na"))
        top = tagged(text, "top", ("margin_min", "pin_max", "pp_ratio"))
        switch_off = tagged(text, "switch_off", ("charge_fc",))
        thd = [float(value) for value in re.findall(r"THD:\s*(\S+)\s*%", text)]
        if len(thd) != 2:
            raise ValueError(f"expected two Fourier results at {name}, found {len(thd)}")
        rows.append([name, f"{switch_on['settle_us']:.1f}", f"{switch_on['pp_ratio']:.4f}", f"{thd[0]:.3f}",
                     f"{switch_on['charge_fc']:.1f}", f"{switch_on['ls_peak_mv']:.0f}", f"{switch_off['charge_fc']:.2f}",
                     f"{top['margin_min']:.3f}", f"{top['pin_max']:.3f}", f"{thd[1]:.3f}",
                     f"{switch_on['supply_on_ua']:.3f}", f"{switch_on['supply_off_na']:.3f}"])
    print(table(["corner", "settle_us", "pp_ratio", "thd_pct", "charge_on_fc", "ls_peak_mv", "charge_off_fc",
                 "top_margin_v", "top_pin_v", "top_thd_pct", "supply_on_ua", "supply_off_na"], rows))


def switch():
    corners, options = load_config()
    cells = ("c4_core", "tune_dac", "bias_mirror", "test_buf")
    rows = []
    for name, case in corners.items():
        text = simulate(header(case, cells, options) + deck_body("blocks/test_buf_switch.sp"))
        values = tagged(text, "switch", ("on_step_mv", "ls_step_mv", "recover_us", "shift_mv", "off_step_mv",
                                         "return_mv"))
        rows.append([name, f"{values['ls_step_mv']:.0f}", f"{values['on_step_mv']:.1f}", f"{values['recover_us']:.0f}",
                     f"{values['shift_mv']:.3f}", f"{values['off_step_mv']:.2f}", f"{values['return_mv']:.3f}"])
    print(table(["corner", "ls_step_mv", "out_step_on_mv", "recover_1mv_us", "out_shift_mv", "out_step_off_mv",
                 "out_return_mv"], rows))


RUNS = {"headroom": headroom, "crossings": crossings, "ac": ac, "tran": tran, "switch": switch}


def main(names):
    unknown = [name for name in names if name not in RUNS]
    if unknown or not names:
        raise SystemExit(f"usage: {COMMAND} {' | '.join(RUNS)} (unknown: {', '.join(unknown) or 'none given'})")
    for name in names:
        RUNS[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
