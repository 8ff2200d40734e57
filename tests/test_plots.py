"""Tests of the datasheet curves and tables from the model and the transistor codes runs.

tests/cases/plots/model_codes.csv is an ideal model: 1.2 V n / 63 at RFOUT with code 20 bent
0.3 LSB low; phase 175 + 0.1 (63 - n) deg, written wrapped, so code 8 reads -179.5 deg and
lies 5.5 deg from code 63; supply 2 + 0.7 n mW; H2 -25 + n / 100 and H3 -35 + n / 100 dBc.
The other files there break it once each.
"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from danvera import measure, plots, post

CASES = Path(__file__).parent / "cases" / "plots"
F0 = 915e6
PERIOD = 1 / F0


def write_record(path, amplitude, phase_deg=0.0, h2_dbc=-20.0, h3_dbc=-30.0, supply_w=0.040, drive_w=1e-6,
                 step=10e-12, late=0.0):
    """A codes record as the deck writes it, over cycles 8 to 12 only (starting late s after cycle 8):
    RFOUT with a known fundamental and H2 and H3 in dBc, a square carrier at 0 deg, steady supply and drive."""
    time = np.arange(8 * PERIOD + late, 12 * PERIOD, step)
    time = np.append(time[time < 12 * PERIOD - 1e-13], 12 * PERIOD)
    omega = 2 * math.pi * F0
    rfout = amplitude * (np.cos(omega * time + math.radians(phase_deg))
                         + 10 ** (h2_dbc / 20) * np.cos(2 * omega * time + 0.7)
                         + 10 ** (h3_dbc / 20) * np.cos(3 * omega * time - 1.9))
    carrier = 1.8 * (np.cos(omega * time) > 0)
    columns = [time, rfout, carrier, np.full_like(time, 1.8), np.full_like(time, -supply_w / 1.8),
               np.full_like(time, 0.9), np.full_like(time, -drive_w / 0.9), np.full_like(time, F0)]
    lines = ["".join(f" {name:<18}" for name in post.COLUMNS)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


# Transistor codes runs: ideal, but code 16 0.4 LSB low and the phases planted
BENDS = {16: -0.4}
PHASES = {8: 12.0, 15: 11.0, 16: 10.5, 32: 9.0, 48: 7.0, 63: 10.0}


def transistor_amplitude(code):
    return 1.2e-3 if code == 0 else 1.2 * (code + BENDS.get(code, 0.0)) / 63


def write_spec(folder, corners=plots.CORNERS):
    """A run folder with the ideal model and ideal transistor records at every corner."""
    for corner in corners:
        model = folder / "model" / corner
        codes = folder / "codes" / corner
        model.mkdir(parents=True)
        codes.mkdir(parents=True)
        shutil.copy(CASES / "model_codes.csv", model / "model_codes.csv")
        for code in post.BENCHES["codes"]:
            write_record(codes / f"code_{code}.dat", transistor_amplitude(code), PHASES.get(code, 0.0),
                         supply_w=0.002 + 0.0007 * code)
    return folder


def test_model_codes_known_answer():
    model = plots.read_model_codes(CASES / "model_codes.csv")
    assert model["code"][63] == 63
    assert model["amplitude_v"][63] == pytest.approx(1.2)
    assert model["pout_dbm"][0] == -math.inf and math.isnan(model["phase_deg"][0])
    assert model["supply_mw"][10] == pytest.approx(9.0)
    assert (model["h2_dbc"][32], model["h3_dbc"][32]) == pytest.approx((-24.68, -34.68))


def test_model_figures_over_every_code(tmp_path):
    figures = plots.corner_figures(write_spec(tmp_path, ["tt"]), "tt")
    inl = figures["model_inl"]
    assert sorted(inl) == list(range(64))
    assert inl[20] == pytest.approx(-0.3, abs=1e-4)
    assert measure.worst(inl) == pytest.approx(0.3, abs=1e-4)
    # across the wrap at 180 deg, and from code 8 up only (code 1 would give 6.2 deg)
    assert sorted(figures["model_ampm"]) == list(range(8, 64))
    assert figures["model_ampm"][8] == pytest.approx(5.5, abs=1e-4)
    assert measure.worst(figures["model_ampm"]) == pytest.approx(5.5, abs=1e-4)


def test_transistor_figures_of_an_ideal_amplifier(tmp_path):
    figures = plots.corner_figures(write_spec(tmp_path, ["tt"]), "tt")
    assert figures["pout_dbm"][63] == pytest.approx(10 * math.log10(1.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["eff_pct"][63] == pytest.approx(100 * 0.0144 / (0.002 + 0.0007 * 63 + 1e-6), rel=1e-3)
    lsb = (1.2 - 1.2e-3) / 63
    assert figures["inl"][16] == pytest.approx((1.2 * 15.6 / 63 - (1.2e-3 + 16 * lsb)) / lsb, abs=2e-3)
    assert figures["ampm"][8] == pytest.approx(2.0, abs=0.05)
    assert figures["ampm"][48] == pytest.approx(-3.0, abs=0.05)
    assert figures["harmonics"][63] == pytest.approx({2: -20.0, 3: -30.0}, abs=0.05)


def test_table_names_sources_and_figures(tmp_path):
    results = plots.read_spec(write_spec(tmp_path, ["ss_hot"]), ["ss_hot"])
    text = plots.tables(results, run="signoff sim x")
    assert "### ss_hot" in text and "`signoff sim x`" in text
    assert "| figure | model (state-space) | transistors, extracted array |" in text
    assert "| output power, code 63 (dBm) | 11.58 | 11.58 |" in text
    assert "| H2 at RFOUT, code 32 (dBc) | -24.7 | -20.0 |" in text
    assert "| H3 at RFOUT, code 63 (dBc) | -34.4 | -30.0 |" in text
    assert "| 0.300 (code 20) |" in text
    assert "| 5.50 (code 8) | 3.00 (code 48) |" in text


@pytest.mark.parametrize("late", [0.0, 0.5e-12])
def test_harmonics_of_a_known_record(tmp_path, late):
    """H2 at -20 and H3 at -30 dBc, also when the record starts 0.5 ps after cycle 8 as the deck's do."""
    write_record(tmp_path / "code_63.dat", 1.1, 25.0, h2_dbc=-20.0, h3_dbc=-30.0, step=2e-12, late=late)
    result = plots.harmonics_dbc(tmp_path / "code_63.dat")
    assert result[2] == pytest.approx(-20.0, abs=0.02)
    assert result[3] == pytest.approx(-30.0, abs=0.02)


def test_harmonics_need_the_settled_window(tmp_path):
    write_record(tmp_path / "code_63.dat", 1.1, late=2.01 * PERIOD)
    with pytest.raises(measure.MeasurementError, match="code_63.dat: record spans"):
        plots.harmonics_dbc(tmp_path / "code_63.dat")


@pytest.mark.parametrize("case, message", [
    ("garbled_header.csv", "garbled_header.csv: header"),
    ("non_number.csv", "non_number.csv:32: amplitude_v '0.57l4' is not a number"),
    ("nan_value.csv", "nan_value.csv:14: h2_dbc at code 12 is nan"),
    ("missing_code.csv", "missing_code.csv: no row for code 41"),
    ("duplicated_code.csv", "duplicated_code.csv:20: code 17 again"),
    ("no_such.csv", "no_such.csv: no such file"),
])
def test_bad_model_codes_fail(case, message):
    with pytest.raises(measure.MeasurementError, match=message):
        plots.read_model_codes(CASES / case)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_command_writes_three_plots_and_the_tables(tmp_path, capsys):
    spec = write_spec(tmp_path / "spec")
    assert plots.main([str(spec), str(tmp_path / "out")]) == 0
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == ["linearity.png", "power.png", "transfer.png"]
    assert all(png_size(tmp_path / "out" / name) == (640, 400) for name in written)
    printed = capsys.readouterr().out
    assert [line for line in printed.splitlines() if line.startswith("### ")] == [f"### {c}" for c in plots.CORNERS]


@pytest.mark.parametrize("breakage, message", [
    ("model/ff_cold", "model/ff_cold: no such folder"),
    ("codes/ss_cold", "codes/ss_cold: no such folder"),
    ("model/tt/model_codes.csv", "model/tt/model_codes.csv: no such file"),
    ("codes/ss_hot/code_48.dat", "codes/ss_hot/code_48.dat: no such record"),
    ("garbled ss_cold", "model/ss_cold/model_codes.csv:20: code 17 again"),
])
def test_command_fails_and_writes_no_plot(tmp_path, capsys, breakage, message):
    spec = write_spec(tmp_path / "spec")
    if breakage.startswith("garbled"):
        shutil.copy(CASES / "duplicated_code.csv", spec / "model" / "ss_cold" / "model_codes.csv")
    elif (spec / breakage).is_dir():
        shutil.rmtree(spec / breakage)
    else:
        (spec / breakage).unlink()
    assert plots.main([str(spec), str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""
    assert not list(tmp_path.glob("out/*.png")) and not (tmp_path / "out").exists()
