from arquet.cells.dcvspg import dcvspg_cell


def cell():
    return dcvspg_cell(
        "arq_pg_dcvspg_1",
        inputs=["A", "B"],
        outputs=[("G", "A & B"), ("P", "A ^ B")],
        about="generate G = A B and propagate P = A xor B, both rails",
    )
