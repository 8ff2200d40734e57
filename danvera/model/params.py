"""The model's parameter file: one `key = value` line a parameter, in the units that
the key names, with comment lines after '#'. The model bench writes one at each
corner; every key must be there once, be a number, and lie in its range, or
reading fails with a message that names the key. Each bit's switch timing has its
own keys (start_b0_ps to ramp_n_off_b5_ps), as timed at code 63, and every bit's
timing moves with the selected units by the same per-unit keys. A switch's table over
its gate's edge holds GATE_POINTS numbers a key, space-separated, at gate drives from 0
to VDD in equal steps (from the gate's off rail towards its on rail): its curve as the
current at each voltage of the network's BREAKS, and the coupled charge.
"""

import math

from .network import BREAKS, Circuit, Switch
from .steady import Timing

PS = 1e-12

# key: (lowest, highest, meaning); ranges are wide physical bounds, not design limits
KEYS = {
    "vdd_v": (0.5, 5.0, "supply"),
    "supply_ohm": (0.0, 10.0, "the whole-amplifier fixture's supply resistance"),
    "f0_hz": (1e6, 1e11, "carrier frequency"),
    "units": (1, 4096, "unit capacitors in the array"),
    "cu_ff": (1.0, 1e4, "unit capacitance at the corner"),
    "cb_ff": (0.0, 1e4, "bottom-plate parasitic of one unit, to VSS"),
    "ctop_ff": (0.0, 1e5, "TOP parasitic to VSS, array and wiring"),
    "gp_ms": (1e-3, 1e9, "a unit's pfet on-conductance"),
    "gn_ms": (1e-3, 1e9, "a unit's nfet on-conductance"),
    "p_drive20_v": (0.0, 5.0, "pfet gate drive at 20 % of full conductance"),
    "p_drive80_v": (0.0, 5.0, "pfet gate drive at 80 % of full conductance"),
    "n_drive20_v": (0.0, 5.0, "nfet gate drive at 20 % of full conductance"),
    "n_drive80_v": (0.0, 5.0, "nfet gate drive at 80 % of full conductance"),
    "cm_pf": (0.01, 1e3, "matching capacitor at the corner"),
    "l1_nh": (0.01, 1e3, "series tuning coil"),
    "r1_ohm": (0.0, 1e3, "series resistance of L1"),
    "l2_nh": (0.01, 1e3, "matching coil"),
    "r2_ohm": (0.0, 1e3, "series resistance of L2"),
    "rl_ohm": (1.0, 1e4, "load"),
    "driver_mw": (0.0, 1e3, "bit drivers' and the units' final inverters' supply power at code 63"),
    "phasegen_mw": (0.0, 1e3, "phase generator's supply power"),
}

# each bit's switch timing, at a unit of that bit
BITS = 6
TIMING = {
    "start": (0.0, 1e6, "pfets' turn-on, from the carrier source's cycle start"),
    "up": (1.0, 1e6, "pfets conducting, threshold to threshold"),
    "dead_ud": (-1e3, 1e3, "pfets' turn-off to nfets' turn-on (negative: overlap)"),
    "dead_du": (-1e3, 1e3, "nfets' turn-off to pfets' turn-on (negative: overlap)"),
    "ramp_p_on": (0.0, 1e3, "pfet gate edge, threshold to full conductance, turning on"),
    "ramp_p_off": (0.0, 1e3, "pfet gate edge, full conductance to threshold, turning off"),
    "ramp_n_on": (0.0, 1e3, "nfet gate edge, threshold to full conductance, turning on"),
    "ramp_n_off": (0.0, 1e3, "nfet gate edge, full conductance to threshold, turning off"),
}
KEYS.update({f"{name}_b{bit}_ps": (low, high, f"bit {bit}: {meaning}")
             for bit in range(BITS) for name, (low, high, meaning) in TIMING.items()})
KEYS.update({f"{name}_per_unit_ps": (-1e3, 1e3, f"change of every bit's {name} for each unit selected, from code 63 down")
             for name in TIMING})

# each switch's table over its gate's edge, GATE_POINTS numbers a key
GATE_POINTS = 13
TABLE = {f"share_{round(1e3 * brk)}mv": (0.0, 2.0, f"current at {1e3 * brk:g} mV across, as a share of the full-drive conductance's")
         for brk in BREAKS}
TABLE.update({
    "charge_on_fc": (-1e6, 1e6, "charge coupled into the plate since the off rail, turning on"),
    "charge_off_fc": (-1e6, 1e6, "charge coupled into the plate since the off rail, turning off"),
})
TABLES = {f"{switch}_{name}": (low, high, f"{kind}: {meaning}")
          for switch, kind in (("p", "pfet"), ("n", "nfet")) for name, (low, high, meaning) in TABLE.items()}
KEYS.update(TABLES)


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


def read(path):
    """The parameters of a file, as floats (tuples for the tables) by key."""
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
        words = value.split()
        count = GATE_POINTS if key in TABLES else 1
        if len(words) != count:
            raise ParameterError(f"{path}:{number}: {key} holds {len(words)} numbers, not {count}: {value!r}")
        numbers = []
        for word in words:
            try:
                number_value = float(word)
            except ValueError:
                raise ParameterError(f"{path}:{number}: {key} is not a number: {value!r}") from None
            if not math.isfinite(number_value):
                raise ParameterError(f"{path}:{number}: {key} is not finite: {value!r}")
            low, high, meaning = KEYS[key]
            if not low <= number_value <= high:
                raise ParameterError(f"{path}:{number}: {key} = {number_value:g} is outside {low:g} to {high:g} ({meaning})")
            numbers.append(number_value)
        values[key] = tuple(numbers) if key in TABLES else numbers[0]
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if values["units"] != int(values["units"]):
        raise ParameterError(f"{path}: units is not a whole number: {values['units']:g}")
    if 2 ** BITS - 1 != values["units"]:
        raise ParameterError(f"{path}: units = {values['units']:g} is not the {2 ** BITS - 1} of {BITS} bits")
    period_ps = 1e12 / values["f0_hz"]
    for bit in range(BITS):
        keys = [f"{name}_b{bit}_ps" for name in ("up", "dead_ud", "dead_du")]
        down_ps = period_ps - sum(values[key] for key in keys)
        if down_ps <= 0:
            raise ParameterError(f"{path}: {', '.join(keys)} leave no pull-down in the period of {period_ps:.1f} ps")
        if values[f"start_b{bit}_ps"] >= period_ps:
            raise ParameterError(f"{path}: start_b{bit}_ps = {values[f'start_b{bit}_ps']:g} is not within the period of {period_ps:.1f} ps")
    for switch in ("p", "n"):
        if not 0 < values[f"{switch}_drive20_v"] < values[f"{switch}_drive80_v"] <= values["vdd_v"]:
            raise ParameterError(f"{path}: {switch}_drive20_v and {switch}_drive80_v do not rise within the supply")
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
            if key in TABLES:
                if len(values[key]) != GATE_POINTS:
                    raise ParameterError(f"{path}: {key} holds {len(values[key])} numbers, not {GATE_POINTS}")
                out.write(f"{key} = {' '.join(f'{value:.8g}' for value in values[key])}\n")
            else:
                out.write(f"{key} = {values[key]:.8g}\n")


def drives(values):
    """The table's gate drives in V, from the off rail."""
    return tuple(values["vdd_v"] * k / (GATE_POINTS - 1) for k in range(GATE_POINTS))


def switch(values, name):
    """One switch's table against its gate's progress: 0 at the threshold and 1 at full
    conductance of the line through its drives at 20 % and 80 % conductance."""
    low, high = values[f"{name}_drive20_v"], values[f"{name}_drive80_v"]
    span = (high - low) / 0.6
    threshold = low - 0.2 * span
    return Switch(
        progress=tuple((drive - threshold) / span for drive in drives(values)),
        curve=tuple(values[f"{name}_share_{round(1e3 * brk)}mv"] for brk in BREAKS),
        charge_on=tuple(value * 1e-15 for value in values[f"{name}_charge_on_fc"]),
        charge_off=tuple(value * 1e-15 for value in values[f"{name}_charge_off_fc"]),
    )


def circuit(values):
    """The network's element values in SI units."""
    try:
        tables = {f"switch_{name}": switch(values, name) for name in ("p", "n")}
    except ValueError as error:
        raise ParameterError(f"switch table: {error}") from None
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
        **tables,
    )


def timing(values, bit=BITS - 1, code=None):
    """One bit's switch timing in seconds (bit 5's unless named), at a code (63 unless
    named): each field is the bit's at code 63 plus its per-unit change times
    (code - 63)."""
    full = int(values["units"])
    selected = full if code is None else code
    return Timing(
        period=1.0 / values["f0_hz"],
        **{name: (values[f"{name}_b{bit}_ps"] + values[f"{name}_per_unit_ps"] * (selected - full)) * PS for name in TIMING},
    )


def bit_timings(values, code=None):
    """Every bit's switch timing at a code (63 unless named), bit 0 first."""
    return tuple(timing(values, bit, code) for bit in range(BITS))
