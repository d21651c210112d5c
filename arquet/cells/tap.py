from arquet.circuit import Cell, Port


def cell():
    return Cell(
        "arq_tap_1",
        [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")],
        width_sites=2,
        about="NWell tie to VDD and substrate tie to VSS",
    )
