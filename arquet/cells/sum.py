from arquet.cells.dcvspg import dcvspg_cell
from arquet.cells.static import SUPPLY_PORTS, inverter
from arquet.circuit import Cell, Device, Port

# a tree of depth 3 conducts like one unit device when each of its devices is 3 units wide
TREE_UNITS = 3

# The DCVS loads are one unit, not two. With two, the extracted latch took 2.0 ns at typ and 9.6 ns
# at slow to flip after C fell at A=0 B=1 into 0.5 fF, because the tree could not pull its side far
# enough below VDD against a pMOS held fully on.
LOAD_UNITS = 1

# the latch flips only once the tree has won its fight with the pMOS on the other side, which
# takes nanoseconds at slow, so its runs are given 4 ns to settle instead of the usual 0.4 ns
SETTLE_NS = 4.0


def cell():
    return dcvspg_cell(
        "arq_sum_dcvspg_1",
        inputs=["A", "B", "C"],
        outputs=[("S", "A ^ B ^ C")],
        about="sum S = A xor B xor C, both rails",
    )


def dcvs():
    """Static DCVS sum: one nMOS tree that pulls S or S_N to VSS, and a cross-coupled pMOS pair."""
    n = TREE_UNITS
    devices = [
        # A level, onto the nodes where B xor C is 1 (odd) and 0 (even)
        Device("N1", "nmos", "S", "A", "odd", n), Device("N2", "nmos", "S", "A_N", "even", n),
        Device("N3", "nmos", "S_N", "A", "even", n), Device("N4", "nmos", "S_N", "A_N", "odd", n),

        # B level, onto the nodes where C is 1 and 0
        Device("N5", "nmos", "odd", "B", "c0", n), Device("N6", "nmos", "odd", "B_N", "c1", n),
        Device("N7", "nmos", "even", "B", "c1", n), Device("N8", "nmos", "even", "B_N", "c0", n),

        # C level
        Device("N9", "nmos", "c1", "C", "VSS", n), Device("N10", "nmos", "c0", "C_N", "VSS", n),

        # loads
        Device("P1", "pmos", "S", "S_N", "VDD", LOAD_UNITS), Device("P2", "pmos", "S_N", "S", "VDD", LOAD_UNITS),
    ]
    ports = [Port(name, "input") for name in ("A", "A_N", "B", "B_N", "C", "C_N")]
    ports += [Port("S", "output"), Port("S_N", "output")] + SUPPLY_PORTS
    functions = {
        "S": "(A & B & C) | (A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C)",
        "S_N": "(A & B & C_N) | (A & B_N & C) | (A_N & B & C) | (A_N & B_N & C_N)",
    }
    return Cell("arq_sum_dcvs_1", ports, devices, functions, [("A", "A_N"), ("B", "B_N"), ("C", "C_N")],
                about="static DCVS sum S = A xor B xor C, both rails, from one nMOS tree and cross-coupled pMOS loads",
                settle_ns=SETTLE_NS)


def cmos():
    """The sum stage of a static CMOS mirror adder and its output inverter. The stage pulls its
    output low when (A + B + C) CO_N + A B C, which is the sum where CO_N is the carry out's
    complement, and its pull-up mirrors the same network. Every path has the conductance of one
    unit device, and every pMOS is twice its nMOS."""
    devices = []
    for kind, rail, scale in (("nmos", "VSS", 1), ("pmos", "VDD", 2)):
        letter = kind[0].upper()
        middle, first, second = (f"{letter.lower()}{index}" for index in range(3))

        # any input on, then the carry's complement
        devices += [Device(f"{letter}{index + 1}", kind, "stage", pin, middle, 2 * scale)
                    for index, pin in enumerate(("A", "B", "C"))]
        devices.append(Device(f"{letter}4", kind, middle, "CO_N", rail, 2 * scale))

        # all three inputs on
        devices += [Device(f"{letter}5", kind, "stage", "A", first, 3 * scale),
                    Device(f"{letter}6", kind, first, "B", second, 3 * scale),
                    Device(f"{letter}7", kind, second, "C", rail, 3 * scale)]
    devices += inverter("8", "stage", "S")
    ports = [Port(name, "input") for name in ("A", "B", "C", "CO_N")] + [Port("S", "output")] + SUPPLY_PORTS
    return Cell("arq_sum_cmos_1", ports, devices, {"S": "((A | B | C) & CO_N) | (A & B & C)"},
                about="static CMOS mirror sum S = (A + B + C) CO_N + A B C with its output inverter, "
                      "taking the carry out's complement CO_N")
