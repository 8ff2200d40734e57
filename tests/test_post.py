"""Tests of the whole-amplifier figures from bench records."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from danvera import measure, post

CASES = Path(__file__).parent / "cases"
F0 = 915e6


def plate_wave(time, above=0.0, below=0.0, f0=F0):
    """A bottom plate switched 0 to 1.8 V, high in the first half cycle, with flat-topped spikes of
    known height: above VDD 60 ps before it falls, below VSS 60 ps before it rises."""
    period = 1 / f0
    phase = np.mod(time, period)
    level = 1.8 * (phase < period / 2)

    def spike(centre):
        return np.clip((20e-12 - np.abs(phase - centre)) / 10e-12, 0, 1)

    return level + above * spike(period / 2 - 60e-12) - below * spike(period - 60e-12)


def write_record(folder, code, amplitude, phase_deg, supply_w=0.036, drive_w=200e-6, cycles=8, f0=F0, plates=None,
                 below=None):
    """A record as the deck writes it: an ideal output with harmonic k at below[k] dB under it, a square
    carrier at 0 deg, steady supply and drive, and the bottom plates of bit: (above, below) in plates,
    every other bit's grounded."""
    time = np.arange(0, cycles / f0, 1e-12)
    time[-1] = cycles / f0
    omega = 2 * math.pi * f0
    rfout = amplitude * np.cos(omega * time + math.radians(phase_deg))
    for order, decibels in (below or {2: 60.0, 3: 60.0}).items():
        rfout += amplitude * 10 ** (-decibels / 20) * np.sin(order * omega * time + 0.7)
    carrier = 1.8 * (np.cos(omega * time) > 0)
    vdd = np.full_like(time, 1.8)
    ivdd = np.full_like(time, -supply_w / 1.8)
    clk = np.full_like(time, 0.9)
    iclk = np.full_like(time, -drive_w / 0.9)
    columns = [time, rfout, carrier, vdd, ivdd, clk, iclk, np.full_like(time, f0)]
    names = list(post.COLUMNS)
    if plates is not None:
        for bit in range(6):
            spikes = plates.get(bit)
            columns.append(plate_wave(time, *spikes, f0=f0) if spikes else np.zeros_like(time))
            names.append(f"bot{bit}")
    lines = ["".join(f" {name:<18}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in zip(*columns)]
    (Path(folder) / f"code_{code}.dat").write_text("\n".join(lines) + "\n")


# plates that stay on the rails: bit 3 at code 8, every bit at code 63
STILL_PLATES = {8: {3: (0.0, 0.0)}, 63: {bit: (0.0, 0.0) for bit in range(6)}}


def ideal_amplitude(code):
    return 1.2 * code / 63


def test_codes_figures_of_an_ideal_amplifier(tmp_path):
    bends = {16: -0.4 * 1.2 / 63, 48: 0.25 * 1.2 / 63}
    phases = {8: 12.0, 15: 11.0, 16: 10.5, 32: 9.0, 48: 7.0, 63: 10.0}
    for code in post.BENCHES["codes"]:
        amplitude = ideal_amplitude(code) + bends.get(code, 0.0)
        if code == 0:
            amplitude = 1.2e-3
        write_record(tmp_path, code, amplitude, phases.get(code, 0.0))
    figures = post.codes_figures(post.run_figures(tmp_path, post.BENCHES["codes"], harmonic_codes=post.HARMONIC_CODES))
    assert figures["pout63_dbm"] == pytest.approx(10 * math.log10(1.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["ps63_mw"] == pytest.approx(36.0, rel=1e-4)
    pout = 1.2 ** 2 / 100
    assert figures["eff63_pct"] == pytest.approx(100 * pout / (0.036 + 200e-6), rel=1e-3)
    lsb = (1.2 - 1.2e-3) / 63
    bent16 = (ideal_amplitude(16) + bends[16] - (1.2e-3 + 16 * lsb)) / lsb
    assert bent16 == pytest.approx(-0.45, abs=0.01)
    assert figures["inl_code16_lsb"] == pytest.approx(bent16, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(abs(bent16), abs=1e-3)
    assert figures["ampm_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["leak_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("worse", [32, 63])
def test_harmonics_below_the_carrier_worst_code_in_either_order(tmp_path, worse):
    for code in post.BENCHES["codes"]:
        below = {2: 26.0, 3: 47.0} if code == worse else {2: 40.0, 3: 33.0}
        write_record(tmp_path, code, max(ideal_amplitude(code), 1.2e-3), 0.0, below=below)
    figures = post.codes_figures(post.run_figures(tmp_path, post.BENCHES["codes"], harmonic_codes=post.HARMONIC_CODES))
    assert figures["h2_below_db"] == pytest.approx(26.0, abs=0.05)
    assert figures["h3_below_db"] == pytest.approx(33.0, abs=0.05)
    assert figures[f"h2_code{worse}_below_db"] == pytest.approx(26.0, abs=0.05)
    assert figures[f"h3_code{worse}_below_db"] == pytest.approx(47.0, abs=0.05)


def test_codes_figures_need_the_harmonics(tmp_path):
    for code in post.BENCHES["codes"]:
        write_record(tmp_path, code, max(ideal_amplitude(code), 1.2e-3), 0.0)
    with pytest.raises(measure.MeasurementError, match="harmonics"):
        post.codes_figures(post.run_figures(tmp_path, post.BENCHES["codes"]))


def test_codes_run_prints_harmonics(tmp_path, capsys):
    for code in post.BENCHES["codes"]:
        write_record(tmp_path, code, max(ideal_amplitude(code), 1.2e-3), 0.0, below={2: 36.0, 3: 45.0})
    assert post.main(["codes", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "h2_below_db = 36" in printed and "h3_below_db = 45" in printed


def test_stress_of_plates_on_the_rails(tmp_path):
    for code in post.BENCHES["stress"]:
        write_record(tmp_path, code, ideal_amplitude(code), 0.0, plates=STILL_PLATES.get(code))
    figures = post.stress_figures(post.run_figures(tmp_path, post.BENCHES["stress"], post.STRESS_BITS))
    assert (figures["bot_above_vdd_v"], figures["bot_below_vss_v"]) == (0.0, 0.0)
    assert figures["switch_vds_v"] == pytest.approx(1.8, abs=1e-6)


def test_function_figures(tmp_path):
    for code, amplitude in ((21, ideal_amplitude(21)), (42, 1.2 * 42.7 / 63), (63, 1.2)):
        write_record(tmp_path, code, amplitude, 0.0)
    figures = post.function_figures(post.run_figures(tmp_path, post.BENCHES["function"]))
    assert figures["track_lsb"] == pytest.approx(0.7, abs=0.01)


def test_phase_reads_against_the_carrier(tmp_path):
    write_record(tmp_path, 63, 1.0, -35.0)
    assert post.code_figures(tmp_path / "code_63.dat")["phase"] == pytest.approx(-35.0, abs=0.05)


def test_short_record_fails(tmp_path):
    write_record(tmp_path, 63, 1.0, 0.0, cycles=5)
    with pytest.raises(measure.MeasurementError, match="settled"):
        post.code_figures(tmp_path / "code_63.dat")


@pytest.mark.parametrize("case, message", [
    ("garbled_record.dat", "unreadable number"),
    ("truncated_record.dat", "columns"),
    ("missing_column_record.dat", "no column ivdd"),
])
def test_bad_records_fail(case, message):
    with pytest.raises(measure.MeasurementError, match=message):
        measure.read_record(CASES / case, post.COLUMNS)


def test_missing_record_fails_the_run(tmp_path, capsys):
    for code in (21, 63):
        write_record(tmp_path, code, ideal_amplitude(code), 0.0)
    assert post.main(["function", "--folder", str(tmp_path)]) == 1
    assert "code_42.dat: no such record" in capsys.readouterr().err


def test_run_prints_figures(tmp_path, capsys):
    for code in post.BENCHES["function"]:
        write_record(tmp_path, code, ideal_amplitude(code), 0.0)
    assert post.main(["function", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "track_lsb = " in printed and "pout63_dbm = " in printed


def test_garbled_record_fails_the_run(tmp_path, capsys):
    for code in post.BENCHES["function"]:
        write_record(tmp_path, code, ideal_amplitude(code), 0.0)
    shutil.copy(CASES / "garbled_record.dat", tmp_path / "code_42.dat")
    assert post.main(["function", "--folder", str(tmp_path)]) == 1
    assert "unreadable number" in capsys.readouterr().err


def write_stress_records(folder, plates):
    for code in post.BENCHES["stress"]:
        write_record(folder, code, ideal_amplitude(code), 0.0, plates=plates.get(code))


@pytest.mark.parametrize("worse, bit", [(8, 0), (8, 5), (63, 0), (63, 5)])
def test_stress_picks_the_worst_code_and_bit_in_either_order(tmp_path, worse, bit):
    mild = {each: (0.05, 0.02) for each in range(6)}
    spiked = {**mild, bit: (0.35, 0.15)}
    plates = {8: {3: mild[3]}, 63: spiked} if worse == 63 else {8: {3: (0.45, 0.25)}, 63: spiked}
    write_stress_records(tmp_path, plates)
    figures = post.stress_figures(post.run_figures(tmp_path, post.BENCHES["stress"], post.STRESS_BITS))
    above, below = (0.35, 0.15) if worse == 63 else (0.45, 0.25)
    assert figures["bot_above_vdd_v"] == pytest.approx(above, abs=2e-3)
    assert figures["bot_below_vss_v"] == pytest.approx(below, abs=2e-3)
    assert figures["switch_vds_v"] == pytest.approx(1.8 + above, abs=2e-3)
    assert figures["switch_vds_code63_v"] == pytest.approx(2.15, abs=2e-3)
    assert figures["switch_vds_code63_bit"] == bit
    assert figures["bot_above_vdd_code8_v"] == pytest.approx(0.05 if worse == 63 else 0.45, abs=2e-3)


def test_stress_reads_only_the_selected_bits(tmp_path):
    plates = {8: {3: (0.1, 0.1), 5: (0.9, 0.9)}, 63: {bit: (0.1, 0.1) for bit in range(6)}}
    write_stress_records(tmp_path, plates)
    figures = post.stress_figures(post.run_figures(tmp_path, post.BENCHES["stress"], post.STRESS_BITS))
    assert figures["bot_above_vdd_v"] == pytest.approx(0.1, abs=2e-3)


def test_stress_of_an_unswitched_plate_fails(tmp_path):
    write_stress_records(tmp_path, {8: {5: (0.1, 0.1)}, 63: {bit: (0.1, 0.1) for bit in range(6)}})
    with pytest.raises(measure.MeasurementError, match="code_8.dat: bit 3: .*not switching"):
        post.run_figures(tmp_path, post.BENCHES["stress"], post.STRESS_BITS)


def test_stress_figures_need_the_plate_records(tmp_path):
    write_stress_records(tmp_path, {8: {3: (0.0, 0.0)}, 63: {bit: (0.0, 0.0) for bit in range(6)}})
    runs = post.run_figures(tmp_path, post.BENCHES["stress"])
    with pytest.raises(measure.MeasurementError, match="no plate record"):
        post.stress_figures(runs)


@pytest.mark.parametrize("case, message", [
    ("missing_plate_record.dat", "no column bot3"),
    ("garbled_plate_record.dat", "unreadable number"),
])
def test_bad_plate_records_fail(case, message):
    with pytest.raises(measure.MeasurementError, match=message):
        post.code_figures(CASES / case, bits=(3,))


def test_stress_run_without_plates_fails(tmp_path, capsys):
    write_stress_records(tmp_path, {})
    assert post.main(["stress", "--folder", str(tmp_path)]) == 1
    assert "no column bot3" in capsys.readouterr().err
