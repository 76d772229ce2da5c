"""The C4 bandpass of peal4c: small-signal response, Q_max and the large-signal core.

Small signal is equation (1) of "A Five-Transistor Bandpass Filter Element" with C2 replaced by
C2eff, the amplifier's transconductance in tau_f and tau_h, and the follower's kappa_p a in tau_l.
The amplifier is M1 on its raised source with the push-pull source Mp beside it: Mp's gate h
follows x through a divider c_h, so its current falls as M1's rises and the two slopes add. h takes
its DC through Rh, so above h's corner only; below it Mp's slope fades, which the response and the
large-signal core both carry.
The follower sees x - g = (1 - b) x - a out, so kappa in the damping term becomes a / (1 - b). That is
1 only if g has no capacitance of its own; the extracted g has some, and kappa_eff comes out near 0.8. Large signal integrates the node equations of x and
out, and h's high-pass, with M1's, Mf's, M3's and Mp's measured transfers in place of their small-signal slopes.
"""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from parameters import Parameters

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post"))
from spectrum import harmonics, thd_percent  # noqa: E402


@dataclass(frozen=True)
class Core:
    """The capacitances and conductances that equation (1) needs, in SI units."""

    c1: float
    c2eff: float
    c_t: float
    c_o: float
    gm_eff: float      # M1 on its raised source and Mp through its divider, above h's corner
    g_f: float         # kappa_p a I_tau_l / U_T, the follower through the attenuator
    kappa_eff: float   # a / (1 - b)
    g_p: float = 0.0   # Mp's share of gm_eff
    omega_h: float = 0.0  # h's corner, rad/s; 0 for none

    @property
    def tau_l(self):
        return self.c2eff / self.g_f

    @property
    def tau_f(self):
        return self.c2eff / self.gm_eff

    @property
    def tau_h(self):
        return (self.c_t * self.c_o - self.c2eff ** 2) / (self.c2eff * self.gm_eff)


def core(p: Parameters) -> Core:
    # The attenuator is a star of Ca, Cb and g's own capacitance to ground. As a delta it puts
    # a Cb (= b Ca) from out to x, beside C2, and the rest from x and out to ground.
    c_xo = p.a * p.cb
    c2eff = p.c2 + c_xo
    c_x_ground = p.cb * (1 - p.a - p.b)
    c_o_ground = p.ca * (1 - p.a - p.b)
    c_t = p.c1 + c2eff + p.cw + c_x_ground + p.c_x_other
    c_o = c2eff + p.cl + c_o_ground + p.c_o_other
    g_p = p.kappa_pp * p.c_h * p.i_p / p.u_t
    gm_eff = p.gm_per_i * (p.i_tau_h + p.i_p) + g_p
    g_f = p.kappa_p * p.a * p.i_tau_l / p.u_t
    return Core(c1=p.c1, c2eff=c2eff, c_t=c_t, c_o=c_o, gm_eff=gm_eff, g_f=g_f, kappa_eff=p.a / (1 - p.b),
                g_p=g_p, omega_h=2 * math.pi * p.h_corner_hz)


def damping(c: Core):
    return c.tau_l + c.tau_f * (c.c_o / (c.kappa_eff * c.c2eff) - 1)


def response(c: Core, frequency):
    """Equation (1), out over in, with Mp's slope fading below h's corner.

    Written as the two node equations solved for out, because the amplifier's transconductance
    G(s) = gm_eff - g_p omega_h / (omega_h + s) depends on frequency. With G constant this is
    equation (1) term for term: tau_f = C2eff / G, tau_l = C2eff / g_f and tau_h as in Core.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g = c.gm_eff - c.g_p * c.omega_h / (c.omega_h + s)
    numerator = -s * c.c1 * (g - s * c.c2eff)
    denominator = (s ** 2 * (c.c_t * c.c_o - c.c2eff ** 2)
                   + s * (c.g_f / c.kappa_eff * c.c_o + c.c2eff * g - c.g_f * c.c2eff) + c.g_f * g)
    return numerator / denominator


def q_small_signal(c: Core):
    return math.sqrt(c.tau_h * c.tau_l) / damping(c)


def q_max(c: Core):
    """Equation (5), the largest Q over the current ratio."""
    kappa = c.kappa_eff
    return 0.5 * math.sqrt(kappa * (c.c_t * c.c_o - c.c2eff ** 2) / (c.c2eff * (c.c_o - kappa * c.c2eff)))


class ModelError(ValueError):
    pass


def band_edges(frequency, gain_db):
    """Peak and the -3 dB points of a sampled response, as the ac bench takes them."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3
    below = np.nonzero(gain_db[:peak] < level)[0]
    above = np.nonzero(gain_db[peak:] < level)[0]
    if peak == 0 or peak == len(gain_db) - 1 or not len(below) or not len(above):
        raise ModelError("the response has no -3 dB point on one side of its peak")

    def crossing(i, j):
        # straight line in dB over log frequency between the samples either side
        t = (level - gain_db[i]) / (gain_db[j] - gain_db[i])
        return math.exp(math.log(frequency[i]) + t * (math.log(frequency[j]) - math.log(frequency[i])))

    low = crossing(below[-1], below[-1] + 1)
    high = crossing(peak + above[0] - 1, peak + above[0])
    return gain_db[peak], low, high


def centre(frequency, gain_db):
    """Peak gain, f0 = sqrt(f_lo f_hi) and Q = f0 / (f_hi - f_lo)."""
    peak_db, low, high = band_edges(frequency, gain_db)
    f0 = math.sqrt(low * high)
    return peak_db, f0, f0 / (high - low)


def small_signal(p: Parameters):
    """Gain in dB, f0 and Q of equation (1), taken like the ac bench's 100 points a decade."""
    c = core(p)
    frequency = np.logspace(math.log10(50), math.log10(20e3), 4000)
    gain_db = 20 * np.log10(np.abs(response(c, frequency)))
    return centre(frequency, gain_db)


# Large signal

def catmull_rom(t):
    """Weights of the four neighbours at t in [0, 1) between the middle two, C1 across points."""
    t2, t3 = t * t, t * t * t
    return ((-t3 + 2 * t2 - t) / 2, (3 * t3 - 5 * t2 + 2) / 2, (-3 * t3 + 4 * t2 + t) / 2, (t3 - t2) / 2)


def locate(axis, v, name):
    """Cell index and fraction on a uniform axis, one cell in from either end."""
    step = axis[1] - axis[0]
    position = (v - axis[0]) / step
    if np.any(position < 1) or np.any(position > len(axis) - 2):
        raise ModelError(f"{name}: the swing leaves the simulated table")
    index = np.minimum(np.floor(position).astype(int), len(axis) - 3)
    return index, position - index


def uniform(axis, name):
    axis = np.asarray(axis, dtype=float)
    steps = np.diff(axis)
    if len(axis) < 8 or np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps[0]:
        raise ModelError(f"{name}: the table needs at least 8 points, evenly spaced and rising")
    return axis


class Transfer:
    """A measured current against a control voltage, interpolated smoothly in log current.

    Straight lines between points would put a kink at every point, and a tone of a few mV
    crosses several, which shows as distortion of its own.
    """

    def __init__(self, volts, amps, name):
        self.volts = uniform(volts, name)
        amps = np.asarray(amps, dtype=float)
        if amps.shape != self.volts.shape or np.any(amps <= 0) or np.any(np.diff(amps) <= 0):
            raise ModelError(f"{name}: the current must be positive and rise along the table")
        self.log_amps, self.name = np.log(amps), name

    def __call__(self, v):
        index, t = locate(self.volts, v, self.name)
        weights = catmull_rom(t)
        return np.exp(sum(w * self.log_amps[index - 1 + k] for k, w in enumerate(weights)))


class Grid:
    """M1's current over x and out, interpolated smoothly in log current."""

    def __init__(self, vx, vout, amps, name):
        self.vx, self.vout = uniform(vx, name), uniform(vout, name)
        amps = np.asarray(amps, dtype=float)
        if amps.size != self.vx.size * self.vout.size or np.any(amps <= 0):
            raise ModelError(f"{name}: the current must be positive and fill the grid")
        self.log_amps, self.name = np.log(amps.reshape(self.vx.size, self.vout.size)), name

    def __call__(self, x, out):
        i, u = locate(self.vx, x, self.name)
        j, v = locate(self.vout, out, self.name)
        span = np.arange(-1, 3)
        block = self.log_amps[(i[..., None] + span)[..., :, None], (j[..., None] + span)[..., None, :]]
        wu, wv = np.stack(catmull_rom(u), axis=-1), np.stack(catmull_rom(v), axis=-1)
        return np.exp(np.einsum("...a,...ab,...b->...", wu, block, wv))


class LargeSignal:
    """Node equations of x and out and h's high-pass, with M1 under its cascode, Mf, M3 and Mp from their block runs.

        C_T dx/dt - C2eff dout/dt = C1 dvin/dt + I_tau_l - I_f(x - g)
        C_O dout/dt - C2eff dx/dt = I_3(out) + I_p(vsg0 - (h - h0)) I_3(out) / I_3(out0) - I_1(x, out)
        dh/dt = c_h dx/dt - omega_h (h - h0)
        g = g0 + a (out - out0) + b (x - x0)

    I_1 falls as out leaves M2's saturation and I_3 as it nears the supply, so out's headroom is
    in. Mr's DC loop is left out, because its time constant is tens of milliseconds.
    """

    def __init__(self, p: Parameters):
        self.p = p
        self.c = core(p)
        self.m1 = Grid(p.m1_vx, p.m1_vout, p.m1_ids, "M1 under M2")
        self.mf = Transfer(p.mf_vxg, p.mf_ids, "Mf")
        self.mp = Transfer(p.mp_vsg, p.mp_ids, "Mp")
        self.m3_vout, self.m3_ids = uniform(p.m3_vout, "M3"), np.asarray(p.m3_ids, dtype=float)
        if self.m3_ids.shape != self.m3_vout.shape or np.any(self.m3_ids <= 0):
            raise ModelError("M3: the current must be positive along the table")
        matrix = np.array([[self.c.c_t, -self.c.c2eff], [-self.c.c2eff, self.c.c_o]])
        self.inverse = np.linalg.inv(matrix)

        # the rest state of these tables, so that a table's own error does not start a drift
        self.i_f0 = float(self.mf(p.xg0))
        self.i_30 = self.m3(p.out0)
        self.i_10 = float(self.m1(p.x0, p.out0))
        self.i_p0 = float(self.mp(p.vsg0))

    def m3(self, out):
        index, t = locate(self.m3_vout, out, "M3")
        return sum(w * self.m3_ids[index - 1 + k] for k, w in enumerate(catmull_rom(t)))

    def derivative(self, dx, dout, dh, dvin_dt):
        p = self.p
        x_minus_g = p.xg0 + (1 - p.b) * dx - p.a * dout
        into_x = self.c.c1 * dvin_dt + self.i_f0 - self.mf(x_minus_g)
        out = p.out0 + dout
        # Mp is a stack of the same unit-T fingers as M3, so it leaves saturation near the supply as M3 does
        i_3 = self.m3(out)
        into_out = ((i_3 - self.i_30) + (self.mp(p.vsg0 - dh) * i_3 / self.i_30 - self.i_p0)
                    - (self.m1(p.x0 + dx, out) - self.i_10))
        ddx = self.inverse[0, 0] * into_x + self.inverse[0, 1] * into_out
        ddout = self.inverse[1, 0] * into_x + self.inverse[1, 1] * into_out
        return ddx, ddout, p.c_h * ddx - self.c.omega_h * dh

    def run(self, frequency, amplitude, cycles, steps_per_cycle):
        """out's deviation for sine inputs (peak amplitude in V), one column for each pair."""
        frequency = np.asarray(frequency, dtype=float)
        amplitude = np.asarray(amplitude, dtype=float)
        dt = 1 / (frequency * steps_per_cycle)
        omega = 2 * np.pi * frequency
        state = [np.zeros_like(frequency) for _ in range(3)]
        record = np.empty((cycles * steps_per_cycle, len(frequency)))

        def moved(k, h):
            return [v + h * dv for v, dv in zip(state, k)]

        for step in range(cycles * steps_per_cycle):
            t = step * dt

            # classical fourth-order Runge-Kutta over dx, dout and dh
            k1 = self.derivative(*state, amplitude * omega * np.cos(omega * t))
            mid = amplitude * omega * np.cos(omega * (t + dt / 2))
            k2 = self.derivative(*moved(k1, dt / 2), mid)
            k3 = self.derivative(*moved(k2, dt / 2), mid)
            k4 = self.derivative(*moved(k3, dt), amplitude * omega * np.cos(omega * (t + dt)))
            state = [v + dt / 6 * (a + 2 * b + 2 * c + d) for v, a, b, c, d in zip(state, k1, k2, k3, k4)]
            record[step] = state[1]
        return record


# 20 cycles settle a Q of 2 to well under 1e-6, and the last 5 are analysed
CYCLES = 20
ANALYSED = 5
STEPS = 200


def tones(model: LargeSignal, frequency, amplitude):
    """Fundamental gain and THD in percent for each frequency and peak input amplitude."""
    record = model.run(frequency, amplitude, CYCLES, STEPS)
    tail = record[-ANALYSED * STEPS:]
    gains, thds = [], []
    for column in range(tail.shape[1]):
        gains.append(harmonics(tail[:, column], ANALYSED, count=1)[0] / amplitude[column])
        thds.append(thd_percent(tail[:, column], ANALYSED))
    if not np.all(np.isfinite(gains)) or not np.all(np.isfinite(thds)):
        raise ModelError("the large-signal run did not stay finite")
    return np.array(gains), np.array(thds)


def q_at_amplitude(model: LargeSignal, f0, amplitude_pp, points=41):
    """Q of the fundamental's response to a tone of amplitude_pp, over 0.4 to 2.5 times f0."""
    frequency = f0 * np.logspace(math.log10(0.4), math.log10(2.5), points)
    amplitude = np.full(points, amplitude_pp / 2)
    gains, _ = tones(model, frequency, amplitude)
    return centre(frequency, 20 * np.log10(gains))[2]


def amplitude_at_thd(model: LargeSignal, f0, thd_pct, low_pp=1e-3, high_pp=0.03, points=25):
    """Input in Vpp at f0 that gives thd_pct, interpolated in log-log between a sweep's points."""
    amplitude_pp = np.logspace(math.log10(low_pp), math.log10(high_pp), points)
    _, thds = tones(model, np.full(points, f0), amplitude_pp / 2)
    over = np.nonzero(thds >= thd_pct)[0]
    if not len(over) or over[0] == 0:
        raise ModelError(f"THD does not cross {thd_pct}% between {low_pp} and {high_pp} Vpp")
    i = over[0]
    if np.any(thds[:i] >= thd_pct):
        raise ModelError("THD is not monotonic below its crossing")
    t = (math.log(thd_pct) - math.log(thds[i - 1])) / (math.log(thds[i]) - math.log(thds[i - 1]))
    return math.exp(math.log(amplitude_pp[i - 1]) + t * (math.log(amplitude_pp[i]) - math.log(amplitude_pp[i - 1])))
