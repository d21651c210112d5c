import shutil
from pathlib import Path

from arquet import ROOT
from arquet.cells import CELLS
from arquet.layout import gds
from arquet.layout.fill import draw_fill
from arquet.layout.generator import RowGenerator
from arquet.layout.tap import draw_tap
from arquet.rules import RuleTable
from arquet.template import Template
from arquet.views import cdl, lef

COMMITTED = {"cdl": "cells", "lef": "lef"}


def draw(cell, rules, template):
    if cell.devices:
        return RowGenerator(rules, template).draw(cell)
    if "fill" in cell.name:
        return draw_fill(cell.name, cell.width_sites, template)
    return draw_tap(cell.name, rules, template)


def build(names, out=None, update=False):
    out = Path(out or ROOT / "build")
    rules = RuleTable.load()
    template = Template.load(rules)
    written = []
    layouts = {}
    for name in names:
        cell = CELLS[name]()
        layout = draw(cell, rules, template)
        layouts[name] = (cell, layout)
        gds.write([layout], out / "gds" / f"{name}.gds")
        written += [
            write_view(out / "cdl" / f"{name}.cdl", cdl.write(cell, rules["unit_width"], rules["unit_length"])),
            write_view(out / "lef" / f"{name}.lef", lef.write(layout, cell, template.site_name)),
        ]
    written.append(write_view(out / "lef" / f"{template.site_name}.lef",
                          lef.write_site(template.site_name, template.site_width, template.height)))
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
