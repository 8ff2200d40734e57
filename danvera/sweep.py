"""Every code of the whole amplifier at tt, with the extracted array, and the datasheet's plots from it."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, post

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("phasegen", "bitdrv", "outnet")
EXTRACTED = ROOT / "build" / "extracted" / "array.spice"
FULL = 63


def write_group(folder, codes, kit, array=EXTRACTED):
    """A deck and start-up file that run these codes through the whole-amplifier fixture."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    lines = [f"Danvera sweep, codes {codes[0]} to {codes[-1]}", f".lib {kit} tt", ".temp 27", ".param vdd=1.8"]
    lines += [f".include {ROOT / 'ip' / cell}.spice" for cell in CELLS] + [f".include {array}"]
    lines += [".control", f"set codes = ( {' '.join(map(str, codes))} )", 'set plates = ""', ".endc"]
    lines += [f".include {ROOT / 'benches' / 'amplifier.inc'}"]
    lines += ["XDUT vdd 0 clk b0 b1 b2 b3 b4 b5 rfout danvera", "RLOAD rfout 0 50", ".end"]
    (folder / "sweep.sp").write_text("\n".join(lines) + "\n")


def simulate(folder):
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def run(folder, jobs, kit):
    if not EXTRACTED.is_file():
        raise measure.MeasurementError(f"no extracted array at {EXTRACTED}: run signoff extract signoff/array.toml array")
    groups = [list(range(start, FULL + 1, jobs)) for start in range(jobs)]
    folders = [folder / f"group{index}" for index in range(len(groups))]
    for part, codes in zip(folders, groups):
        write_group(part, codes, kit)
    print(f"sweep: {FULL + 1} codes in {len(groups)} ngspice runs under {folder}", flush=True)
    with ThreadPoolExecutor(len(groups)) as pool:
        codes = list(pool.map(simulate, folders))
    if any(codes):
        raise measure.MeasurementError(f"ngspice failed in {', '.join(str(p) for p, c in zip(folders, codes) if c)}")
    return {code: post.code_figures(part / f"code_{code}.dat") for part, group in zip(folders, groups) for code in group}


def figures(runs):
    codes = sorted(runs)
    amplitudes = {code: runs[code]["amplitude"] for code in codes}
    phases = {code: runs[code]["phase"] for code in codes}
    inl = measure.inl_lsb(amplitudes, codes)
    ampm = measure.ampm_degrees(phases, codes)
    power = {code: measure.output_power(amplitudes[code], post.LOAD_OHM) for code in codes}
    efficiency = {code: post.efficiency(runs[code]) for code in codes if code}
    return codes, inl, ampm, power, efficiency


def plot(codes, inl, ampm, power, efficiency, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)
    source = "extracted array, whole amplifier at tt (make plots)"

    # Transfer
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(codes, [inl[code] for code in codes], "o-", markersize=3)
    top.axhline(0.75, color="grey", linestyle="--")
    top.axhline(-0.75, color="grey", linestyle="--")
    top.set_ylabel("INL (LSB)")
    top.set_title(f"AM-AM and AM-PM, {source}", fontsize=9)
    bottom.plot(codes[1:], [ampm[code] for code in codes[1:]], "o-", markersize=3)
    bottom.axhline(5, color="grey", linestyle="--")
    bottom.axhline(-5, color="grey", linestyle="--")
    bottom.set_ylabel("phase against code 63 (deg)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out / "transfer_tt.png", dpi=80)

    # Power and efficiency
    figure, left = pyplot.subplots(figsize=(6, 3.5))
    active = [code for code in codes if code]
    left.plot(active, [measure.dbm(power[code]) for code in active], "o-", markersize=3, label="output power")
    left.set_ylabel("output power (dBm)")
    left.set_xlabel("code")
    right = left.twinx()
    right.plot(active, [efficiency[code] for code in active], "s-", markersize=3, color="tab:orange", label="overall efficiency")
    right.set_ylabel("overall efficiency (%)")
    left.set_title(f"Output power and efficiency, {source}", fontsize=9)
    handles = left.get_lines() + right.get_lines()
    left.legend(handles, [line.get_label() for line in handles], loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "power_tt.png", dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="danvera.sweep", description=__doc__)
    parser.add_argument("--folder", default="build/sweep", help="where the runs go")
    parser.add_argument("--out", default="docs/plots", help="where the plots go")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    arguments = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        print(f"danvera.sweep: no kit library at {kit}: set PDK_ROOT", file=sys.stderr)
        return 2
    try:
        results = figures(run(Path(arguments.folder), max(1, arguments.jobs), kit))
    except measure.MeasurementError as error:
        print(f"danvera.sweep: {error}", file=sys.stderr)
        return 1
    codes, inl, ampm, power, efficiency = results
    print(f"sweep: INL over all codes {measure.worst(inl):.3f} LSB, AM-PM codes 1 to 62 {measure.worst({c: ampm[c] for c in codes[1:-1]}):.2f} deg")
    plot(*results, Path(arguments.out))
    print(f"sweep: wrote {arguments.out}/transfer_tt.png and power_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
