"""Write the switch deck's records with known answers for tests/test_model_bench.py.

    python3 records.py

Gate sweeps with the conducting share (drive / VDD)^2; drain sweeps min(g v, I) at
gate drives of k / 12 of VDD, with g the share times 6.9 mS (nfet) or 6.6 mS (pfet)
and I = I_full (k / 12)^1.5, I_full 2.4 mA (nfet) and 3.2 mA (pfet); gate-drain
capacitances constant at 4 fF (nfet, drain low), 3 fF (nfet, drain high), 9 fF
(pfet, drain low) and 15 fF (pfet, drain high).
"""

VDD = 1.8
CONDUCTANCE = {"n": 6.9e-3, "p": 6.6e-3}
LIMIT = {"n": 2.4e-3, "p": 3.2e-3}


def row(values):
    return " " + "  ".join(f"{value: .10e}" for value in values) + " \n"


def share(drive):
    return (drive / VDD) ** 2


def main():
    for switch in ("n", "p"):
        with open(f"switch_{switch}_gate.dat", "w") as out:
            out.write(" v-sweep           drive             share            \n")
            for step in range(181):
                drive = VDD * step / 180
                out.write(row((drive, drive, share(drive))))
        for step in range(1, 13):
            drive = VDD * step / 12
            conductance = share(drive) * CONDUCTANCE[switch]
            limit = LIMIT[switch] * (step / 12) ** 1.5
            with open(f"switch_{switch}_{step}.dat", "w") as out:
                out.write(" v-sweep           vds               current          \n")
                for point in range(0, 361, 4):
                    vds = VDD * point / 360
                    out.write(row((vds, vds, min(conductance * vds, limit))))
    with open("switch_coupling.dat", "w") as out:
        out.write("drive cn_low cp_low cn_high cp_high\n")
        for step in range(37):
            out.write(f"{VDD * step / 36:g} 4e-15 9e-15 3e-15 15e-15\n")


if __name__ == "__main__":
    main()
