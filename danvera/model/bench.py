"""The command bench `model`: block runs at the corner, the model at all 64 codes, and
the whole amplifier at codes 8, 32 and 63 on transistors for comparison.

Signoff starts it in the project's root with $SIGNOFF_HEADER (the corner's models),
$SIGNOFF_NETLIST (the blocks, the array extracted where it is drawn) and $SIGNOFF_DIR.
Each deck under benches/model/ runs in $SIGNOFF_DIR with the header and the netlist
before it and its project includes written out in place:

    switch.sp   a unit's switches: gate voltages at 20 % and 80 % of full conductance,
                drain sweeps at twelve gate drives for their curves, and the
                gate-drain capacitance for the charge that the gates couple
    array.sp    the array with its wiring at f0: Cu, TOP parasitic, on-conductances, Cb
    outnet_ac   the output network at f0: Cm at the corner (the outnet_ac bench's deck)
    timing.sp   the blocks at code 63: each bit's switch gate timing, driver and
                phase-generator power, and a replica of a unit's gate drive loaded by
                its extracted wiring; then bit 2's gate timing at code 4
    transistors.sp  the amplifier at codes 8, 32 and 63, with the codes bench's settling
                and window

L1, L2 and their resistors are read from the netlist as built. The parameters go to
params.txt, which the model reads back. The model's output power at code 32, INL at
code 32 and AM-PM at code 8 are compared with the transistors'. Any failed run or
missing figure exits 1.
"""

import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .. import measure, post
from . import amplifier, params
from .network import BREAKS, ModelError

ROOT = Path(__file__).resolve().parents[2]
F0 = 915e6
LOAD_OHM = 50.0
UNITS = 63
TRANSISTOR_CODES = (8, 32, 63)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(RuntimeError):
    """A block run or a netlist that gives no parameter."""


def spice_number(text):
    """A SPICE number with its scale suffix: 7.0n, 4.024, 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist, name):
    """The element lines of one subcircuit of a netlist, without comments."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    lines = [line.split("$", 1)[0].strip() for line in match.group(1).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def coils(netlist):
    """L1, R1, L2, R2 of the output network as built, in H and ohm."""
    values = {}
    for line in subcircuit(netlist, "outnet"):
        words = line.split()
        if words[0].lower() in ("l1", "r1", "l2", "r2"):
            if len(words) != 4:
                raise BenchError(f"outnet: {words[0]} is not a plain two-terminal value: {line!r}")
            values[words[0].lower()] = spice_number(words[3])
    missing = [name for name in ("l1", "r1", "l2", "r2") if name not in values]
    if missing:
        raise BenchError(f"outnet: no element {', '.join(missing)}")
    return values


def wiring(netlist, net):
    """Capacitance in F of the extracted capacitors on one of the array's inner nets;
    zero in a schematic array, which has none."""
    total = 0.0
    for line in subcircuit(netlist, "array"):
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4 and net in (words[1], words[2]):
            total += spice_number(words[3])
    return total


def fixture_supply(path):
    """The whole-amplifier fixture's supply resistance in ohm, its element RSUP."""
    found = [line.split() for line in Path(path).read_text().splitlines() if line.split()[:1] == ["RSUP"]]
    if len(found) != 1 or len(found[0]) != 4:
        raise BenchError(f"{path}: no single plain supply resistor RSUP")
    return spice_number(found[0][3])


def inline(path, seen=()):
    """A deck's text with the project's includes written out in place, since the
    decks run in the bench's folder and name project files from the root."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(f"* {line.strip()}")
            lines.append(inline(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, header, netlist, extracted, preamble=()):
    """Title, the corner's header, the blocks, the bench's parameters, then the deck.
    In the extracted array a unit's inner net xb5_0.pg is the flat net xb5_0_pg."""
    title, _, body = inline(ROOT / deck).partition("\n")
    if extracted:
        body = re.sub(r"\b(x\w+)\.(xb\d_\d+)\.(\w+)", r"\1.\2_\3", body)
    lines = [title, f".include {header}", f".include {netlist}", *preamble, body]
    return "\n".join(lines) + "\n"


def run(name, text, folder, wanted):
    """Run one deck in the folder; its `key = value` figures, all of wanted present."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if status != 0:
        raise BenchError(f"{name}: ngspice exited {status}, see {log}")
    missing = [key for key in wanted if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)} in {log}")
    return figures


def array_parameters(figures, f0=F0, units=UNITS):
    """Cu, TOP parasitic, the unit switches' on-conductances and Cb from the array's
    impedance at TOP with every nfet, then every pfet, on (Z = Ron / N + 1 / (j w N Cu)
    in parallel with Ctop), the divider N Cu / (N Cu + Ctop) and a floating plate's
    share Cu / (Cu + Cb)."""
    w = 2 * math.pi * f0
    divider = figures["divider"]
    if not 0 < divider <= 1:
        raise BenchError(f"array: divider {divider:g} is outside 0 to 1")

    def branch(z):
        """The switched branch of Z, with Ctop = N Cu (1 - d) / d taken off."""
        c_array = -1 / (w * z.imag)
        for _ in range(50):
            ctop = c_array * (1 - divider) / divider
            series = 1 / (1 / z - 1j * w * ctop)
            c_array = -1 / (w * series.imag)
        return series, c_array, ctop

    series_n, c_array, ctop = branch(complex(figures["ztop_n_re"], figures["ztop_n_im"]))
    series_p, _, _ = branch(complex(figures["ztop_p_re"], figures["ztop_p_im"]))
    cu = c_array / units
    follow = figures["follow"]
    if not 0 < follow <= 1 or series_n.real <= 0 or series_p.real <= 0:
        raise BenchError(f"array: follow {follow:g}, series {series_n.real:g} and {series_p.real:g} ohm are not physical")
    return {
        "cu_ff": cu * 1e15,
        "ctop_ff": ctop * 1e15,
        "gn_ms": 1e3 / (units * series_n.real),
        "gp_ms": 1e3 / (units * series_p.real),
        "cb_ff": cu * (1 / follow - 1) * 1e15,
    }


def curve_shares(vds, current, conductance, breaks):
    """A switch's current at each voltage of breaks, as a share of conductance x
    voltage, from a drain sweep (any order) that spans them."""
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    if vds.ndim != 1 or vds.shape != current.shape or len(vds) < 3:
        raise BenchError(f"switch sweep: {len(vds)} voltages and {len(current)} currents, not one curve of 3 points or more")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(current))):
        raise BenchError("switch sweep: holds a value that is not finite")
    if not conductance > 0:
        raise BenchError(f"switch sweep: conductance {conductance:g} S is not positive")
    order = np.argsort(vds)
    vds, current = vds[order], current[order]
    if np.any(np.diff(vds) <= 0):
        raise BenchError("switch sweep: a drain voltage repeats")
    if vds[0] > 0 or vds[-1] < breaks[-1] * (1 - 1e-6):
        raise BenchError(f"switch sweep: {vds[0]:g} to {vds[-1]:g} V does not span 0 to {breaks[-1]:g} V")
    along = np.interp(breaks, vds, current)
    if np.any(along < 0) or np.any(np.diff(along) < -1e-6 * along.max()):
        raise BenchError("switch sweep: the current falls or turns negative over the supply; the sweep's sign is swapped")
    shares = along / (conductance * np.asarray(breaks))
    if np.any(shares > 2):
        raise BenchError(f"switch sweep: the current reaches {shares.max():.3g} times the conductance's: the conductance or the sweep is wrong")
    return tuple(float(share) for share in shares)


def coupled_charge(drive, capacitance, grid, sign):
    """Charge in C that a gate couples into the drain as it moves from its off rail to
    each gate drive of the grid, sign x integral from 0 of C(drive) d(drive): +1 for the
    nfet, whose gate rises with its drive, and -1 for the pfet, whose gate falls."""
    drive = np.asarray(drive, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if drive.ndim != 1 or drive.shape != capacitance.shape or len(drive) < 2:
        raise BenchError("coupling: no curve of two points or more")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(capacitance))):
        raise BenchError("coupling: holds a value that is not finite")
    if np.any(np.diff(drive) <= 0):
        raise BenchError("coupling: the gate drives do not rise")
    if drive[0] > 0 or drive[-1] < grid[-1] * (1 - 1e-6):
        raise BenchError(f"coupling: {drive[0]:g} to {drive[-1]:g} V does not span the gate's travel to {grid[-1]:g} V")
    if np.any(capacitance < 0):
        raise BenchError("coupling: a negative gate-drain capacitance; the current's sign is swapped")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(drive))))
    return tuple(sign * float(np.interp(point, drive, cumulative)) + 0.0 for point in grid)


def switch_tables(folder, figures, vdd):
    """Both switches' tables over their gates' travel for the parameter file, from the
    switch deck's records: the curve's shares at each break from the drain sweep at
    each gate drive (at the off rail, the gate sweep's share at every break), and the
    coupled charge, turning on with the drain at the far rail and turning off with it
    at the near rail."""
    grid = params.drives({"vdd_v": vdd})
    coupling = read_columns(Path(folder) / "switch_coupling.dat", ("drive", "cn_low", "cp_low", "cn_high", "cp_high"))
    values = {
        "n_drive20_v": figures["n_gate20_v"], "n_drive80_v": figures["n_gate80_v"],
        "p_drive20_v": vdd - figures["p_gate20_v"], "p_drive80_v": vdd - figures["p_gate80_v"],
    }
    for name, full, sign, turning_on, turning_off in (
        ("n", figures["gn_switch_ms"] * 1e-3, 1, "cn_high", "cn_low"),
        ("p", figures["gp_switch_ms"] * 1e-3, -1, "cp_low", "cp_high"),
    ):
        gate = read_columns(Path(folder) / f"switch_{name}_gate.dat", ("drive", "share"))
        order = np.argsort(gate["drive"])
        off = float(np.clip(np.interp(0.0, gate["drive"][order], gate["share"][order]), 0.0, 1.0))
        columns = [[off] for _ in BREAKS]
        for step in range(1, len(grid)):
            path = Path(folder) / f"switch_{name}_{step}.dat"
            sweep = read_columns(path, ("vds", "current"))
            try:
                shares = curve_shares(sweep["vds"], sweep["current"], full, BREAKS)
            except BenchError as error:
                raise BenchError(f"{path}: {error}") from None
            for column, share in zip(columns, shares):
                column.append(share)
        for brk, column in zip(BREAKS, columns):
            values[f"{name}_share_{round(1e3 * brk)}mv"] = tuple(column)
        for edge, column in (("on", turning_on), ("off", turning_off)):
            charge = coupled_charge(coupling["drive"], coupling[column], grid, sign)
            values[f"{name}_charge_{edge}_fc"] = tuple(value * 1e15 for value in charge)
    return values


def read_columns(path, columns):
    """Named columns of a record that the switch deck wrote."""
    try:
        return measure.read_record(path, columns)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None


CROSSINGS = ("p_on20", "p_on80", "p_off80", "p_off20", "n_on20", "n_on80", "n_off80", "n_off20")
LOW_CODE = 4
LOW_BIT = 2


def edge_timing(figures, name, period, cycle_start):
    """A unit's switch timing in s by the model's Timing fields, from its gates'
    crossings of the levels of 20 % and 80 % conductance (figures CROSSING_NAME_s, in
    s, one cycle from the pfets' turn-on after cycle_start). Each edge's linear ramp
    is extrapolated from its two crossings to 0 and 100 %:

        ramp = |t80 - t20| / 0.6,   threshold at t20 -+ 0.2 ramp (turning on, off)
        up = p_off - p_on,   dead_ud = n_on - p_off,   dead_du = p_on + T - n_off
        start = (p_on - cycle_start) mod T

    A crossing that is missing, not a number, before cycle_start (a failed measure) or
    out of order on its edge fails."""
    times = {}
    for crossing in CROSSINGS:
        key = f"{crossing}_{name}_s"
        value = figures.get(key)
        if value is None or not math.isfinite(value):
            raise BenchError(f"timing: {name}: no crossing {key}")
        if value < cycle_start:
            raise BenchError(f"timing: {name}: {key} = {value:.6g} s lies before the cycle that starts at {cycle_start:.6g} s: its measure failed")
        times[crossing] = value
    ramps = {
        "ramp_p_on": (times["p_on80"] - times["p_on20"]) / 0.6,
        "ramp_p_off": (times["p_off20"] - times["p_off80"]) / 0.6,
        "ramp_n_on": (times["n_on80"] - times["n_on20"]) / 0.6,
        "ramp_n_off": (times["n_off20"] - times["n_off80"]) / 0.6,
    }
    for field, ramp in ramps.items():
        if ramp <= 0:
            raise BenchError(f"timing: {name}: the 20 % and 80 % crossings of {field[5:]} are out of order")
    p_on = times["p_on20"] - 0.2 * ramps["ramp_p_on"]
    p_off = times["p_off20"] + 0.2 * ramps["ramp_p_off"]
    n_on = times["n_on20"] - 0.2 * ramps["ramp_n_on"]
    n_off = times["n_off20"] + 0.2 * ramps["ramp_n_off"]
    spans = {"up": p_off - p_on, "dead_ud": n_on - p_off, "dead_du": p_on + period - n_off}
    if spans["up"] <= 0 or n_off <= n_on:
        raise BenchError(f"timing: {name}: no pull-up or no pull-down between the crossings")
    for field in ("dead_ud", "dead_du"):
        if abs(spans[field]) >= period / 4:
            raise BenchError(f"timing: {name}: {field} of {spans[field] * 1e12:.1f} ps is not an edge's dead time; the crossings are from different cycles")
    return {"start": (p_on - cycle_start) % period, **spans, **ramps}


def bit_timing(figures, bit, period, cycle_start):
    """One bit's switch timing in ps, as the parameter file's keys (edge_timing of the
    crossings CROSSING_bBIT_s)."""
    return {f"{field}_b{bit}_ps": value * 1e12 for field, value in edge_timing(figures, f"b{bit}", period, cycle_start).items()}


def timing_per_unit(figures, period, cycle_start, full=UNITS):
    """How each timing field moves for each unit selected, in ps, from bit LOW_BIT's
    timing at code 63 and at LOW_CODE (crossings CROSSING_low_s):

        per unit = (field(LOW_CODE) - field(63)) / (LOW_CODE - 63)

    with the start's difference wrapped to within half a period."""
    high = edge_timing(figures, f"b{LOW_BIT}", period, cycle_start)
    low = edge_timing(figures, "low", period, cycle_start)
    result = {}
    for field in high:
        change = low[field] - high[field]
        if field == "start":
            change = (change + period / 2) % period - period / 2
        result[f"{field}_per_unit_ps"] = change * 1e12 / (LOW_CODE - full)
    return result


def inl_from_origin(amplitudes, code, full=63):
    """INL of one code in LSB against the line through zero and the full code:
    (A(n) - n A(full) / full) / (A(full) / full)."""
    for needed in (code, full):
        if needed not in amplitudes or not math.isfinite(amplitudes[needed]):
            raise BenchError(f"INL: no amplitude at code {needed}")
    lsb = amplitudes[full] / full
    if lsb <= 0:
        raise BenchError(f"INL: code {full} has no output")
    return (amplitudes[code] - code * lsb) / lsb


def ampm_against(phases, code, reference=63):
    """Phase of one code against the reference code in deg, wrapped to (-180, 180]."""
    for needed in (code, reference):
        if needed not in phases or not math.isfinite(phases[needed]):
            raise BenchError(f"AM-PM: no phase at code {needed}")
    return measure.wrap_degrees(phases[code] - phases[reference])


def comparison(model, circuit, inl_code=32, ampm_code=8):
    """The model's INL and AM-PM against the transistors', each side given as
    {code: (amplitude, phase in deg)}: signed figures of both and the differences,

        inl_err = |INL_model - INL_circuit|,   ampm_err = |wrap(AMPM_model - AMPM_circuit)|.

    Code 0 is not needed: the model's is zero, and the transistors' lies 126 dB below
    code 63 (the codes bench's leakage), which moves INL at code 32 by 2e-5 LSB."""
    figures = {}
    for side, runs in (("model", model), ("circuit", circuit)):
        amplitudes = {code: run[0] for code, run in runs.items()}
        phases = {code: run[1] for code, run in runs.items()}
        figures[f"inl{inl_code}_{side}_lsb"] = inl_from_origin(amplitudes, inl_code)
        figures[f"ampm{ampm_code}_{side}_deg"] = ampm_against(phases, ampm_code)
    inl_signed = figures[f"inl{inl_code}_model_lsb"] - figures[f"inl{inl_code}_circuit_lsb"]
    ampm_signed = measure.wrap_degrees(figures[f"ampm{ampm_code}_model_deg"] - figures[f"ampm{ampm_code}_circuit_deg"])
    figures.update({
        f"inl{inl_code}_err_lsb": abs(inl_signed),
        f"inl{inl_code}_err_signed_lsb": inl_signed,
        f"ampm{ampm_code}_err_deg": abs(ampm_signed),
        f"ampm{ampm_code}_err_signed_deg": ampm_signed,
    })
    return figures


def write_codes(path, per_code):
    """The model at every code, for the datasheet's curves."""
    with open(path, "w") as out:
        out.write("code,amplitude_v,phase_deg,pout_dbm,supply_mw,eff_pct,h2_dbc,h3_dbc\n")
        for n, figures in per_code.items():
            u1 = figures["u1"]
            phase = math.degrees(cmath.phase(u1)) if n else float("nan")
            pout = measure.dbm(figures["pout_w"]) if n else float("-inf")
            harmonic = {k: 20 * math.log10(abs(figures["harmonics"][k]) / abs(u1)) if n else float("nan") for k in (2, 3)}
            out.write(f"{n},{abs(u1):.6g},{phase:.5f},{pout:.5f},{figures['supply_w'] * 1e3:.6g},"
                      f"{figures['eff_pct']:.5g},{harmonic[2]:.3f},{harmonic[3]:.3f}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist_path):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (signoff runs this bench)", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        netlist = Path(netlist_path).read_text()
        extracted = re.search(r"\bxb5_0_bot\b", "\n".join(subcircuit(netlist, "array"))) is not None
        values = {"vdd_v": vdd, "f0_hz": F0, "units": UNITS, "rl_ohm": LOAD_OHM}
        built = coils(netlist)
        values.update(l1_nh=built["l1"] * 1e9, r1_ohm=built["r1"], l2_nh=built["l2"] * 1e9, r2_ohm=built["r2"])

        def deck(name, path, wanted, preamble=()):
            return run(name, compose(path, header, netlist_path, extracted, preamble), folder, wanted)

        switch = deck("switch", "benches/model/switch.sp", ("gn_switch_ms", "gp_switch_ms", "n_gate20_v", "n_gate80_v", "p_gate20_v", "p_gate80_v"))
        values.update(switch_tables(folder, switch, vdd))
        array = deck("array", "benches/model/array.sp", ("ztop_n_re", "ztop_n_im", "ztop_p_re", "ztop_p_im", "divider", "follow"))
        values.update(array_parameters(array))
        outnet = deck("outnet", "benches/outnet_ac.sp", ("cm_pf",))
        values["cm_pf"] = outnet["cm_pf"]
        pg, ng = ("xb5_0_pg", "xb5_0_ng") if extracted else ("", "")
        values["supply_ohm"] = fixture_supply(ROOT / "benches/amplifier.inc")
        timing_params = (
            f".param supply_ohm={values['supply_ohm']:.6g}",
            f".param n_gate20={switch['n_gate20_v']:.6g} n_gate80={switch['n_gate80_v']:.6g}",
            f".param p_gate20={switch['p_gate20_v']:.6g} p_gate80={switch['p_gate80_v']:.6g}",
            f".param cpg_wire={wiring(netlist, pg) if pg else 0:.6g} cng_wire={wiring(netlist, ng) if ng else 0:.6g}",
        )
        crossings = tuple(f"{name}_{run}_s" for run in (*(f"b{bit}" for bit in range(params.BITS)), "low") for name in CROSSINGS)
        timing = deck("timing", "benches/model/timing.sp", crossings + ("cycle_start_s", "phasegen_mw", "driver_mw", "bitdrv_mw", "gate_mw"), timing_params)
        for bit in range(params.BITS):
            values.update(bit_timing(timing, bit, 1 / F0, timing["cycle_start_s"]))
        values.update(timing_per_unit(timing, 1 / F0, timing["cycle_start_s"]))
        values.update(phasegen_mw=timing["phasegen_mw"], driver_mw=timing["driver_mw"])
        parameter_file = Path(folder) / "params.txt"
        params.write(parameter_file, values, (
            f"Danvera model parameters at {corner}, written by the model bench (danvera.model.bench)",
            f"netlist: {'extracted array' if extracted else 'schematic array'}; L1, R1, L2, R2 as built in outnet",
        ))
        values = params.read(parameter_file)

        started = time.perf_counter()
        per_code = amplifier.code_figures(values, amplifier.CODES, harmonics=(1, 2, 3))
        over_codes = amplifier.summary(per_code)
        model_s = time.perf_counter() - started

        started = time.perf_counter()
        deck("transistors", "benches/model/transistors.sp", ())
        transistor_s = time.perf_counter() - started
        circuit = {code: post.code_figures(Path(folder) / f"code_{code}.dat") for code in TRANSISTOR_CODES}
        write_codes(Path(folder) / "model_codes.csv", per_code)
        against = comparison(
            {code: (abs(per_code[code]["u1"]), math.degrees(cmath.phase(per_code[code]["u1"]))) for code in TRANSISTOR_CODES},
            {code: (run["amplitude"], run["phase"]) for code, run in circuit.items()},
        )
    except (BenchError, ModelError, params.ParameterError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    pout32_model = measure.dbm(per_code[32]["pout_w"])
    pout32_circuit = measure.dbm(measure.output_power(circuit[32]["amplitude"], LOAD_OHM))
    figures = {
        "err32_db": abs(pout32_model - pout32_circuit),
        "err32_signed_db": pout32_model - pout32_circuit,
        "pout32_model_dbm": pout32_model,
        "pout32_circuit_dbm": pout32_circuit,
        "pout63_model_dbm": measure.dbm(per_code[63]["pout_w"]),
        "eff63_model_pct": per_code[63]["eff_pct"],
        "eff32_model_pct": per_code[32]["eff_pct"],
        "ps63_model_mw": per_code[63]["supply_w"] * 1e3,
        "inl64_lsb": over_codes["inl64_lsb"],
        "inl64_code": over_codes["inl64_code"],
        "ampm64_deg": over_codes["ampm64_deg"],
        "ampm64_code": over_codes["ampm64_code"],
        **against,
        "bitdrv_mw": timing["bitdrv_mw"],
        "gate_mw": timing["gate_mw"],
        "model_64_codes_s": model_s,
        "transistor_codes_s": transistor_s,
        "model_share_pct": 100 * model_s / (transistor_s / len(TRANSISTOR_CODES)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for key in params.KEYS:
        if key not in params.TABLES:
            print(f"{key} = {values[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
