from arquet.cells.static import dummy_gate, inverter, static_cell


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
    # the inverter on Q_N drives a dummy gate six inverters wide, which stands in for the first
    # inverter of Q and brings the two rails within 10% of each other at typ into 5 fF
    return static_cell(
        "arq_split_1", ["A"], ["Q", "Q_N"],
        inverter("1", "A", "n1") + inverter("2", "n1", "Q") + inverter("3", "A", "Q_N")
        + dummy_gate("4", "Q_N", 6),
        {"Q": "A", "Q_N": "!A"},
        about="single-rail to dual-rail input stage Q = A and Q_N = !A, both rails from inverters",
    )
