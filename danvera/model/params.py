"""The model's parameter file: one `key = value` line a parameter, in the units that
the key names, with comment lines after '#'. The model bench writes one at each
corner; every key must be there once, be a number, and lie in its range, or
reading fails with a message that names the key.
"""

import math

from .network import Circuit
from .steady import Timing

PS = 1e-12

# key: (lowest, highest, meaning); ranges are wide physical bounds, not design limits
KEYS = {
    "vdd_v": (0.5, 5.0, "supply"),
    "f0_hz": (1e6, 1e11, "carrier frequency"),
    "units": (1, 4096, "unit capacitors in the array"),
    "cu_ff": (1.0, 1e4, "unit capacitance at the corner"),
    "cb_ff": (0.0, 1e4, "bottom-plate parasitic of one unit, to VSS"),
    "ctop_ff": (0.0, 1e5, "TOP parasitic to VSS, array and wiring"),
    "gp_ms": (1e-3, 1e9, "a unit's pfet on-conductance"),
    "gn_ms": (1e-3, 1e9, "a unit's nfet on-conductance"),
    "cm_pf": (0.01, 1e3, "matching capacitor at the corner"),
    "l1_nh": (0.01, 1e3, "series tuning coil"),
    "r1_ohm": (0.0, 1e3, "series resistance of L1"),
    "l2_nh": (0.01, 1e3, "matching coil"),
    "r2_ohm": (0.0, 1e3, "series resistance of L2"),
    "rl_ohm": (1.0, 1e4, "load"),
    "up_ps": (1.0, 1e6, "pfets conducting, threshold to threshold"),
    "dead_ud_ps": (-1e3, 1e3, "pfets' turn-off to nfets' turn-on (negative: overlap)"),
    "dead_du_ps": (-1e3, 1e3, "nfets' turn-off to pfets' turn-on (negative: overlap)"),
    "ramp_p_on_ps": (0.0, 1e3, "pfet gate edge, threshold to full conductance, turning on"),
    "ramp_p_off_ps": (0.0, 1e3, "pfet gate edge, full conductance to threshold, turning off"),
    "ramp_n_on_ps": (0.0, 1e3, "nfet gate edge, threshold to full conductance, turning on"),
    "ramp_n_off_ps": (0.0, 1e3, "nfet gate edge, full conductance to threshold, turning off"),
    "driver_mw": (0.0, 1e3, "bit drivers' and the units' final inverters' supply power at code 63"),
    "phasegen_mw": (0.0, 1e3, "phase generator's supply power"),
}


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


def read(path):
    """The parameters of a file, as floats by key."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, sign, value = (part.strip() for part in line.partition("="))
        if not sign or not key:
            raise ParameterError(f"{path}:{number}: not a 'key = value' line: {line!r}")
        if key not in KEYS:
            raise ParameterError(f"{path}:{number}: unknown key {key}")
        if key in values:
            raise ParameterError(f"{path}:{number}: {key} is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {key} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: {key} is not finite: {value!r}")
        low, high, meaning = KEYS[key]
        if not low <= number_value <= high:
            raise ParameterError(f"{path}:{number}: {key} = {number_value:g} is outside {low:g} to {high:g} ({meaning})")
        values[key] = number_value
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if values["units"] != int(values["units"]):
        raise ParameterError(f"{path}: units is not a whole number: {values['units']:g}")
    period_ps = 1e12 / values["f0_hz"]
    down_ps = period_ps - values["up_ps"] - values["dead_ud_ps"] - values["dead_du_ps"]
    if down_ps <= 0:
        raise ParameterError(f"{path}: up_ps, dead_ud_ps and dead_du_ps leave no pull-down in the period of {period_ps:.1f} ps")
    return values


def write(path, values, heading=()):
    """Write every key, in KEYS order, after the heading's comment lines."""
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    with open(path, "w") as out:
        for line in heading:
            out.write(f"# {line}\n")
        for key in KEYS:
            out.write(f"{key} = {values[key]:.8g}\n")


def circuit(values):
    """The network's element values in SI units."""
    return Circuit(
        vdd=values["vdd_v"],
        cu=values["cu_ff"] * 1e-15,
        cb=values["cb_ff"] * 1e-15,
        ctop=values["ctop_ff"] * 1e-15,
        gp=values["gp_ms"] * 1e-3,
        gn=values["gn_ms"] * 1e-3,
        l1=values["l1_nh"] * 1e-9,
        r1=values["r1_ohm"],
        l2=values["l2_nh"] * 1e-9,
        r2=values["r2_ohm"],
        cm=values["cm_pf"] * 1e-12,
        rl=values["rl_ohm"],
        units=int(values["units"]),
    )


def timing(values):
    """The selected switches' timing in seconds."""
    return Timing(
        period=1.0 / values["f0_hz"],
        up=values["up_ps"] * PS,
        dead_ud=values["dead_ud_ps"] * PS,
        dead_du=values["dead_du_ps"] * PS,
        ramp_p_on=values["ramp_p_on_ps"] * PS,
        ramp_p_off=values["ramp_p_off_ps"] * PS,
        ramp_n_on=values["ramp_n_on_ps"] * PS,
        ramp_n_off=values["ramp_n_off_ps"] * PS,
    )
