from dataclasses import dataclass
from typing import Callable

from arquet.cells import buffers, fill, merge, pg, tap, ties
from arquet.cells import sum as sum_cell


@dataclass(frozen=True)
class Entry:
    name: str
    kind: str
    style: str
    make: Callable

    @property
    def row(self):
        """A cell with devices that sits in a row, which the routed block must use."""
        cell = self.make()
        return cell.row and bool(cell.devices)


REGISTRY = [
    Entry("arq_tap_1", "tap", None, tap.cell),
    Entry("arq_pg_dcvspg_1", "pg", "dcvspg", pg.cell),
    Entry("arq_merge_dcvspg_1", "merge", "dcvspg", merge.cell),
    Entry("arq_sum_dcvspg_1", "sum", "dcvspg", sum_cell.cell),
    Entry("arq_sum_dcvs_1", "sum", "dcvs", sum_cell.dcvs),
    Entry("arq_sum_cmos_1", "sum", "cmos", sum_cell.cmos),
    Entry("arq_drbuf_1", "drbuf", None, buffers.drbuf),
    Entry("arq_outinv_1", "outinv", None, buffers.outinv),
    Entry("arq_buf_1", "buf", None, buffers.buf),
    Entry("arq_split_1", "split", None, buffers.split),
    Entry("arq_tiehi_1", "tie", None, ties.tiehi),
    Entry("arq_tielo_1", "tie", None, ties.tielo),
] + [Entry(f"arq_fill_{sites}", "fill", None, lambda sites=sites: fill.fill(sites)) for sites in fill.SITES]

CELLS = {entry.name: entry.make for entry in REGISTRY}


def entry(name):
    for candidate in REGISTRY:
        if candidate.name == name:
            return candidate
    raise KeyError(f"no cell named '{name}'")


def row_cells():
    return [entry.name for entry in REGISTRY if entry.row]


def cell_names(kind, style=None):
    names = [entry.name for entry in REGISTRY if entry.kind == kind and entry.style == style]
    if not names:
        known = sorted({(e.kind, e.style or "") for e in REGISTRY})
        listed = ", ".join(f"{k} --style {s}" if s else k for k, s in known)
        raise KeyError(f"no cell of kind '{kind}'{f' in style {style}' if style else ''}; known: {listed}")
    return names
