from arquet.cells.static import dummy_gate, inverter, static_cell
from arquet.circuit import Device


def drbuf():
    return static_cell(
        "arq_drbuf_1", ["A", "A_N"], ["Q", "Q_N"],
        inverter("1", "A_N", "Q") + inverter("2", "A", "Q_N"),
        {"Q": "!A_N", "Q_N": "!A"}, [("A", "A_N")],
        about="dual-rail buffer, each rail restored by a static inverter of the other rail, Q = !A_N and Q_N = !A",
    )


def outinv():
    return static_cell(
        "arq_outinv_1", ["A", "A_N"], ["Y"],
        inverter("1", "A", "Y") + dummy_gate("2", "A_N"),
        {"Y": "!A"}, [("A", "A_N")],
        about="dual-rail to single-rail output Y = !A, with A_N on a dummy gate that matches the load on A",
    )


def buf():
    return static_cell(
        "arq_buf_1", ["A"], ["X"],
        inverter("1", "A", "n1") + inverter("2", "n1", "X"),
        {"X": "A"},
        about="single-rail buffer X = A of two inverters",
    )


def split():
    # Q_N takes A through a transmission gate held on by gates at VDD and VSS, whose delay stands
    # in for the first inverter of Q, so both rails end in inverters of one size and stay matched
    # over a range of loads rather than only at the 5 fF that a weakened Q_N driver is tuned for
    return static_cell(
        "arq_split_1", ["A"], ["Q", "Q_N"],
        inverter("1", "A", "n1")
        + [Device("N2", "nmos", "Q", "n1", "VSS", 2), Device("P2", "pmos", "Q", "n1", "VDD", 3),
           Device("N3", "nmos", "n2", "VDD", "A", 1), Device("P3", "pmos", "n2", "VSS", "A", 1),
           Device("N4", "nmos", "Q_N", "n2", "VSS", 2), Device("P4", "pmos", "Q_N", "n2", "VDD", 3)],
        {"Q": "A", "Q_N": "!A"},
        about="single-rail to dual-rail input stage Q = A and Q_N = !A, Q through two inverters and Q_N through "
              "an always-on transmission gate and an inverter",
    )
