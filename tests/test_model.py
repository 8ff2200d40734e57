"""Tests of the state-space model, its parameter file, the matching formulas and the
design command."""

import dataclasses
import math
import re
from pathlib import Path

import pytest

from danvera import measure
import numpy as np

from danvera.model import amplifier, design, matching, network, params
from danvera.model.network import Circuit, ModelError, Switch
from danvera.model.steady import Timing, code_groups, schedule, steady_state

CASES = Path(__file__).parent / "cases" / "model"
TT = CASES / "tt_params.txt"
SLOW = CASES / "ss_hot_params.txt"
F0 = 915e6
W0 = 2 * math.pi * F0
N = 63
# ideal switches, no parasitics, lossless coils
IDEAL = Circuit(vdd=1.8, cu=60e-15, cb=0.0, ctop=0.0, gp=1e3, gn=1e3,
                l1=7e-9, r1=0.0, l2=4.33e-9, r2=0.0, cm=3.84e-12, rl=50.0, units=N)
HARMONICS = tuple(range(1, 60))


def phasor_solution(c, n):
    """RFOUT's fundamental: 2 VDD / pi x n / N, in phase with sin(w t) (the plates are
    high for the first half period), behind N Cu, L1 + L2 and Cm || RL."""
    source = -1j * 2 * c.vdd / math.pi * n / c.units
    load = 1 / (1 / c.rl + 1j * W0 * c.cm)
    loop = 1 / (1j * W0 * c.units * c.cu) + 1j * W0 * (c.l1 + c.l2) + c.r1 + c.r2 + load
    return source * load / loop


def switching_loss(c, n):
    """Supply power less the load power over harmonics 1 to 59."""
    state = steady_state(c, Timing.ideal(1 / F0), n, harmonics=HARMONICS)
    load = sum(abs(state.phasor("u", k)) ** 2 / (2 * c.rl) for k in HARMONICS)
    return state, state.supply_w - load


def charge_sharing(c, n):
    """n (N - n) / N^2 x N Cu x VDD^2 x f."""
    return n * (c.units - n) / c.units**2 * c.units * c.cu * c.vdd**2 * F0


# Network and steady state

@pytest.mark.parametrize("n", [1, 32, 62])
def test_ideal_switches_give_the_phasor_solution_and_charge_sharing_loss(n):
    state, loss = switching_loss(IDEAL, n)
    expected = phasor_solution(IDEAL, n)
    assert abs(state.phasor("u") - expected) <= 1e-3 * abs(expected)
    assert loss == pytest.approx(charge_sharing(IDEAL, n), rel=1e-3)


def test_full_code_has_no_switching_loss():
    state, loss = switching_loss(IDEAL, N)
    expected = phasor_solution(IDEAL, N)
    assert abs(state.phasor("u") - expected) <= 1e-3 * abs(expected)
    assert abs(loss) <= 1e-3 * charge_sharing(IDEAL, 1)


@pytest.mark.parametrize("parasitic", [None, 0.0])
def test_code_zero_gives_nothing(parasitic):
    values = params.read(TT)
    net = params.circuit(values)
    if parasitic is not None:
        net = dataclasses.replace(net, cb=parasitic, ctop=parasitic)
    state = steady_state(net, params.timing(values), 0)
    assert abs(state.phasor("u")) < 1e-12
    assert state.supply_w == 0.0


def test_zero_parasitics_match_tiny_ones():
    values = params.read(TT)
    net, timing = params.circuit(values), params.timing(values)
    assert timing.dead_ud > 0 and timing.ramp_p_on > 0
    bare = steady_state(dataclasses.replace(net, cb=0.0, ctop=0.0), timing, 32)
    tiny = steady_state(dataclasses.replace(net, cb=1e-21, ctop=1e-21), timing, 32)
    assert abs(bare.phasor("u") - tiny.phasor("u")) <= 1e-6 * abs(tiny.phasor("u"))
    assert bare.supply_w == pytest.approx(tiny.supply_w, rel=1e-6)


def test_floating_full_code_without_parasitics_is_refused():
    values = params.read(TT)
    net = dataclasses.replace(params.circuit(values), cb=0.0, ctop=0.0)
    with pytest.raises(ModelError, match="conducting path"):
        steady_state(net, params.timing(values), N)


# Matching formulas

@pytest.mark.parametrize("r_opt", [25.0, 12.5])
def test_matching_presents_r_opt_at_x(r_opt):
    cm = matching.matching_cm(r_opt, 50.0, 10.0, F0)
    l2 = matching.matching_l2(r_opt, 50.0, 10.0, F0)
    z = 1j * W0 * l2 + W0 * l2 / 10 + 1 / (1 / 50.0 + 1j * W0 * cm)
    assert abs(z - r_opt) <= 1e-9 * r_opt


def test_as_built_network_follows_the_formulas():
    assert matching.matching_cm(25.0, 50.0, 10.0, F0) == pytest.approx(3.84e-12, rel=0.01)
    assert matching.matching_l2(25.0, 50.0, 10.0, F0) == pytest.approx(4.33e-9, rel=0.01)


def test_impedance_at_x_known_answers():
    assert matching.impedance_at_x(F0, 0.0, 0.0, 0.0, 50.0) == pytest.approx(50.0)
    cm = 1 / (W0 * 50.0)  # w Cm RL = 1: 25 - j25
    assert matching.impedance_at_x(F0, 0.0, 0.0, cm, 50.0) == pytest.approx(25 - 25j)
    assert matching.impedance_at_x(F0, 10.0 / W0, 3.0, cm, 50.0) == pytest.approx(28 - 15j)


def test_tuning_coil_sits_at_its_offset():
    array = N * 60e-15 + 67e-15
    resonant = matching.tuning_l1(0.0, array, F0)
    assert W0**2 * resonant * array == pytest.approx(1.0)
    below = matching.tuning_l1(-5.0, array, F0)
    assert W0 * below == pytest.approx(1 / (W0 * array) - 5.0)
    assert below < resonant
    assert matching.tuning_offset(below, array, F0) == pytest.approx(-5.0)
    assert matching.tuning_offset(7.0e-9, array, F0) == pytest.approx(-5.0, abs=0.5)


@pytest.mark.parametrize("call", [
    lambda: matching.matching_cm(0.0, 50.0, 10.0, F0),
    lambda: matching.matching_cm(60.0, 50.0, 10.0, F0),
    lambda: matching.matching_l2(25.0, 50.0, 0.0, F0),
    lambda: matching.tuning_l1(-50.0, 3.847e-12, F0),
])
def test_impossible_networks_are_refused(call):
    with pytest.raises(ModelError):
        call()


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    values = params.read(TT)
    params.write(tmp_path / "params.txt", values, heading=["round trip"])
    assert params.read(tmp_path / "params.txt") == values
    values["cu_ff"] = 200 / 3
    params.write(tmp_path / "third.txt", values)
    assert params.read(tmp_path / "third.txt")["cu_ff"] == pytest.approx(200 / 3, rel=1e-8)


@pytest.mark.parametrize("name, named", [
    ("garbled_value.txt", "gp_ms"),
    ("garbled_line.txt", "vdd_v"),
    ("unknown_key.txt", "ctop_af"),
    ("duplicated_key.txt", "r2_ohm"),
    ("missing_key.txt", "cm_pf"),
    ("out_of_range.txt", "rl_ohm"),
    ("no_such_file.txt", "no_such_file.txt"),
])
def test_bad_parameter_files_name_the_key(name, named):
    with pytest.raises(params.ParameterError, match=re.escape(named)):
        params.read(CASES / name)


def test_writing_without_a_key_names_it(tmp_path):
    values = params.read(TT)
    del values["l2_nh"]
    with pytest.raises(params.ParameterError, match="l2_nh"):
        params.write(tmp_path / "params.txt", values)


# Amplifier summary

def line_codes(amplitude=None, phase=None, lsb=0.02):
    """Per-code figures on the line lsb x n at 30 deg, with planted INL (LSB) and
    phase (deg) deviations by code."""
    per_code = {}
    for n in range(64):
        a = lsb * (n + (amplitude or {}).get(n, 0.0))
        angle = math.radians(30.0 + (phase or {}).get(n, 0.0))
        per_code[n] = {"u1": a * complex(math.cos(angle), math.sin(angle))}
    return per_code


def test_summary_of_a_line_is_zero():
    result = amplifier.summary(line_codes())
    assert result["inl64_lsb"] < 1e-9
    assert result["ampm64_deg"] < 1e-9


@pytest.mark.parametrize("planted, code, signed", [
    ({5: -0.4, 50: 0.25}, 5, -0.4),
    ({5: 0.25, 50: -0.4}, 50, -0.4),
    ({5: 0.4, 50: -0.25}, 5, 0.4),
    ({5: -0.25, 50: 0.4}, 50, 0.4),
])
def test_summary_picks_the_worst_inl(planted, code, signed):
    result = amplifier.summary(line_codes(amplitude=planted))
    assert result["inl64_code"] == code
    assert result["inl64_lsb"] == pytest.approx(abs(signed), rel=1e-9)
    assert result["inl"][code] == pytest.approx(signed, rel=1e-9)


@pytest.mark.parametrize("planted, code, signed", [
    ({10: 3.0, 40: -2.0}, 10, 3.0),
    ({10: -2.0, 40: 3.0}, 40, 3.0),
    ({10: -3.0, 40: 2.0}, 10, -3.0),
])
def test_summary_picks_the_worst_ampm(planted, code, signed):
    result = amplifier.summary(line_codes(phase=planted))
    assert result["ampm64_code"] == code
    assert result["ampm"][code] == pytest.approx(signed, rel=1e-9)


def test_summary_needs_the_full_code():
    per_code = line_codes()
    del per_code[63]
    with pytest.raises(measure.MeasurementError, match="63"):
        amplifier.summary(per_code)


# Design command

def test_as_built_point_scales_to_itself_and_with_cu():
    tt, slow = params.read(TT), params.read(SLOW)
    typical, slowest = design.point(tt, slow, 25.0, 60.0)
    for key in ("cm_pf", "l2_nh", "r2_ohm", "l1_nh", "r1_ohm"):
        assert typical[key] == pytest.approx(tt[key], rel=0.01), key
    assert slowest["cm_pf"] == pytest.approx(slow["cm_pf"], rel=0.01)
    assert slowest["gp_ms"] == slow["gp_ms"] and slowest["cu_ff"] == slow["cu_ff"]
    typical, slowest = design.point(tt, slow, 25.0, 120.0)
    assert typical["gp_ms"] == pytest.approx(2 * tt["gp_ms"])
    assert slowest["driver_mw"] == pytest.approx(2 * slow["driver_mw"])
    assert slowest["cu_ff"] == pytest.approx(120 * slow["cu_ff"] / tt["cu_ff"])
    assert typical["ctop_ff"] == tt["ctop_ff"] and typical["phasegen_mw"] == tt["phasegen_mw"]
    array = (N * 120 + tt["ctop_ff"]) * 1e-15
    offset = matching.tuning_offset(tt["l1_nh"] * 1e-9, (N * 60 + tt["ctop_ff"]) * 1e-15, F0)
    assert matching.tuning_offset(typical["l1_nh"] * 1e-9, array, F0) == pytest.approx(offset)
    assert typical["l1_nh"] < tt["l1_nh"]


def meets_bounds(row):
    return (row["pout63_slow_dbm"] >= 8 and row["ps63_tt_mw"] <= 50
            and row["eff63_tt_pct"] >= 25 and row["eff63_slow_pct"] >= 25)


def test_sweep_choice_meets_the_bounds():
    rows = design.sweep(params.read(TT), params.read(SLOW), r_opts=(10.0, 25.0, 45.0), cus_ff=(30, 60, 100))
    assert len(rows) == 9
    assert any(not meets_bounds(row) for row in rows) and any(meets_bounds(row) for row in rows)
    chosen = design.choose(rows)
    assert meets_bounds(chosen)
    best = max(min(row["eff32_tt_pct"], row["eff32_slow_pct"]) for row in rows if meets_bounds(row))
    assert min(chosen["eff32_tt_pct"], chosen["eff32_slow_pct"]) == best
    for row in rows:
        assert (design.misses(row) == []) == meets_bounds(row)


def row(eff32_tt, eff32_slow, **changes):
    figures = {"r_opt": 25.0, "cu_ff": 60.0, "pout63_slow_dbm": 10.0, "ps63_tt_mw": 45.0,
               "eff63_tt_pct": 30.0, "eff63_slow_pct": 30.0,
               "eff32_tt_pct": eff32_tt, "eff32_slow_pct": eff32_slow}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("violation", [
    {"pout63_slow_dbm": 7.9}, {"ps63_tt_mw": 50.1}, {"eff63_tt_pct": 24.9}, {"eff63_slow_pct": 24.9},
])
def test_a_point_that_misses_a_bound_is_never_chosen(violation):
    bad, good = row(20.0, 20.0, r_opt=10.0, **violation), row(16.0, 16.0, r_opt=30.0)
    assert design.choose([bad, good]) is good
    assert design.choose([good, bad]) is good
    assert design.choose([bad]) is None


@pytest.mark.parametrize("first, second", [((18.0, 12.0), (13.0, 14.0)), ((12.0, 18.0), (14.0, 13.0))])
def test_choice_is_by_the_worse_corner(first, second):
    lopsided, even = row(*first, r_opt=10.0), row(*second, r_opt=30.0)
    assert design.choose([lopsided, even]) is even
    assert design.choose([even, lopsided]) is even


def test_design_command_prints_its_choice(capsys, monkeypatch):
    monkeypatch.setattr(design, "R_OPTS", (20.0, 25.0))
    monkeypatch.setattr(design, "CUS_FF", (50, 60))
    assert design.main([str(TT), str(SLOW)]) == 0
    out = capsys.readouterr().out
    assert "as built" in out and "chosen" in out and out.count("\n") == 1 + 2 + 4 + 2 + 1


@pytest.mark.parametrize("files, named", [
    ((TT, CASES / "garbled_value.txt"), "gp_ms"),
    ((CASES / "no_such_file.txt", SLOW), "no_such_file.txt"),
    ((TT, CASES / "other_carrier.txt"), "f0_hz"),
    ((TT,), "usage"),
])
def test_design_command_refuses_bad_files(files, named, capsys):
    assert design.main([str(path) for path in files]) != 0
    assert named in capsys.readouterr().err


# Matching: the lossless pair against the Q = 10 pair

def test_lossless_pair_presents_more_than_r_opt():
    """4.35 nH and 3.48 pF, the lossless values, present 27.5 ohm with R2 = w L2 / 10;
    the Q = 10 formulas' 4.33 nH and 3.84 pF present 25.0 ohm."""
    lossless = matching.impedance_at_x(F0, 4.35e-9, W0 * 4.35e-9 / 10, 3.48e-12, 50.0)
    built = matching.impedance_at_x(F0, 4.33e-9, W0 * 4.33e-9 / 10, 3.84e-12, 50.0)
    assert lossless.real == pytest.approx(27.5, abs=0.2)
    assert built.real == pytest.approx(25.0, abs=0.1)
    assert abs(built.imag) < 0.2


# AM-PM and INL against the dead time

def test_no_dead_time_gives_no_ampm_and_no_inl():
    from danvera.model import deadtime
    rows = deadtime.sweep(params.read(TT), dead_times_ps=(0, 40, 100))
    (zero, inl0, ampm0), (_, inl40, ampm40), (_, inl100, ampm100) = rows
    assert zero == 0 and inl0 < 1e-6 and ampm0 < 1e-6
    assert 0 < ampm40 < ampm100 and 0 < inl40 < inl100
    assert ampm100 > 1.0


def test_dead_time_command_fails_on_a_garbled_file(capsys):
    from danvera.model import deadtime
    assert deadtime.main([str(CASES / "garbled_value.txt")]) == 2
    assert "deadtime:" in capsys.readouterr().err


# Switches that saturate, gates that couple, a timing a bit

def limited(limit, conductance):
    """A switch of full conductance `conductance` whose current is min(g v, limit) once
    on, as its curve's shares at the breaks."""
    shares = tuple(min(1.0, limit / (conductance * brk)) for brk in network.BREAKS)
    return Switch(progress=(0.0, 1.0), curve=tuple((0.0, share) for share in shares),
                  charge_on=(0.0, 0.0), charge_off=(0.0, 0.0))


def held_top(limit_n=math.inf):
    """Ideal switches on a plate whose TOP is held by 1 uF, with the nfet a current
    source of limit_n once on."""
    switch_n = limited(limit_n, IDEAL.gn) if math.isfinite(limit_n) else network.IDEAL
    return dataclasses.replace(IDEAL, cb=20e-15, ctop=1e-6, switch_n=switch_n)


def ramp_fundamental(vdd, tau, period):
    """Fundamental of a plate high for the first half period, then falling linearly to
    zero over tau: 2/T times the integral of x(t) exp(-j w t)."""
    t = np.linspace(0.0, period, 400001)
    x = np.where(t < period / 2, vdd, np.clip(vdd * (1 - (t - period / 2) / tau), 0.0, vdd))
    return 2 / period * np.trapezoid(x * np.exp(-2j * math.pi * t / period), t)


@pytest.mark.parametrize("limit", [0.5e-3, 1e-3])
def test_a_saturated_nfet_slews_its_plate_at_its_limit(limit):
    circuit = held_top(limit)
    state = steady_state(circuit, Timing.ideal(1 / F0), 1)
    tau = circuit.vdd * (circuit.cb + circuit.cu) / limit
    expected = ramp_fundamental(circuit.vdd, tau, 1 / F0)
    assert abs(state.phasor("V1") - expected) <= 2e-3 * abs(expected)
    assert state.supply_w == pytest.approx((circuit.cb + circuit.cu) * circuit.vdd ** 2 * F0, rel=2e-3)


def straight(switch):
    """The switch with its curve straight: every break's share the first break's."""
    return dataclasses.replace(switch, curve=(switch.curve[0],) * len(switch.curve))


def test_a_straight_curve_is_a_conductance():
    values = params.read(TT)
    net, timing = params.circuit(values), params.bit_timings(values)
    linear = dataclasses.replace(net, switch_p=straight(net.switch_p), switch_n=straight(net.switch_n))
    assert net.saturates and not linear.saturates
    a, b = steady_state(linear, timing, 8), steady_state(linear, timing, 8, steps=8)
    assert abs(a.phasor("u") - b.phasor("u")) <= 1e-3 * abs(b.phasor("u"))


def test_the_bent_curves_delay_the_low_codes():
    """Slewing makes code 8 lag code 63 further than straight conductances do."""
    values = params.read(TT)
    net = params.circuit(values)
    linear = dataclasses.replace(net, switch_p=straight(net.switch_p), switch_n=straight(net.switch_n))

    def ampm8(circuit):
        u = {n: steady_state(circuit, params.bit_timings(values, n), n).phasor("u") for n in (8, 63)}
        return math.degrees(np.angle(u[8] / u[63]))

    assert ampm8(net) < ampm8(linear) - 0.5


@pytest.mark.parametrize("voltage, piece", [(0.01, (0, 1)), (-0.01, (0, 1)), (0.03, (1, 1)), (-0.03, (1, -1)),
                                            (0.3, (4, 1)), (1.8, (7, 1)), (-2.1, (8, -1))])
def test_segments_of_the_curve(voltage, piece):
    assert network.segment(voltage) == piece
    low, high = network.bounds(piece)
    assert low <= voltage <= high


def test_the_curves_law_runs_through_its_breaks():
    shares = (1.0, 1.0, 0.98, 0.9, 0.7, 0.4, 0.28, 0.2)
    conductance = 6.9e-3
    amps = [share * conductance * brk for share, brk in zip(shares, network.BREAKS)]
    for voltage in (0.01, 0.03, 0.15, 0.33, 1.0, 1.5, 1.8, 2.2, -0.15, -1.0):
        slope, offset = network.law(shares, conductance, network.segment(voltage))
        expected = np.sign(voltage) * np.interp(abs(voltage), (0.0,) + network.BREAKS, [0.0] + amps,
                                                right=amps[-1] + (amps[-1] - amps[-2]) / 0.6 * (abs(voltage) - 1.8))
        assert slope * voltage + offset == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_coupled_charge_over_a_period_is_the_tables():
    switch = Switch(progress=(-0.5, 0.0, 1.0, 1.5), curve=((0.0, 0.0, 0.8, 1.0),) * len(network.BREAKS),
                    charge_on=(0.0, 1e-15, 3e-15, 4e-15), charge_off=(0.0, 2e-15, 5e-15, 7e-15))
    timing = Timing(1 / F0, 540e-12, 5e-12, 5e-12, 30e-12, 25e-12, 40e-12, 20e-12, start=100e-12)
    for switches, turning_on, turning_off in (((switch, network.IDEAL), 4e-15, -7e-15), ((network.IDEAL, switch), 4e-15, -7e-15)):
        total = sum(length * groups[0][2] for _, length, groups in schedule(timing, switches=switches))
        assert total == pytest.approx(turning_on + turning_off, abs=1e-21)
        on_only = dataclasses.replace(switch, charge_off=(0.0, 0.0, 0.0, 0.0))
        switches = tuple(on_only if part is switch else part for part in switches)
        total = sum(length * groups[0][2] for _, length, groups in schedule(timing, switches=switches))
        assert total == pytest.approx(turning_on, abs=1e-21)


@pytest.mark.parametrize("table", [
    dict(progress=(0.0, 1.0, 0.5)), dict(progress=(0.2, 1.0)), dict(curve=((0.0, 2.5),) * 8), dict(curve=((0.0, 1.0),) * 7),
    dict(charge_on=(0.0,)),
])
def test_a_garbled_switch_table_is_refused(table):
    columns = dict(progress=(0.0, 1.0), curve=((0.0, 1.0),) * 8, charge_on=(0.0, 0.0), charge_off=(0.0, 0.0))
    columns.update(table)
    if len(columns["progress"]) == 3:
        columns.update(curve=tuple(column + column[-1:] for column in columns["curve"]),
                       **{name: columns[name] + columns[name][-1:] for name in ("charge_on", "charge_off")})
    with pytest.raises(ModelError):
        Switch(**columns)


def test_one_timing_a_bit_equals_one_group_when_the_bits_agree():
    values = params.read(TT)
    net, timing = params.circuit(values), params.timing(values, 5)
    for n in (5, 37, 63):
        grouped = steady_state(net, (timing,) * 6, n)
        single = steady_state(net, timing, n)
        assert abs(grouped.phasor("u") - single.phasor("u")) <= 1e-6 * abs(single.phasor("u"))
        assert grouped.supply_w == pytest.approx(single.supply_w, rel=1e-6)


@pytest.mark.parametrize("delay", [20e-12, -35e-12])
def test_a_later_bit_timing_turns_the_output_back(delay):
    """Every edge later by d turns the fundamental by -w d."""
    values = params.read(TT)
    net, timings = params.circuit(values), params.bit_timings(values, 21)
    later = tuple(dataclasses.replace(timing, start=(timing.start + delay) % timing.period) for timing in timings)
    ratio = steady_state(net, later, 21).phasor("u") / steady_state(net, timings, 21).phasor("u")
    assert abs(ratio) == pytest.approx(1.0, rel=1e-5)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-360 * F0 * delay, abs=2e-3)


def test_code_groups_hold_the_set_bits():
    timings = params.bit_timings(params.read(TT))
    groups = code_groups(timings, 37, N)
    assert [units for units, _ in groups] == [1, 4, 32]
    assert [timing for _, timing in groups] == [timings[0], timings[2], timings[5]]
    with pytest.raises(ModelError, match="5 bit timings"):
        code_groups(timings[:5], 37, N)
    with pytest.raises(ModelError, match="outside"):
        code_groups(timings, 64, N)


def test_bit_timing_moves_with_the_selected_units():
    values = params.read(TT)
    full, low = params.timing(values, 3), params.timing(values, 3, code=8)
    assert full.start == pytest.approx(values["start_b3_ps"] * 1e-12)
    assert low.start == pytest.approx((values["start_b3_ps"] + values["start_per_unit_ps"] * (8 - 63)) * 1e-12)
    assert low.up == pytest.approx((values["up_b3_ps"] + values["up_per_unit_ps"] * (8 - 63)) * 1e-12)
    assert params.timing(values, 3, code=63) == full


@pytest.mark.parametrize("name, named", [("short_table.txt", "n_share_25mv"), ("garbled_table.txt", "p_share_400mv")])
def test_a_bad_switch_table_names_its_key(name, named):
    with pytest.raises(params.ParameterError, match=named):
        params.read(CASES / name)


def test_parameter_file_round_trip_keeps_the_tables(tmp_path):
    values = params.read(TT)
    params.write(tmp_path / "params.txt", values)
    again = params.read(tmp_path / "params.txt")
    assert again["p_charge_off_fc"] == values["p_charge_off_fc"] and len(again["n_share_25mv"]) == params.GATE_POINTS


# Switch width against the drive power

def test_point_scales_the_switches_and_drivers_with_the_width():
    tt, slow = params.read(TT), params.read(SLOW)
    narrow, _ = design.point(tt, slow, 25.0, 60.0, width=0.5)
    wide, wide_slow = design.point(tt, slow, 25.0, 60.0, width=2.0)
    assert wide["gp_ms"] == pytest.approx(4 * narrow["gp_ms"]) and wide["driver_mw"] == pytest.approx(4 * narrow["driver_mw"])
    assert wide["n_share_1800mv"] == narrow["n_share_1800mv"]
    assert wide["p_charge_off_fc"] == pytest.approx([4 * value for value in narrow["p_charge_off_fc"]])
    assert wide["cb_ff"] == narrow["cb_ff"] and wide["cu_ff"] == narrow["cu_ff"]
    assert wide_slow["gn_ms"] == pytest.approx(2 * design.point(tt, slow, 25.0, 60.0)[1]["gn_ms"])


def test_switch_loss_is_the_supply_less_the_load_and_coils():
    from danvera.model import switchwidth
    values = {"rl_ohm": 50.0, "r1_ohm": 4.0, "r2_ohm": 2.5}
    figures = {"array_w": 0.030, "harmonics": {1: 1.0 + 0.5j, 3: 0.1j}, "current": {1: 0.02, 3: 0.002j}}
    load = (abs(1.0 + 0.5j) ** 2 + 0.01) / 100
    coils = 6.5 * (0.02 ** 2 + 0.002 ** 2) / 2
    assert switchwidth.switch_loss_w(figures, values) == pytest.approx(0.030 - load - coils)


def test_switch_width_command_refuses_bad_files(capsys):
    from danvera.model import switchwidth
    assert switchwidth.main([str(TT), str(CASES / "garbled_table.txt")]) == 2
    assert "p_share_400mv" in capsys.readouterr().err
    assert switchwidth.main([str(TT), str(CASES / "other_carrier.txt")]) == 2
    assert "f0_hz" in capsys.readouterr().err
    assert switchwidth.main([str(TT)]) == 2


def test_narrow_switches_lag_and_wide_ones_cost_drive():
    from danvera.model import switchwidth
    tt, slow = params.read(TT), params.read(SLOW)
    narrow, wide = (switchwidth.row(tt, slow, 25.0, 60.0, width) for width in (0.5, 1.5))
    assert narrow["ampm8_slow_deg"] < wide["ampm8_slow_deg"]
    assert wide["drive_tt_mw"] == pytest.approx(3 * narrow["drive_tt_mw"])
    assert wide["switch_loss_tt_mw"] < narrow["switch_loss_tt_mw"]


def test_the_fixtures_supply_resistance_lowers_the_output_by_its_droop():
    values = params.read(TT)
    ideal = dict(values, supply_ohm=0.0)
    droopy = dict(values, supply_ohm=0.5)
    a, b = (amplifier.code_figures(v, (32, 63)) for v in (ideal, droopy))
    for n in (32, 63):
        supply = a[n]["supply_w"]
        expected = 1 - 0.5 * supply / values["vdd_v"] ** 2
        assert b[n]["u1"] / a[n]["u1"] == pytest.approx(expected, rel=1e-9)
    assert b[63]["u1"] / a[63]["u1"] < b[32]["u1"] / a[32]["u1"] < 1


@pytest.mark.parametrize("t, expected", [
    (100e-12, (-0.5, True)),    # held at the off rail
    (200e-12, (0.0, True)),     # threshold on the rising edge
    (230e-12, (0.75, True)),    # 30 ps into a 40 ps ramp
    (260e-12, (1.25, True)),    # held at the on rail
    (700e-12, (1.25, False)),
    (750e-12, (0.5, False)),    # 10 ps before the threshold on a 20 ps falling ramp
    (760e-12, (0.0, False)),
    (790e-12, (-0.5, False)),
])
def test_gate_progress_known_answers(t, expected):
    from danvera.model.steady import progress
    u, rising = progress(t, 200e-12, 760e-12, 40e-12, 20e-12, (-0.5, 1.25), 1 / F0)
    assert u == pytest.approx(expected[0], abs=1e-9)
    if expected[0] not in (-0.5, 1.25):
        assert rising == expected[1]


def test_gate_progress_wraps_over_the_period():
    """Conduction from 10 ps before the period's end to 500 ps into the next one."""
    from danvera.model.steady import progress
    period = 1 / F0
    on, off = period - 10e-12, period + 500e-12
    late, _ = progress(period - 5e-12, on, off, 20e-12, 20e-12, (0.0, 1.0), period)
    early, _ = progress(5e-12, on, off, 20e-12, 20e-12, (0.0, 1.0), period)
    falling, rising = progress(495e-12, on, off, 20e-12, 20e-12, (0.0, 1.0), period)
    assert late == pytest.approx(0.25) and early == pytest.approx(0.75)
    assert falling == pytest.approx(0.25) and not rising
