from arquet.cells.dcvspg import dcvspg_cell


def cell():
    return dcvspg_cell(
        "arq_merge_dcvspg_1",
        inputs=["G", "P", "GI", "PI"],
        outputs=[("GO", "G + GI P"), ("PO", "P PI")],
        about="group generate GO = G + GI P and propagate PO = P PI, both rails",
    )
