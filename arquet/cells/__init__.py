from arquet.cells import buffers, fill, merge, pg, tap, ties
from arquet.cells import sum as sum_cell

CELLS = {
    "arq_tap_1": tap.cell,
    "arq_pg_dcvspg_1": pg.cell,
    "arq_merge_dcvspg_1": merge.cell,
    "arq_sum_dcvspg_1": sum_cell.cell,
    "arq_drbuf_1": buffers.drbuf,
    "arq_outinv_1": buffers.outinv,
    "arq_buf_1": buffers.buf,
    "arq_split_1": buffers.split,
    "arq_tiehi_1": ties.tiehi,
    "arq_tielo_1": ties.tielo,
}
for sites in fill.SITES:
    CELLS[f"arq_fill_{sites}"] = lambda sites=sites: fill.fill(sites)

KINDS = {
    ("tap", None): ["arq_tap_1"],
    ("pg", "dcvspg"): ["arq_pg_dcvspg_1"],
    ("merge", "dcvspg"): ["arq_merge_dcvspg_1"],
    ("sum", "dcvspg"): ["arq_sum_dcvspg_1"],
    ("drbuf", None): ["arq_drbuf_1"],
    ("outinv", None): ["arq_outinv_1"],
    ("buf", None): ["arq_buf_1"],
    ("split", None): ["arq_split_1"],
    ("tie", None): ["arq_tiehi_1", "arq_tielo_1"],
    ("fill", None): [f"arq_fill_{sites}" for sites in fill.SITES],
}


def cell_names(kind, style=None):
    try:
        return KINDS[(kind, style)]
    except KeyError:
        known = ", ".join(f"{k} --style {s}" if s else k for k, s in KINDS)
        raise KeyError(f"no cell of kind '{kind}'{f' in style {style}' if style else ''}; known: {known}")
