import shutil
from pathlib import Path

from arquet import ROOT
from arquet.cells import CELLS
from arquet.layout import gds
from arquet.layout.generator import RowGenerator
from arquet.layout.tap import draw_tap
from arquet.rules import RuleTable
from arquet.template import Template
from arquet.views import cdl, lef, liberty, verilog

CORNERS = {
    "typ": {"name": "typ_1p20V_25C", "process": "tt", "voltage": 1.20, "temperature": 25.0},
    "slow": {"name": "slow_1p08V_125C", "process": "ss", "voltage": 1.08, "temperature": 125.0},
}

COMMITTED = {"cdl": "cells", "lef": "lef", "v": "verilog", "lib": "lib"}


def draw(cell, rules, template):
    if not cell.devices:
        return draw_tap(cell.name, rules, template)
    return RowGenerator(rules, template).draw(cell)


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
            _write(out / "cdl" / f"{name}.cdl", cdl.write(cell, rules["unit_width"], rules["unit_length"])),
            _write(out / "lef" / f"{name}.lef", lef.write(layout, cell, template.site_name)),
            _write(out / "v" / f"{name}.v", verilog.write(cell)),
        ]
    written.append(_write(out / "lef" / f"{template.site_name}.lef",
                          lef.write_site(template.site_name, template.site_width, template.height)))
    if update:
        for path in written:
            kind = path.parent.name
            target = ROOT / COMMITTED[kind] / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    return layouts


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
