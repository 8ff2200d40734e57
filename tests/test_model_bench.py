"""The model bench's own measurements: the array's parameters from its impedance at
TOP, the as-built coils and the extracted wiring read from a netlist."""

import math

import pytest

from danvera.model import bench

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
