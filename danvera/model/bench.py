"""The command bench `model`: block runs at the corner, the model at all 64 codes, and
the whole amplifier at code 32 on transistors for comparison.

Signoff starts it in the project's root with $SIGNOFF_HEADER (the corner's models),
$SIGNOFF_NETLIST (the blocks, the array extracted where it is drawn) and $SIGNOFF_DIR.
Each deck under benches/model/ runs in $SIGNOFF_DIR with the header and the netlist
before it and its project includes written out in place:

    switch.sp   a unit's switches: gate voltages at 20 % and 80 % of full conductance
    array.sp    the array with its wiring at f0: Cu, TOP parasitic, on-conductances, Cb
    outnet_ac   the output network at f0: Cm at the corner (the outnet_ac bench's deck)
    timing.sp   the blocks at code 63: the switch gates' timing, driver and phase-generator
                power, and a replica of a unit's gate drive loaded by its extracted wiring
    code32.sp   the amplifier at code 32, with the codes bench's settling and window

L1, L2 and their resistors are read from the netlist as built. The parameters go to
params.txt, which the model reads back. Any failed run or missing figure exits 1.
"""

import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .. import measure, post
from . import amplifier, params
from .network import ModelError

ROOT = Path(__file__).resolve().parents[2]
F0 = 915e6
LOAD_OHM = 50.0
UNITS = 63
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

        switch = deck("switch", "benches/model/switch.sp", ("n_gate20_v", "n_gate80_v", "p_gate20_v", "p_gate80_v"))
        array = deck("array", "benches/model/array.sp", ("ztop_n_re", "ztop_n_im", "ztop_p_re", "ztop_p_im", "divider", "follow"))
        values.update(array_parameters(array))
        outnet = deck("outnet", "benches/outnet_ac.sp", ("cm_pf",))
        values["cm_pf"] = outnet["cm_pf"]
        timing_keys = ("up_ps", "dead_ud_ps", "dead_du_ps", "ramp_p_on_ps", "ramp_p_off_ps", "ramp_n_on_ps", "ramp_n_off_ps", "phasegen_mw", "driver_mw")
        pg, ng = ("xb5_0_pg", "xb5_0_ng") if extracted else ("", "")
        timing_params = (
            f".param n_gate20={switch['n_gate20_v']:.6g} n_gate80={switch['n_gate80_v']:.6g}",
            f".param p_gate20={switch['p_gate20_v']:.6g} p_gate80={switch['p_gate80_v']:.6g}",
            f".param cpg_wire={wiring(netlist, pg) if pg else 0:.6g} cng_wire={wiring(netlist, ng) if ng else 0:.6g}",
        )
        timing = deck("timing", "benches/model/timing.sp", timing_keys + ("bitdrv_mw", "gate_mw"), timing_params)
        values.update({key: timing[key] for key in timing_keys})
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
        deck("code32", "benches/model/code32.sp", ())
        transistor_s = time.perf_counter() - started
        code32 = post.code_figures(Path(folder) / "code_32.dat")
        write_codes(Path(folder) / "model_codes.csv", per_code)
    except (BenchError, ModelError, params.ParameterError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    pout32_model = measure.dbm(per_code[32]["pout_w"])
    pout32_circuit = measure.dbm(measure.output_power(code32["amplitude"], LOAD_OHM))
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
        "bitdrv_mw": timing["bitdrv_mw"],
        "gate_mw": timing["gate_mw"],
        "model_64_codes_s": model_s,
        "transistor_code32_s": transistor_s,
        "model_share_pct": 100 * model_s / transistor_s,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for key in params.KEYS:
        print(f"{key} = {values[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
