"""Block runs that give the model its parameters, on the c4_core netlist that signoff simulates.

Each run copies devices out of c4_core by the nets they touch, so that the extraction's own
fingers, sizes and wiring capacitors are the ones measured.
"""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from parameters import Parameters, check, thermal_voltage

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post"))
from decks import BenchError, printed, simulate  # noqa: E402

CODE = 5
IREF = 5e-9

# x and out levels for the first pass of the DAC, before the blocks below have found them
FIRST_X, FIRST_OUT = 0.45, 0.65


class BlockError(BenchError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: str

    def line(self, prefix, net_map):
        nets = [net_map(net) for net in self.nets]
        return " ".join([f"X{prefix}_{self.name[1:]}", *nets, self.model, self.params])


@dataclass
class Capacitor:
    name: str
    nets: list
    farads: float


class Netlist:
    """The c4_core subcircuit: kit devices (X lines) and extracted wiring capacitors (C lines)."""

    def __init__(self, text, cell="c4_core"):
        lines = join_continuations(text)
        try:
            start = next(i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line))
            end = next(i for i in range(start, len(lines)) if re.match(r"(?i)\.ends", lines[i]))
        except StopIteration:
            raise BlockError(f"the netlist has no complete subcircuit {cell}") from None

        self.devices, self.capacitors = [], []
        for line in lines[start + 1:end]:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            kind = words[0][0].upper()
            if kind == "X":
                split = next((i for i, word in enumerate(words) if "=" in word), len(words))
                if split < 4:
                    raise BlockError(f"unreadable device line: {line}")
                self.devices.append(Device(words[0], words[1:split - 1], words[split - 1], " ".join(words[split:])))
            elif kind == "C" and len(words) == 4:
                self.capacitors.append(Capacitor(words[0], words[1:3], parse_value(words[3])))
            else:
                raise BlockError(f"c4_core holds an element the model does not know: {line}")

    def mos(self, touching, role=None):
        """MOS devices with a terminal on `touching`; role 'gate' asks for the gate only."""
        found = []
        for device in self.devices:
            if not device.model.startswith("sg13_lv_"):
                continue
            if role == "gate":
                if device.nets[1] == touching:
                    found.append(device)
            elif touching in device.nets:
                found.append(device)
        return found

    def mim(self, first, second):
        return [d for d in self.devices if d.model == "cap_cmim" and set(d.nets) == {first, second}]

    def wiring(self, first, second=None):
        """Extracted capacitors on `first`, and to `second` only when it is given."""
        return [c for c in self.capacitors if first in c.nets and (second is None or second in c.nets)]


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def parse_value(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", word.lower())
    if not match:
        raise BlockError(f"unreadable value {word}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def require(netlist: Netlist, what, found, count=None):
    if not found or (count is not None and len(found) != count):
        raise BlockError(f"c4_core: {what} not found as expected ({len(found)} found)")
    return found


# Decks

def mapper(prefix, held):
    """Net names in a block: the supplies stay, nets in `held` get their given names, the rest a prefix."""
    def map_net(net):
        if net == "vdd":
            return "vdd"
        if net == "vss":
            return "0"
        if net in held:
            return held[net]
        return f"{prefix}_{net}"
    return map_net


def bias_block():
    """bias_mirror on the bench's 5 nA reference, test mode off; its bn_ls biases the ls sinks."""
    return [f"Iref a_iref 0 {IREF:g}", "xbias a_iref 0 a_bp_ref a_bn_ls a_bp_r a_bp_buf vdd 0 bias_mirror"]


def dac_block(netlist, vdd, x_level, out_level):
    """bias_mirror and tune_dac at the code, bp_t loaded by every core gate on it.

    The core's drains are held at x and out levels, and the drain currents of M3 and Ml are read
    from those sources.
    """
    loads = require(netlist, "devices on bp_t", netlist.mos("bp_t", role="gate"))
    drains = {"out": "a_out", "x": "a_x"}
    held = {"bp_t": "a_bp_t", **drains}
    lines = [
        *bias_block(),
        "xdac a_bp_ref " + " ".join(f"a_code{bit}" for bit in range(5, -1, -1)) + " 0 a_bp_t vdd 0 tune_dac",
        *[f"Va_code{bit} a_code{bit} 0 {vdd if (CODE >> bit) & 1 else 0}" for bit in range(6)],
        f"Va_out a_out 0 {out_level:.6g}",
        f"Va_x a_x 0 {x_level:.6g}",
    ]
    # the replica and M2's bias branch load bp_t too; their drains sit near x
    other = sorted({net for d in loads for net in (d.nets[0], d.nets[2])
                    if net not in ("vdd", "out", "x") and not net.startswith("p_")})
    for net in other:
        held[net] = f"a_{net}"
        lines.append(f"Va_{net} a_{net} 0 {x_level:.6g}")
    net_map = mapper("a", held)
    lines += [device.line("a", net_map) for device in loads]
    return lines


CASCODE_NETS = {"x", "out", "d1", "s", "vc2", "sb", "p_m3b", "bp_t", "vdd", "vss"}


def cascode_block(netlist, bp_t, out_level=0.7):
    """M1 on its raised source under the cascode M2, whose gate comes from its own bias branch.

    x and out come from sources, and bp_t, the bias branch's gate, is the net named.
    """
    devices = {}
    for net in ("d1", "s", "vc2", "sb", "p_m3b"):
        for device in netlist.mos(net):
            if set(device.nets) <= CASCODE_NETS:
                devices[device.name] = device
    require(netlist, "M1, Md, M2 and M2's bias branch", list(devices))
    net_map = mapper("c", {"x": "c_x", "out": "c_out", "bp_t": bp_t})
    return ["Vc_x c_x 0 0.5", f"Vc_out c_out 0 {out_level:.6g}", *[device.line("c", net_map) for device in devices.values()]]


def m3_block(netlist, bp_t):
    """M3's two stacked halves on bp_t, out from a swept source."""
    devices = require(netlist, "M3 (bp_t to out)", [d for d in netlist.mos("bp_t", role="gate")
                                                   if set(d.nets) <= {"vdd", "bp_t", "p_m3", "out"}])
    net_map = mapper("m", {"out": "m_out", "bp_t": bp_t})
    return ["Vm_out m_out 0 0.7", *[device.line("m", net_map) for device in devices]]


def follower_block(netlist, x_level):
    """Mf with its source and well on x held, and g swept."""
    devices = require(netlist, "Mf (source x, drain vss, gate g)",
                      [d for d in netlist.mos("g", role="gate") if "x" in d.nets])
    net_map = mapper("b", {"x": "b_x", "g": "b_g"})
    return [
        f"Vb_x b_x 0 {x_level:.6g}",
        f"Vb_g b_g 0 {x_level - 0.3:.6g}",
        *[device.line("b", net_map) for device in devices],
    ]


def push_pull_devices(netlist):
    """Mp: the devices with their gate on h, from vdd into out."""
    return require(netlist, "Mp (gate h, into out)", [d for d in netlist.mos("h", role="gate")
                                                      if set(d.nets) <= {"vdd", "h", "p_mp", "out"}])


def push_pull_block(netlist, vdd, out_level):
    """Mp alone, its gate h from a swept source, out held."""
    net_map = mapper("p", {"h": "p_h", "out": "p_out"})
    return [f"Vp_h p_h 0 {vdd - 0.3:.6g}", f"Vp_out p_out 0 {out_level:.6g}",
            *[device.line("p", net_map) for device in push_pull_devices(netlist)]]


# h's own network ends at these nets; everything else reached from h through a device belongs to it
H_BOUNDARY = {"vdd", "vss", "bp_t", "x", "out", "settle", "settle_n", "in"}


def gate_network_block(netlist, levels):
    """h with Mp, its divider, its resistor and that resistor's bias, x driven and out held.

    The operating point gives h's rest level with every gate and switch leakage on it, the .ac
    at 1 kHz the divider's ratio and the load it puts on x.
    """
    nets, devices, grown = {"h"}, [], True
    while grown:
        grown = False
        for device in netlist.devices:
            if device not in devices and nets & set(device.nets):
                devices.append(device)
                new = set(device.nets) - H_BOUNDARY - nets
                grown = grown or bool(new)
                nets |= new
    require(netlist, "the divider (x to h)", netlist.mim("x", "h"))
    held = {"h": "h_h", "x": "h_x", "out": "h_out", "bp_t": "h_bp_t", "settle": "0", "settle_n": "vdd"}
    lines = [f"Vh_x h_x 0 dc {levels['x']:.6g} ac 1", f"Vh_out h_out 0 {levels['out']:.6g}",
             f"Vh_bp_t h_bp_t 0 {levels['bp_t']:.6g}"]
    net_map = mapper("h", held)
    lines += [device.line("h", net_map) for device in devices]
    for cap in netlist.wiring("h"):
        a, b = (net_map(net) if net in nets or net in held else "0" for net in cap.nets)
        lines.append(f"Ch_{cap.name[1:]} {a} {b} {cap.farads:.6g}")
    return lines


def shifter_block(netlist):
    """Mls with its sink, out swept, the sink biased by the DAC block's bias_mirror."""
    shifter = require(netlist, "Mls (gate out, source ls)", [d for d in netlist.mos("out", role="gate") if "ls" in d.nets])
    sink = require(netlist, "the ls sink (gate bn_ls)", [d for d in netlist.mos("bn_ls", role="gate") if "ls" in d.nets])
    net_map = mapper("l", {"out": "l_out", "ls": "l_ls", "bn_ls": "a_bn_ls"})
    return ["Vl_out l_out 0 0.7", *[device.line("l", net_map) for device in shifter + sink]]


def attenuator_block(netlist, levels):
    """Ca, Cb, every device and wiring capacitor on g; out and x driven, g biased through 1e15 Ohm."""
    ca = require(netlist, "Ca (out to g)", netlist.mim("out", "g"))
    cb = require(netlist, "Cb (x to g)", netlist.mim("x", "g"))
    devices = netlist.mos("g")
    # Mr's gates go to vss, because one segment with its gate at g would conduct tens of nS at
    # fast_hot, where the whole chain is biased above 22 GOhm and carries nothing at f0
    held = {"out": "t_out", "x": "t_x", "g": "t_g", "settle": "0", "settle_n": "vdd", "vr": "0"}
    lines = [
        f"Vt_out t_out 0 dc {levels['out']:.6g} ac 1",
        f"Vt_x t_x 0 dc {levels['x']:.6g} ac 0",
        f"Vt_gbias t_gbias 0 {levels['g']:.6g}",
        "Rt_gbias t_g t_gbias 1e15",
    ]
    others = sorted({net for d in devices for net in d.nets} - set(held) - {"vdd", "vss"})
    for net in others:
        held[net] = f"t_{net}"
        lines.append(f"Vt_{net} t_{net} 0 {levels['g']:.6g}")
    net_map = mapper("t", held)
    lines += [device.line("t", net_map) for device in ca + cb + devices]
    for cap in netlist.wiring("g"):
        a, b = (held.get(net, "0") if net not in ("vdd", "vss") else "0" for net in cap.nets)
        lines.append(f"Ct_{cap.name[1:]} {a} {b} {cap.farads:.6g}")
    return lines


MIM_GROUPS = {"c1": ("in", "x"), "c2": ("out", "x"), "cw": ("x", "vss"), "cl": ("out", "vss")}


def mim_block(netlist):
    """The four capacitor arrays, each alone across its own source, at the corner's cap_cmim."""
    lines = []
    for name, (first, second) in MIM_GROUPS.items():
        devices = require(netlist, f"{name} ({first} to {second})", netlist.mim(first, second))
        net_map = mapper("k", {first: f"k_{name}", second: "0"})
        lines.append(f"Vk_{name} k_{name} 0 dc 0 ac 1")
        lines += [device.line(f"k{name}", net_map) for device in devices]
    return lines


def node_block(netlist, node, levels):
    """Every MOS device on `node` at its operating point, node driven, its other nets held.

    Mf's gate follows x in this run, because its gate capacitance to x belongs to Cb and is
    measured with the attenuator. Mls's source ls floats on its sink, as it follows out.
    """
    devices = [d for d in netlist.mos(node)]
    held = {node: f"n{node}_drive", "settle": "0", "settle_n": "vdd", "bn_ls": "a_bn_ls"}
    lines = [f"Vn{node}_drive n{node}_drive 0 dc {levels[node]:.6g} ac 1"]
    if node == "x":
        held["g"] = "nx_g"
        lines.append(f"Vnx_g nx_g 0 dc {levels['g']:.6g} ac 1")
    extra = []
    if node == "out":
        extra = [d for d in netlist.mos("bn_ls", role="gate") if "ls" in d.nets]
        held["ls"] = "nout_ls"
    others = sorted({net for d in devices + extra for net in d.nets} - set(held) - {"vdd", "vss"})
    for net in others:
        if net not in levels:
            raise BlockError(f"no level for net {net} beside {node}")
        held[net] = f"n{node}_{net}"
        lines.append(f"Vn{node}_{net} n{node}_{net} 0 {levels[net]:.6g}")
    net_map = mapper(f"n{node}", held)
    lines += [device.line(f"n{node}", net_map) for device in devices + extra]
    return lines


# The tables feed a large-signal run whose tones move currents by a few pA, so the sweeps are
# solved tighter than the benches' reltol of 1e-4, whose noise alone read as 0.5% THD. The
# operating points before them keep the benches' options, with which they converge.
TIGHT = "option reltol=1e-6"


def deck(title, header, netlist_path, body, control):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist_path}", "Vdd vdd 0 {vdd}", *body,
                      ".control", *control, ".endc", ".end", ""])


# Runs

def table(folder, name, columns):
    """wrdata output: pairs of (sweep, value) columns; the sweep is kept once."""
    try:
        data = np.loadtxt(os.path.join(folder, name), ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{name}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 16 or not np.all(np.isfinite(data)):
        raise BlockError(f"{name}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def crossing(sweep, values, target, what):
    """The sweep value where `values` first passes `target` (both rising or both falling)."""
    sign = np.sign(values - target)
    change = np.nonzero(np.diff(sign) != 0)[0]
    if not len(change):
        raise BlockError(f"{what} never reaches {target:.4g} over the sweep")
    i = change[0]
    t = (target - values[i]) / (values[i + 1] - values[i])
    return sweep[i] + t * (sweep[i + 1] - sweep[i])


def window(volts, amps, centre, half_width, what):
    """Points within half_width of centre, where the current is positive and rising."""
    keep = np.abs(volts - centre) <= half_width
    volts, amps = volts[keep], amps[keep]
    if len(volts) < 16 or np.any(amps <= 0) or np.any(np.diff(amps) <= 0):
        raise BlockError(f"{what}: the current is not positive and rising within {half_width} V of {centre:.4g} V")
    return volts, amps


def agreement(table_value, run_value, what, within=0.02):
    """A table swept by itself against the same current in a run whose .op converged."""
    if not (run_value > 0 and abs(table_value - run_value) <= within * run_value):
        raise BlockError(f"{what} disagree: {table_value:.5g} against {run_value:.5g}")


def divider(ratio, frequency):
    """c and the corner in Hz of a high-pass divider c s / (s + omega_c), from h / x at one frequency.

    1 / ratio = (1 - j f_c / f) / c, so its real part gives c and its imaginary part the corner.
    """
    inverse = 1 / ratio
    if not (inverse.real > 0 and inverse.imag <= 0):
        raise BlockError(f"h / x = {ratio:.4g} is not a high-pass divider")
    return 1 / inverse.real, -frequency * inverse.imag / inverse.real


def log_slope(volts, amps, at):
    return float(np.interp(at, volts[1:-1], np.gradient(np.log(amps), volts)[1:-1]))


def measure(folder, header, netlist_path, corner, vdd, temp_c):
    with open(netlist_path) as handle:
        netlist = Netlist(handle.read())
    u_t = thermal_voltage(temp_c)

    # pass 1: tuning currents with guessed drain levels, and M1's transfer at a guessed out
    control = ["op", "let ih = i(va_out)", "let il = i(va_x)", "print ih il",
               f"dc vc_x 0 {vdd:.4g} 0.001", "let m1 = -i(vc_out)", "wrdata m1.txt m1 v(c_s) v(c_d1) v(c_vc2)"]
    body = dac_block(netlist, vdd, FIRST_X, FIRST_OUT) + cascode_block(netlist, "a_bp_t", FIRST_OUT)
    log = simulate(folder, "blocks_1", deck("model blocks, first pass", header, netlist_path, body, control))
    first_vx, (first_ids, first_s, first_d1, first_vc2) = table(folder, "m1.txt", 4)
    x0 = crossing(first_vx, first_ids, printed(log, "ih"), "M1's current")

    # pass 2: tuning at those levels, and the level shifter
    control = ["op", "let ih = i(va_out)", "let il = i(va_x)", "let bp_t = v(a_bp_t)", "print ih il bp_t",
               f"dc vl_out 0.2 {vdd:.4g} 0.002", "wrdata ls.txt v(l_ls)"]
    body = dac_block(netlist, vdd, x0, x0 + 0.2) + shifter_block(netlist)
    log = simulate(folder, "blocks_2", deck("model blocks, second pass", header, netlist_path, body, control))
    i_tau_l, bp_t, dac_i_tau_h = printed(log, "il"), printed(log, "bp_t"), printed(log, "ih")
    if not i_tau_l > 0:
        raise BlockError(f"I_tau_l has the wrong sign: {i_tau_l}")

    # pass 3: the large-signal tables, bp_t held at the DAC's level: M1 under M2 over x and out
    # (from just above s to the supply), M3 over out, and Mf over its gate
    s_guess = float(np.interp(x0, first_vx, first_s))
    vx_grid = np.round(x0 + np.arange(-0.3, 0.3 + 1e-9, 0.004), 4)
    out_grid = np.round(np.arange(math.ceil((s_guess + 0.02) * 100) / 100, vdd + 1e-9, 0.01), 4)
    # One deck each, because together they failed the .op at fast_hot. At fast_hot the M3 deck's
    # .op still falls back to a transient one, so that deck alone may, and its table is checked
    # against the DAC run, whose .op converged.
    held_bp_t = f"Vc_bp_t c_bp_t 0 {bp_t:.6g}"
    runs = {
        "m1": ([held_bp_t] + cascode_block(netlist, "c_bp_t"),
               [f"dc vc_x {vx_grid[0]:.4f} {vx_grid[-1]:.4f} 0.004 vc_out {out_grid[0]:.4f} {out_grid[-1]:.4f} 0.01",
                "let m1 = -i(vc_out)", "wrdata m1_2d.txt m1"]),
        "m3": ([held_bp_t] + m3_block(netlist, "c_bp_t"),
               [f"dc vm_out 0.2 {vdd:.4g} 0.002", "wrdata m3.txt i(vm_out)"]),
        "mf": (follower_block(netlist, x0),
               [f"dc vb_g {x0 - 0.6:.4g} {x0:.4g} 0.001", "let mf = -i(vb_x)", "wrdata mf.txt mf"]),
        "mp": (push_pull_block(netlist, vdd, x0 + 0.2),
               [f"dc vp_h {vdd - 0.7:.4g} {vdd - 0.02:.4g} 0.001", "wrdata mp.txt i(vp_out)"]),
    }
    for name, (body, control) in runs.items():
        simulate(folder, f"blocks_3_{name}", deck(f"model blocks, {name} table", header, netlist_path, body,
                                                  [TIGHT] + control), fallback_ok=name == "m3")

    mf_g, (mf_ids,) = table(folder, "mf.txt", 1)
    mf_vxg, mf_ids = x0 - mf_g[::-1], mf_ids[::-1]
    xg0 = crossing(mf_vxg, mf_ids, i_tau_l, "Mf's current")
    mf_vxg, mf_ids = window(mf_vxg, mf_ids, xg0, 0.2, "Mf")
    kappa_p = u_t * log_slope(mf_vxg, mf_ids, xg0)

    g0 = x0 - xg0
    out_sweep, (ls,) = table(folder, "ls.txt", 1)
    out0 = crossing(out_sweep, ls, g0, "ls")
    m3_vout, (m3_ids,) = table(folder, "m3.txt", 1)
    keep = m3_ids > 0.05 * np.max(m3_ids)
    if not np.all(np.diff(np.nonzero(keep)[0]) == 1):
        raise BlockError("M3's current dips inside its range")
    m3_vout, m3_ids = m3_vout[keep], m3_ids[keep]
    i_tau_h = float(np.interp(out0, m3_vout, m3_ids))
    agreement(float(np.interp(x0 + 0.2, m3_vout, m3_ids)), dac_i_tau_h, "M3's table and the DAC run")

    # h's rest level, the divider and its load on x, at the levels found so far
    h_levels = {"x": x0, "out": out0, "bp_t": bp_t}
    control = ["op", "let h0 = v(h_h)", "print h0", "ac lin 1 1k 1k", "let h_re = real(v(h_h))",
               "let h_im = imag(v(h_h))", "let hx_im = imag(i(vh_x))", "print h_re h_im hx_im"]
    log = simulate(folder, "blocks_h", deck("model blocks, Mp's gate network", header, netlist_path,
                                            gate_network_block(netlist, h_levels), control))
    vsg0 = vdd - printed(log, "h0")
    c_h, h_corner_hz = divider(complex(printed(log, "h_re"), printed(log, "h_im")), 1e3)
    c_x_divider = abs(printed(log, "hx_im")) / (2 * math.pi * 1e3)
    mp_h, (mp_ids,) = table(folder, "mp.txt", 1)
    mp_vsg, mp_ids = vdd - mp_h[::-1], mp_ids[::-1]
    mp_vsg, mp_ids = window(mp_vsg, mp_ids, vsg0, 0.2, "Mp")
    i_p = float(np.exp(np.interp(vsg0, mp_vsg, np.log(mp_ids))))
    kappa_pp = u_t * log_slope(mp_vsg, mp_ids, vsg0)

    swept, (flat,) = table(folder, "m1_2d.txt", 1)
    if len(flat) != len(vx_grid) * len(out_grid) or not np.allclose(swept[:len(vx_grid)], vx_grid, atol=1e-6):
        raise BlockError(f"m1_2d.txt: {len(flat)} points, expected {len(vx_grid)} by {len(out_grid)}")
    m1_ids = flat.reshape(len(out_grid), len(vx_grid)).T
    if np.any(m1_ids <= 0):
        raise BlockError("M1's current is not positive over the whole grid")
    at_out0 = np.exp([np.interp(out0, out_grid, np.log(row)) for row in m1_ids])
    x0 = crossing(vx_grid, at_out0, i_tau_h + i_p, "M1's current at out0")
    agreement(float(np.interp(x0, first_vx, first_ids)), i_tau_h + i_p, "M1's table and the first pass")
    gm_per_i = log_slope(vx_grid, at_out0, x0)
    s0 = float(np.interp(x0, first_vx, first_s))
    d1_0 = float(np.interp(x0, first_vx, first_d1))
    vc2_0 = float(np.interp(x0, first_vx, first_vc2))

    # pass 4: capacitances at the operating point
    levels = {"x": x0, "g": g0, "out": out0, "s": s0, "d1": d1_0, "vc2": vc2_0, "h": vdd - vsg0, "p_mp": vdd,
              "bp_t": bp_t, "p_ml": vdd, "p_m3": vdd, "out_rep": out0, "ls_rep": g0, "vr": g0, "r1": g0}
    omega = 2 * math.pi * 1e3
    body = (attenuator_block(netlist, levels) + mim_block(netlist) + node_block(netlist, "x", levels)
            + node_block(netlist, "out", levels) + bias_block())
    control = ["ac lin 1 1k 1k",
               "let a_re = real(v(t_g))", "let ca_im = imag(i(vt_out))",
               *[f"let {name}_im = imag(i(vk_{name}))" for name in MIM_GROUPS],
               "let nx_im = imag(i(vnx_drive))", "let nout_im = imag(i(vnout_drive))",
               "print a_re ca_im " + " ".join(f"{name}_im" for name in MIM_GROUPS) + " nx_im nout_im",
               "alter vt_out ac = 0", "alter vt_x ac = 1", "ac lin 1 1k 1k",
               "let b_re = real(v(t_g))", "print b_re"]
    log = simulate(folder, "blocks_4", deck("model blocks, capacitances", header, netlist_path, body, control))

    a, b = printed(log, "a_re"), printed(log, "b_re")
    ca = abs(printed(log, "ca_im")) / omega / (1 - a)
    cb = b * ca / a
    mim = {name: abs(printed(log, f"{name}_im")) / omega for name in MIM_GROUPS}

    def wiring(node, partner):
        return sum(c.farads for c in netlist.wiring(node, partner))

    # wiring from x and out to any net but each other, g and in counts to ground
    c_x_other = (abs(printed(log, "nx_im")) / omega + c_x_divider + wiring("x", None)
                 - wiring("x", "out") - wiring("x", "g") - wiring("x", "in") - wiring("x", "h"))
    c_o_other = (abs(printed(log, "nout_im")) / omega + wiring("out", None)
                 - wiring("out", "x") - wiring("out", "g"))

    return check({
        "corner": corner, "temp_c": temp_c, "u_t": u_t, "i_tau_h": i_tau_h, "i_tau_l": i_tau_l,
        "gm_per_i": gm_per_i, "kappa_p": kappa_p, "a": a, "b": b, "ca": ca, "cb": cb,
        "c1": mim["c1"] + wiring("in", "x"), "c2": mim["c2"] + wiring("out", "x"),
        "cw": mim["cw"], "cl": mim["cl"], "c_x_other": c_x_other, "c_o_other": c_o_other,
        "x0": x0, "xg0": xg0, "out0": out0, "m1_vx": list(vx_grid), "m1_vout": list(out_grid),
        "m1_ids": list(m1_ids.ravel()), "mf_vxg": list(mf_vxg), "mf_ids": list(mf_ids),
        "m3_vout": list(m3_vout), "m3_ids": list(m3_ids),
        "c_h": c_h, "h_corner_hz": h_corner_hz, "i_p": i_p, "kappa_pp": kappa_pp, "vsg0": vsg0, "mp_vsg": list(mp_vsg), "mp_ids": list(mp_ids),
    })


def describe(p: Parameters):
    return {"i_tau_h_na": p.i_tau_h * 1e9, "i_tau_l_na": p.i_tau_l * 1e9, "gm_per_i": p.gm_per_i,
            "kappa_p": p.kappa_p, "atten_a": p.a, "atten_b": p.b, "ca_pf": p.ca * 1e12, "cb_pf": p.cb * 1e12,
            "c1_pf": p.c1 * 1e12, "c2_pf": p.c2 * 1e12, "cw_pf": p.cw * 1e12, "cl_pf": p.cl * 1e12,
            "cx_other_pf": p.c_x_other * 1e12, "cout_other_pf": p.c_o_other * 1e12, "x0_v": p.x0,
            "divider_c_h": p.c_h, "h_corner_hz": p.h_corner_hz, "i_p_na": p.i_p * 1e9, "kappa_pp": p.kappa_pp}
