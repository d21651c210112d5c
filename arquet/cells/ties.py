from arquet.circuit import Device
from arquet.cells.static import static_cell


def tiehi():
    # the pMOS gate is held low by a diode-connected nMOS, so no gate of the block sits on VSS
    return static_cell(
        "arq_tiehi_1", [], ["Y"],
        [Device("N1", "nmos", "tie", "tie", "VSS", 1), Device("P1", "pmos", "Y", "tie", "VDD", 1)],
        {"Y": "1"},
        about="constant 1 from a pMOS whose gate a diode-connected nMOS holds low",
    )


def tielo():
    return static_cell(
        "arq_tielo_1", [], ["Y"],
        [Device("P1", "pmos", "tie", "tie", "VDD", 1), Device("N1", "nmos", "Y", "tie", "VSS", 1)],
        {"Y": "0"},
        about="constant 0 from an nMOS whose gate a diode-connected pMOS holds high",
    )
