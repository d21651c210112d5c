import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arquet import ROOT
from arquet.cells import CELLS
from arquet.layout import gds
from arquet.layout.fill import draw_fill
from arquet.layout.generator import RowGenerator
from arquet.layout.tap import draw_tap
from arquet.rules import RuleTable
from arquet.template import Template
from arquet.sim.library import StaleLiberty, liberty_paths, specify_from_liberty
from arquet.sim.measure import SimError
from arquet.views import cdl, lef, verilog

COMMITTED = {"cdl": "cells", "lef": "lef", "v": "verilog"}
LIBRARY_LEF = "arquet.lef"


def draw(cell, rules, template):
    if cell.devices:
        return RowGenerator(rules, template).draw(cell)
    if "fill" in cell.name:
        return draw_fill(cell.name, cell.width_sites, template)
    return draw_tap(cell.name, rules, template)


def drawn(name):
    rules = RuleTable.load()
    return draw(CELLS[name](), rules, Template.load(rules))


def draw_all(names, jobs=None):
    """The layouts of the cells named, drawn in parallel processes, in the order named."""
    jobs = min(jobs or os.cpu_count() or 1, len(names))
    if jobs <= 1:
        return [drawn(name) for name in names]
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(drawn, names))


def specify_lines(cell, echo):
    """The specify block of a cell's model from the committed Liberty files, or none for a cell that
    they do not hold yet, which the first characterisation then writes."""
    if not cell.outputs:
        return []
    held = []
    for _, path in liberty_paths():
        try:
            held.append(re.search(rf"^\s*cell\s*\(\s*\"?{cell.name}\"?\s*\)", path.read_text(), re.M) is not None)
        except OSError as error:
            raise SimError(f"cannot read {path}: {error}") from None
    if not any(held):
        echo(f"{cell.name}: the committed Liberty has no timing yet, so its model has no specify block")
        return []
    try:
        return specify_from_liberty(cell)
    except StaleLiberty as error:
        echo(f"{cell.name}: the committed Liberty times other arcs than the cell now has ({error}), so its "
             "model has no specify block until the cell is characterised again")
        return []


def build(names, out=None, update=False, echo=print):
    out = Path(out or ROOT / "build")
    rules = RuleTable.load()
    template = Template.load(rules)
    written = []
    layouts = {}
    for name, layout in zip(names, draw_all(names)):
        cell = CELLS[name]()
        layouts[name] = (cell, layout)
        gds.write([layout], out / "gds" / f"{name}.gds")
        written += [
            write_view(out / "cdl" / f"{name}.cdl", cdl.write(cell, rules["unit_width"], rules["unit_length"])),
            write_view(out / "lef" / f"{name}.lef", lef.write(layout, cell, template.site_name)),
            write_view(out / "v" / f"{name}.v", verilog.write(cell, specify=specify_lines(cell, echo))),
        ]
    site = lef.write_site(template.site_name, template.site_width, template.height)
    written.append(write_view(out / "lef" / f"{template.site_name}.lef", site))

    # the library LEF once every cell of the library has its own
    macros = [out / "lef" / f"{entry}.lef" for entry in CELLS]
    if all(path.exists() for path in macros):
        text = lef.write_library(site, [path.read_text() for path in macros])
        written.append(write_view(out / "lef" / LIBRARY_LEF, text))
    if update:
        commit_views(written, COMMITTED)
    return layouts


def write_view(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def commit_views(paths, places):
    """Copies each built view to the committed folder that its build folder maps to."""
    for path in paths:
        target = ROOT / places[path.parent.name] / path.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
