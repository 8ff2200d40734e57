"""Figures of the whole-amplifier benches from their records."""

import argparse
import os
import sys
from pathlib import Path

from . import measure

COLUMNS = ("time", "rfout", "carrier", "vdd", "ivdd", "clk", "iclk", "f0_hz")
SETTLE_CYCLES = 4
WINDOW_CYCLES = 2
LOAD_OHM = 50.0

# Switch stress: the bits selected at each code, one recorded plate each
STRESS_BITS = {8: (3,), 63: (0, 1, 2, 3, 4, 5)}

BENCHES = {
    "function": (21, 42, 63),
    "codes": (0, 4, 8, 15, 16, 32, 48, 63),
    "stress": tuple(STRESS_BITS),
}
INL_CODES = (4, 8, 16, 32, 48, 63)
AMPM_CODES = (8, 15, 16, 32, 48)
HARMONIC_CODES = (32, 63)
HARMONIC_ORDERS = (2, 3)


def harmonics_below_db(path, orders=HARMONIC_ORDERS):
    """Harmonics of RFOUT below its fundamental in dB, over the window of code_figures, by order."""
    record = measure.read_record(path, COLUMNS)
    f0 = float(record["f0_hz"][0])
    time = record["time"]
    try:
        _, stop = measure.last_cycles(time, f0, WINDOW_CYCLES, settle=SETTLE_CYCLES)
        # the window whole: last_cycles may start it up to 1e-3 cycle late, which the fundamental
        # tolerates but harmonic k sees k times; the integral holds the first sample over that sliver
        start = stop - WINDOW_CYCLES / f0
        return {k: measure.below_carrier_db(time, record["rfout"], f0, start, stop, k) for k in orders}
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None


def code_figures(path, bits=()):
    """Amplitude, phase against the carrier source, supply and carrier input power of one code's run,
    and the bottom-plate stress of each bit in bits (one recorded plate a bit, columns bot0 to bot5)."""
    record = measure.read_record(path, COLUMNS + tuple(f"bot{bit}" for bit in bits))
    f0 = float(record["f0_hz"][0])
    time = record["time"]
    start, stop = measure.last_cycles(time, f0, WINDOW_CYCLES, settle=SETTLE_CYCLES)
    output = measure.phasor(time, record["rfout"], f0, start, stop)
    carrier = measure.phasor(time, record["carrier"], f0, start, stop)
    stress = {}
    for bit in bits:
        try:
            stress[bit] = measure.plate_stress(time, record[f"bot{bit}"], record["vdd"], start, stop)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{path}: bit {bit}: {error}") from None
    return {
        "amplitude": abs(output),
        "phase": measure.phase_degrees(output, carrier),
        "supply": measure.supply_power(time, record["vdd"], record["ivdd"], start, stop),
        "drive": measure.mean_power(time, record["clk"], record["iclk"], start, stop),
        "stress": stress,
    }


def run_figures(folder, codes, stress_bits=None, harmonic_codes=()):
    stress_bits = stress_bits or {}
    runs = {code: code_figures(Path(folder) / f"code_{code}.dat", stress_bits.get(code, ())) for code in codes}
    for code in harmonic_codes:
        runs[code]["below"] = harmonics_below_db(Path(folder) / f"code_{code}.dat")
    return runs


def efficiency(run):
    return measure.efficiency_percent(measure.output_power(run["amplitude"], LOAD_OHM), run["supply"], run["drive"])


def function_figures(runs):
    amplitudes = {code: run["amplitude"] for code, run in runs.items()}
    return {
        "track_lsb": measure.track_lsb(amplitudes, (21, 42)),
        "pout63_dbm": measure.dbm(measure.output_power(amplitudes[63], LOAD_OHM)),
    }


def codes_figures(runs):
    amplitudes = {code: run["amplitude"] for code, run in runs.items()}
    phases = {code: run["phase"] for code, run in runs.items()}
    inl = measure.inl_lsb(amplitudes, INL_CODES)
    ampm = measure.ampm_degrees(phases, AMPM_CODES)
    figures = {
        "pout63_dbm": measure.dbm(measure.output_power(amplitudes[63], LOAD_OHM)),
        "eff63_pct": efficiency(runs[63]),
        "ps63_mw": runs[63]["supply"] * 1e3,
        "inl_lsb": measure.worst(inl),
        "ampm_deg": measure.worst(ampm),
        "leak_db": measure.leakage_db(amplitudes),
        "eff32_pct": efficiency(runs[32]),
        "pout32_dbm": measure.dbm(measure.output_power(amplitudes[32], LOAD_OHM)),
        "drive63_uw": runs[63]["drive"] * 1e6,
    }
    for order in HARMONIC_ORDERS:
        if any("below" not in runs.get(code, {}) for code in HARMONIC_CODES):
            raise measure.MeasurementError(f"harmonics: no record of codes {HARMONIC_CODES} measured for them")
        below = {code: runs[code]["below"][order] for code in HARMONIC_CODES}
        figures[f"h{order}_below_db"] = min(below.values())
        for code, value in below.items():
            figures[f"h{order}_code{code}_below_db"] = value
    for code in INL_CODES:
        figures[f"inl_code{code}_lsb"] = inl[code]
    for code in AMPM_CODES:
        figures[f"ampm_code{code}_deg"] = ampm[code]
    for code, run in runs.items():
        figures[f"amplitude_code{code}_v"] = run["amplitude"]
        figures[f"supply_code{code}_mw"] = run["supply"] * 1e3
    return figures


def stress_figures(runs):
    """Bottom-plate excursions and off-switch |VDS| over the selected bits of the stress codes."""
    plates = {}
    for code, bits in STRESS_BITS.items():
        if code not in runs or sorted(runs[code].get("stress", {})) != sorted(bits):
            raise measure.MeasurementError(f"switch stress: no plate record of bits {bits} at code {code}")
        plates.update({(code, bit): stress for bit, stress in runs[code]["stress"].items()})
    worst = measure.worst_stress(plates)
    figures = {
        "bot_above_vdd_v": worst["above"][0],
        "bot_below_vss_v": worst["below"][0],
        "switch_vds_v": worst["vds"][0],
    }
    for code in STRESS_BITS:
        of_code = measure.worst_stress(runs[code]["stress"])
        figures[f"bot_above_vdd_code{code}_v"] = of_code["above"][0]
        figures[f"bot_below_vss_code{code}_v"] = of_code["below"][0]
        figures[f"switch_vds_code{code}_v"] = of_code["vds"][0]
        figures[f"switch_vds_code{code}_bit"] = of_code["vds"][1]
    return figures


FIGURES = {"function": function_figures, "codes": codes_figures, "stress": stress_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="danvera.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("danvera.post: no run folder: set SIGNOFF_DIR or pass --folder", file=sys.stderr)
        return 2
    try:
        stress_bits = STRESS_BITS if arguments.bench == "stress" else None
        harmonic_codes = HARMONIC_CODES if arguments.bench == "codes" else ()
        runs = run_figures(arguments.folder, BENCHES[arguments.bench], stress_bits, harmonic_codes)
        figures = FIGURES[arguments.bench](runs)
    except measure.MeasurementError as error:
        print(f"danvera.post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
