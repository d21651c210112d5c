from arquet.cells import merge, pg, tap
from arquet.cells import sum as sum_cell

CELLS = {
    "arq_tap_1": tap.cell,
    "arq_pg_dcvspg_1": pg.cell,
    "arq_merge_dcvspg_1": merge.cell,
    "arq_sum_dcvspg_1": sum_cell.cell,
}

KINDS = {
    ("tap", None): "arq_tap_1",
    ("pg", "dcvspg"): "arq_pg_dcvspg_1",
    ("merge", "dcvspg"): "arq_merge_dcvspg_1",
    ("sum", "dcvspg"): "arq_sum_dcvspg_1",
}


def cell_name(kind, style=None):
    try:
        return KINDS[(kind, style)]
    except KeyError:
        known = ", ".join(f"{k} --style {s}" if s else k for k, s in KINDS)
        raise KeyError(f"no cell of kind '{kind}'{f' in style {style}' if style else ''}; known: {known}")
