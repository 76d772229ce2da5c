"""The model's parameters at one corner, as the block runs leave them in parameters.json."""

import json
import math
from dataclasses import asdict, dataclass, fields

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    u_t: float           # V
    i_tau_h: float       # A, M3 at the code
    i_tau_l: float       # A, Ml at the code
    gm_per_i: float      # 1/V, M1 on its raised source at I_tau_h
    kappa_p: float       # Mf, well tied to source, at I_tau_l
    a: float             # g over out, x held
    b: float             # g over x, out held
    ca: float            # F, out to g with its wiring
    cb: float            # F, x to g with its wiring and Mf's gate
    c1: float            # F
    c2: float            # F
    cw: float            # F
    cl: float            # F
    c_x_other: float     # F, x to every other net, devices and wiring
    c_o_other: float     # F, out to every other net, devices and wiring
    x0: float            # V, x where M1 carries I_tau_h
    xg0: float           # V, x - g where Mf carries I_tau_l
    out0: float          # V, out where ls sits at g
    m1_vx: tuple         # V, M1's gate
    m1_vout: tuple       # V, M2's drain
    m1_ids: tuple        # A, over m1_vx then m1_vout (out runs fastest)
    mf_vxg: tuple        # V, Mf's source over gate
    mf_ids: tuple        # A
    m3_vout: tuple       # V, M3's drain
    m3_ids: tuple        # A
    c_h: float           # h over x well above h's corner, the divider that drives the push-pull source Mp
    h_corner_hz: float   # Hz, the high-pass corner of h against x (Rh with the capacitance on h)
    i_p: float           # A, Mp at rest; M1 carries i_tau_h + i_p
    kappa_pp: float      # Mp, from its gate
    vsg0: float          # V, Mp's source-gate voltage at rest
    mp_vsg: tuple        # V, Mp's source over gate
    mp_ids: tuple        # A


TABLES = {"m1_vx", "m1_vout", "m1_ids", "mf_vxg", "mf_ids", "m3_vout", "m3_ids", "mp_vsg", "mp_ids"}

# bounds that catch a unit slip or a failed run, far wider than any corner
BOUNDS = {
    "temp_c": (-60, 200), "u_t": (0.015, 0.04), "i_tau_h": (1e-10, 1e-6), "i_tau_l": (1e-11, 1e-6),
    "gm_per_i": (1, 45), "kappa_p": (0.3, 1.2), "a": (0.005, 0.6), "b": (0.3, 1.0),
    "ca": (1e-14, 1e-10), "cb": (1e-13, 1e-9), "c1": (1e-13, 1e-9), "c2": (1e-15, 1e-10),
    "cw": (0, 1e-9), "cl": (1e-13, 1e-9), "c_x_other": (0, 1e-10), "c_o_other": (0, 1e-10),
    "x0": (0, 2), "xg0": (-0.5, 1), "out0": (0, 2),
    "c_h": (0.05, 1.0), "h_corner_hz": (0, 1e4), "i_p": (1e-11, 1e-6), "kappa_pp": (0.3, 1.2), "vsg0": (0, 1),
}


class ParameterError(ValueError):
    pass


def check(values: dict) -> Parameters:
    names = {field.name for field in fields(Parameters)}
    missing = names - set(values)
    unknown = set(values) - names
    if missing or unknown:
        raise ParameterError(f"missing {sorted(missing)}, unknown {sorted(unknown)}")
    if not isinstance(values["corner"], str) or not values["corner"]:
        raise ParameterError("corner must be a name")

    for name, (low, high) in BOUNDS.items():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a number: {value!r}")
        if not low <= value <= high:
            raise ParameterError(f"{name} = {value} lies outside {low} to {high}")

    for name in TABLES:
        table = values[name]
        if not isinstance(table, (list, tuple)) or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in table):
            raise ParameterError(f"{name} must be a list of numbers")
    for volts, amps in (("mf_vxg", "mf_ids"), ("m3_vout", "m3_ids"), ("mp_vsg", "mp_ids")):
        if len(values[volts]) != len(values[amps]):
            raise ParameterError(f"{volts} and {amps} differ in length")
    if len(values["m1_ids"]) != len(values["m1_vx"]) * len(values["m1_vout"]):
        raise ParameterError("m1_ids does not fill the grid of m1_vx by m1_vout")

    return Parameters(**{name: tuple(values[name]) if name in TABLES else values[name] for name in names})


def load(path) -> Parameters:
    try:
        with open(path) as handle:
            values = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not isinstance(values, dict):
        raise ParameterError(f"{path}: not an object")
    return check(values)


def save(parameters: Parameters, path):
    values = asdict(parameters)
    for name in TABLES:
        values[name] = list(values[name])
    with open(path, "w") as handle:
        json.dump(values, handle, indent=1)
        handle.write("\n")
