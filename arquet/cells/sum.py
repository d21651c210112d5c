from arquet.cells.dcvspg import dcvspg_cell


def cell():
    return dcvspg_cell(
        "arq_sum_dcvspg_1",
        inputs=["A", "B", "C"],
        outputs=[("S", "A ^ B ^ C")],
        about="sum S = A xor B xor C, both rails",
    )
