from arquet.cells import pg, tap

CELLS = {
    "arq_tap_1": tap.cell,
    "arq_pg_dcvspg_1": pg.cell,
}

KINDS = {
    ("tap", None): "arq_tap_1",
    ("pg", "dcvspg"): "arq_pg_dcvspg_1",
}


def cell_name(kind, style=None):
    try:
        return KINDS[(kind, style)]
    except KeyError:
        known = ", ".join(f"{k} --style {s}" if s else k for k, s in KINDS)
        raise KeyError(f"no cell of kind '{kind}'{f' in style {style}' if style else ''}; known: {known}")
