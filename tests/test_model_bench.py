"""The model bench's own measurements: the array's parameters from its impedance at
TOP, the as-built coils and the extracted wiring read from a netlist."""

import math
from pathlib import Path

import numpy as np
import pytest

from danvera.model import bench
from danvera.model.network import BREAKS

F0 = 915e6
W0 = 2 * math.pi * F0
N = 63

NETLIST = """* cells
.subckt array VDD VSS PGI0 TOP
X0 TOP xb5_0_bot sky130_fd_pr__cap_mim_m3_1 l=5.33 w=5.33
Cw1 VSS xb5_0_pg 1.5f
Cw2 xb5_0_bot xb5_0_pg 0.5f
Cw3 VSS xb5_0_ng 2e-15
Cw4 VSS xb5_1_pg 9f
.ends array
.subckt outnet TOP RFOUT VSS
* series tuning coil
l1 TOP COIL1 7.0n
r1 COIL1 X 4.024 $ w0 L1 / 10
l2 X COIL2 4.33n
r2 COIL2 RFOUT 2.49
xcm1 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15
.ends outnet
"""


def impedance(cu, ctop, ron):
    """Z at TOP of N units of Cu in series with Ron, in parallel with Ctop."""
    branch = ron / N + 1 / (1j * W0 * N * cu)
    return 1 / (1 / branch + 1j * W0 * ctop)


def figures(cu=60e-15, ctop=67e-15, rn=129.0, rp=131.0, cb=23e-15):
    zn, zp = impedance(cu, ctop, rn), impedance(cu, ctop, rp)
    return {
        "ztop_n_re": zn.real, "ztop_n_im": zn.imag, "ztop_p_re": zp.real, "ztop_p_im": zp.imag,
        "divider": N * cu / (N * cu + ctop), "follow": cu / (cu + cb),
    }


def test_array_parameters_recover_known_values():
    found = bench.array_parameters(figures())
    assert found["cu_ff"] == pytest.approx(60.0, rel=1e-6)
    assert found["ctop_ff"] == pytest.approx(67.0, rel=1e-6)
    assert found["gn_ms"] == pytest.approx(1e3 / 129.0, rel=1e-6)
    assert found["gp_ms"] == pytest.approx(1e3 / 131.0, rel=1e-6)
    assert found["cb_ff"] == pytest.approx(23.0, rel=1e-6)


def test_pfet_and_nfet_are_not_swapped():
    found = bench.array_parameters(figures(rn=100.0, rp=200.0))
    assert found["gn_ms"] == pytest.approx(2 * found["gp_ms"], rel=1e-6)


@pytest.mark.parametrize("key, value", [("divider", 1.2), ("divider", 0.0), ("follow", 0.0), ("follow", 1.5)])
def test_array_parameters_refuse_unphysical_figures(key, value):
    bad = figures()
    bad[key] = value
    with pytest.raises(bench.BenchError, match=key):
        bench.array_parameters(bad)


@pytest.mark.parametrize("text, value", [("7.0n", 7e-9), ("4.024", 4.024), ("1meg", 1e6), ("2e-15", 2e-15),
                                         ("1.5f", 1.5e-15), ("3.84pF", 3.84e-12), ("10m", 10e-3)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["n7", "7..0n", "", "{l1}"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_coils_as_built():
    assert bench.coils(NETLIST) == pytest.approx({"l1": 7.0e-9, "r1": 4.024, "l2": 4.33e-9, "r2": 2.49})


def test_a_missing_coil_fails():
    with pytest.raises(bench.BenchError, match="l2"):
        bench.coils(NETLIST.replace("l2 X COIL2 4.33n\n", ""))


def test_a_coil_by_expression_fails():
    with pytest.raises(bench.BenchError):
        bench.coils(NETLIST.replace("l1 TOP COIL1 7.0n", "l1 TOP COIL1 {lval}"))


def test_no_output_network_fails():
    with pytest.raises(bench.BenchError, match="outnet"):
        bench.coils(NETLIST.replace("outnet", "other"))


def test_wiring_sums_the_capacitors_on_one_net():
    assert bench.wiring(NETLIST, "xb5_0_pg") == pytest.approx(2.0e-15)
    assert bench.wiring(NETLIST, "xb5_0_ng") == pytest.approx(2.0e-15)
    assert bench.wiring(NETLIST, "nowhere") == 0.0


def test_a_deck_without_its_figure_fails(tmp_path):
    deck = "A deck that prints the wrong figure\nv1 1 0 1\nr1 1 0 1k\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match="wanted_figure"):
        bench.run("deck", deck, tmp_path, ("other", "wanted_figure"))


def test_a_deck_that_prints_its_figure_gives_it(tmp_path):
    deck = "A deck that prints its figure\nv1 1 0 1\nr1 1 0 1k\n.control\nop\necho \"wanted_figure = 2.5\"\n.endc\n.end\n"
    assert bench.run("deck", deck, tmp_path, ("wanted_figure",))["wanted_figure"] == 2.5


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    deck = "A deck with no circuit\n.control\necho \"wanted_figure = 2.5\"\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match="ngspice exited"):
        bench.run("deck", deck, tmp_path, ("wanted_figure",))


# Switch tables: the saturating conductance and the coupled charge

SWITCH = Path(__file__).parent / "cases" / "model" / "switch"
VDD = 1.8


def saturating(conductance, limit, points=181):
    """A drain sweep of min(g v, I) over the supply."""
    vds = np.linspace(0.0, VDD, points)
    return vds, np.minimum(conductance * vds, limit)


@pytest.mark.parametrize("limit", [2.3e-3, 4.6e-3])
def test_curve_shares_of_a_hard_limit(limit):
    vds, current = saturating(6.9e-3, limit)
    breaks = (0.025, 0.1, 0.4, 1.8)
    expected = [min(1.0, limit / (6.9e-3 * brk)) for brk in breaks]
    assert bench.curve_shares(vds, current, 6.9e-3, breaks) == pytest.approx(expected, rel=1e-9)


def test_curve_shares_read_a_falling_sweep_as_a_rising_one():
    vds, current = saturating(6.6e-3, 3.2e-3)
    breaks = (0.05, 0.8)
    assert bench.curve_shares(vds[::-1], current[::-1], 6.6e-3, breaks) == pytest.approx(bench.curve_shares(vds, current, 6.6e-3, breaks))


def test_curve_shares_are_of_the_conductance_given():
    vds, current = saturating(6.9e-3, 2.3e-3)
    one = bench.curve_shares(vds, current, 6.9e-3, (0.1,))[0]
    assert bench.curve_shares(vds, current, 2 * 6.9e-3, (0.1,))[0] == pytest.approx(one / 2)


@pytest.mark.parametrize("change, named", [
    (lambda v, i: (v, -i), "sign"),
    (lambda v, i: (v[: len(v) // 2], i[: len(i) // 2]), "span"),
    (lambda v, i: (v, np.where(v > 1.0, np.nan, i)), "finite"),
    (lambda v, i: (np.concatenate([v, v[-1:]]), np.concatenate([i, i[-1:]])), "repeats"),
    (lambda v, i: (v[:2], i[:2]), "3 points"),
    (lambda v, i: (v, 3 * i), "times the conductance"),
])
def test_curve_shares_refuse_a_garbled_sweep(change, named):
    vds, current = change(*saturating(6.9e-3, 2.3e-3))
    with pytest.raises(bench.BenchError, match=named):
        bench.curve_shares(vds, current, 6.9e-3, (0.025, 0.1, 1.8))


@pytest.mark.parametrize("sign, capacitance", [(1, 3e-15), (-1, 3e-15), (1, 6e-15)])
def test_coupled_charge_of_a_constant_capacitance(sign, capacitance):
    drive = np.linspace(0.0, VDD, 37)
    grid = [0.0, 0.45, 0.9, 1.8]
    charge = bench.coupled_charge(drive, np.full(37, capacitance), grid, sign)
    assert charge == pytest.approx([sign * capacitance * point for point in grid], rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("capacitance, named", [
    (np.full(37, -3e-15), "sign"), (np.full(36, 3e-15), "curve"), (np.full(37, np.inf), "finite"),
])
def test_coupled_charge_refuses_a_garbled_curve(capacitance, named):
    with pytest.raises(bench.BenchError, match=named):
        bench.coupled_charge(np.linspace(0.0, VDD, 37), capacitance, [0.0, VDD], 1)


def test_coupled_charge_refuses_a_curve_short_of_the_rail():
    with pytest.raises(bench.BenchError, match="span"):
        bench.coupled_charge(np.linspace(0.0, 1.2, 25), np.full(25, 3e-15), [0.0, VDD], 1)


SWITCH_FIGURES = {"gn_switch_ms": 6.9, "gp_switch_ms": 6.6, "n_gate20_v": 0.805, "n_gate80_v": 1.61,
                  "p_gate20_v": VDD - 0.805, "p_gate80_v": VDD - 1.61}


def test_switch_tables_from_known_records():
    """The case records hold share (d / VDD)^2, drain sweeps min(g v, I) with
    I = I_full (k / 12)^1.5 (2.4 mA nfet, 3.2 mA pfet) and constant gate-drain
    capacitances (nfet 4 fF drain low, 3 fF high; pfet 9 fF low, 15 fF high)."""
    tables = bench.switch_tables(SWITCH, SWITCH_FIGURES, VDD)
    drives = [VDD * k / 12 for k in range(13)]
    for name, full, limit in (("n", 6.9e-3, 2.4e-3), ("p", 6.6e-3, 3.2e-3)):
        for brk in BREAKS:
            expected = [0.0] + [min((d / VDD) ** 2, limit * (k / 12) ** 1.5 / (full * brk)) for k, d in enumerate(drives) if k]
            assert tables[f"{name}_share_{round(1e3 * brk)}mv"] == pytest.approx(expected, rel=1e-6, abs=1e-9), (name, brk)
    assert tables["n_charge_on_fc"] == pytest.approx([3.0 * d for d in drives])
    assert tables["n_charge_off_fc"] == pytest.approx([4.0 * d for d in drives])
    assert tables["p_charge_on_fc"] == pytest.approx([-9.0 * d for d in drives])
    assert tables["p_charge_off_fc"] == pytest.approx([-15.0 * d for d in drives])
    assert tables["p_drive20_v"] == pytest.approx(0.805) and tables["n_drive80_v"] == pytest.approx(1.61)


def test_switch_tables_fail_on_a_missing_record(tmp_path):
    for path in SWITCH.iterdir():
        if path.name != "switch_p_7.dat":
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(bench.BenchError, match="switch_p_7.dat"):
        bench.switch_tables(tmp_path, SWITCH_FIGURES, VDD)


def test_switch_tables_fail_on_a_garbled_record(tmp_path):
    for path in SWITCH.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "switch_coupling.dat").write_text("drive cn_low cp_low cn_high\n0 1e-15 2e-15 3e-15\n0.9 1e-15 2e-15 3e-15\n1.8 1e-15 2e-15 3e-15\n")
    with pytest.raises(bench.BenchError, match="cp_high"):
        bench.switch_tables(tmp_path, SWITCH_FIGURES, VDD)


# Per-bit timing from the gates' crossings

PERIOD = 1 / 915e6
CYCLE = 4 * PERIOD


def crossings(name, start=480e-12, up=540e-12, dead_ud=3e-12, dead_du=-5e-12,
              ramps=(34e-12, 27e-12, 43e-12, 25e-12), cycle=CYCLE):
    """The 20 % and 80 % crossings of a known timing, as the timing deck prints them."""
    ramp_p_on, ramp_p_off, ramp_n_on, ramp_n_off = ramps
    p_on = cycle + start
    p_off = p_on + up
    n_on = p_off + dead_ud
    n_off = p_on + PERIOD - dead_du
    times = {
        "p_on20": p_on + 0.2 * ramp_p_on, "p_on80": p_on + 0.8 * ramp_p_on,
        "p_off80": p_off - 0.8 * ramp_p_off, "p_off20": p_off - 0.2 * ramp_p_off,
        "n_on20": n_on + 0.2 * ramp_n_on, "n_on80": n_on + 0.8 * ramp_n_on,
        "n_off80": n_off - 0.8 * ramp_n_off, "n_off20": n_off - 0.2 * ramp_n_off,
    }
    return {f"{crossing}_{name}_s": value for crossing, value in times.items()}


def test_bit_timing_recovers_a_known_timing():
    found = bench.bit_timing(crossings("b3"), 3, PERIOD, CYCLE)
    expected = {"start": 480, "up": 540, "dead_ud": 3, "dead_du": -5,
                "ramp_p_on": 34, "ramp_p_off": 27, "ramp_n_on": 43, "ramp_n_off": 25}
    assert set(found) == {f"{field}_b3_ps" for field in expected}
    for field, value in expected.items():
        assert found[f"{field}_b3_ps"] == pytest.approx(value, abs=1e-6), field


def test_bit_timing_wraps_the_start_into_the_period():
    found = bench.bit_timing(crossings("b0", start=PERIOD - 10e-12), 0, PERIOD, CYCLE)
    assert found["start_b0_ps"] == pytest.approx(PERIOD * 1e12 - 10, abs=1e-6)
    found = bench.bit_timing(crossings("b0", start=PERIOD + 7e-12), 0, PERIOD, CYCLE)
    assert found["start_b0_ps"] == pytest.approx(7, abs=1e-6)


@pytest.mark.parametrize("crossing", ["p_on20", "n_off80"])
def test_bit_timing_refuses_a_missing_or_failed_crossing(crossing):
    figures = crossings("b1")
    del figures[f"{crossing}_b1_s"]
    with pytest.raises(bench.BenchError, match=crossing):
        bench.bit_timing(figures, 1, PERIOD, CYCLE)
    figures[f"{crossing}_b1_s"] = -1
    with pytest.raises(bench.BenchError, match="measure failed"):
        bench.bit_timing(figures, 1, PERIOD, CYCLE)


@pytest.mark.parametrize("first, second", [("p_on20", "p_on80"), ("n_off80", "n_off20")])
def test_bit_timing_refuses_swapped_crossings(first, second):
    figures = crossings("b2")
    figures[f"{first}_b2_s"], figures[f"{second}_b2_s"] = figures[f"{second}_b2_s"], figures[f"{first}_b2_s"]
    with pytest.raises(bench.BenchError, match="out of order"):
        bench.bit_timing(figures, 2, PERIOD, CYCLE)


def test_bit_timing_refuses_crossings_from_another_cycle():
    figures = crossings("b4")
    for crossing in ("n_on20", "n_on80", "n_off80", "n_off20"):
        figures[f"{crossing}_b4_s"] += PERIOD
    with pytest.raises(bench.BenchError, match="different cycles"):
        bench.bit_timing(figures, 4, PERIOD, CYCLE)


@pytest.mark.parametrize("shift", [-6e-12, 4e-12])
def test_timing_per_unit_is_the_change_from_code_63_over_the_units(shift):
    figures = {**crossings(f"b{bench.LOW_BIT}"), **crossings("low", start=480e-12 + shift, up=540e-12 - 2 * shift)}
    found = bench.timing_per_unit(figures, PERIOD, CYCLE)
    units = bench.LOW_CODE - 63
    assert found["start_per_unit_ps"] == pytest.approx(shift * 1e12 / units, abs=1e-9)
    assert found["up_per_unit_ps"] == pytest.approx(-2 * shift * 1e12 / units, abs=1e-9)
    assert found["ramp_n_on_per_unit_ps"] == pytest.approx(0.0, abs=1e-9)


def test_timing_per_unit_wraps_a_start_across_the_period():
    figures = {**crossings(f"b{bench.LOW_BIT}", start=PERIOD - 2e-12), **crossings("low", start=PERIOD + 3e-12)}
    found = bench.timing_per_unit(figures, PERIOD, CYCLE)
    assert found["start_per_unit_ps"] == pytest.approx(5 / (bench.LOW_CODE - 63), abs=1e-9)


def test_timing_per_unit_needs_the_low_code_run():
    with pytest.raises(bench.BenchError, match="low"):
        bench.timing_per_unit(crossings(f"b{bench.LOW_BIT}"), PERIOD, CYCLE)


# Model against transistors: INL at code 32 and AM-PM at code 8

@pytest.mark.parametrize("amplitude, inl", [(32.1, 0.1), (31.8, -0.2), (32.2, 0.2)])
def test_inl_from_origin_known_answers(amplitude, inl):
    lsb = 0.019
    assert bench.inl_from_origin({32: amplitude * lsb, 63: 63 * lsb}, 32) == pytest.approx(inl, abs=1e-9)


def test_inl_from_origin_refuses_missing_and_dead_codes():
    with pytest.raises(bench.BenchError, match="63"):
        bench.inl_from_origin({32: 0.6}, 32)
    with pytest.raises(bench.BenchError, match="32"):
        bench.inl_from_origin({63: 1.2}, 32)
    with pytest.raises(bench.BenchError, match="no output"):
        bench.inl_from_origin({32: 0.6, 63: 0.0}, 32)
    with pytest.raises(bench.BenchError, match="32"):
        bench.inl_from_origin({32: math.nan, 63: 1.2}, 32)


@pytest.mark.parametrize("phase, reference, expected", [(-130.0, -128.5, -1.5), (179.0, -179.0, -2.0), (-179.0, 179.0, 2.0)])
def test_ampm_against_wraps(phase, reference, expected):
    assert bench.ampm_against({8: phase, 63: reference}, 8) == pytest.approx(expected)


def test_ampm_against_refuses_a_missing_code():
    with pytest.raises(bench.BenchError, match="8"):
        bench.ampm_against({63: 0.0}, 8)


def runs(inl32, ampm8, phase63=-134.0, lsb=0.019):
    """(amplitude, phase) at codes 8, 32 and 63 with a known INL at 32 and AM-PM at 8."""
    return {8: (8 * lsb, phase63 + ampm8), 32: ((32 + inl32) * lsb, phase63 + 10.0), 63: (63 * lsb, phase63)}


@pytest.mark.parametrize("model, circuit", [((-0.02, -1.4), (0.07, -1.3)), ((0.07, -1.3), (-0.02, -1.4))])
def test_comparison_takes_the_model_less_the_transistors(model, circuit):
    figures = bench.comparison(runs(*model), runs(*circuit, phase63=170.0))
    assert figures["inl32_model_lsb"] == pytest.approx(model[0], abs=1e-9)
    assert figures["inl32_circuit_lsb"] == pytest.approx(circuit[0], abs=1e-9)
    assert figures["inl32_err_signed_lsb"] == pytest.approx(model[0] - circuit[0], abs=1e-9)
    assert figures["inl32_err_lsb"] == pytest.approx(0.09, abs=1e-9)
    assert figures["ampm8_err_signed_deg"] == pytest.approx(model[1] - circuit[1], abs=1e-9)
    assert figures["ampm8_err_deg"] == pytest.approx(0.1, abs=1e-9)


def test_comparison_wraps_the_ampm_difference():
    figures = bench.comparison(runs(0.0, 179.5), runs(0.0, -179.5))
    assert figures["ampm8_err_deg"] == pytest.approx(1.0)


def test_comparison_needs_code_63_on_both_sides():
    circuit = runs(0.0, -1.0)
    del circuit[63]
    with pytest.raises(bench.BenchError, match="63"):
        bench.comparison(runs(0.0, -1.0), circuit)


def test_the_fixtures_supply_resistor_is_read(tmp_path):
    fixture = tmp_path / "amplifier.inc"
    fixture.write_text("* fixture\nVSUP supply 0 {vdd}\nRSUP supply vdd 0.1\nRCLK carrier clk 50\n")
    assert bench.fixture_supply(fixture) == pytest.approx(0.1)
    fixture.write_text("* fixture\nVSUP supply 0 {vdd}\nRSUP supply vdd 100m\n")
    assert bench.fixture_supply(fixture) == pytest.approx(0.1)
    fixture.write_text("* fixture\nVSUP supply 0 {vdd}\nRSUP supply vdd {rs}\n")
    with pytest.raises(bench.BenchError):
        bench.fixture_supply(fixture)
    fixture.write_text("* fixture\nVSUP supply 0 {vdd}\n")
    with pytest.raises(bench.BenchError, match="RSUP"):
        bench.fixture_supply(fixture)


def test_the_projects_fixture_has_its_supply_resistor():
    assert bench.fixture_supply(bench.ROOT / "benches" / "amplifier.inc") == pytest.approx(0.1)
