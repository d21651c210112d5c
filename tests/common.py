import copy
import shutil
import subprocess

import pytest

from arquet import ROOT
from arquet.circuit import Cell, Device, Port

LAYOUTS = ROOT / "build" / "layout"
SUPPLY_PORTS = [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]


def drbuf_cell():
    return Cell(
        name="arq_drbuf_1",
        ports=[Port("A", "input"), Port("A_N", "input"), Port("Q", "output"), Port("Q_N", "output")]
        + SUPPLY_PORTS,
        devices=[Device("1", "nmos", "Q", "A_N", "VSS"), Device("1", "pmos", "Q", "A_N", "VDD", 2),
                 Device("2", "nmos", "Q_N", "A", "VSS"), Device("2", "pmos", "Q_N", "A", "VDD", 2)],
        functions={"Q": "!A_N", "Q_N": "!A"},
        pairs=[("A", "A_N")])


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(arguments, cwd):
    result = subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


drawn = {}


def cell_layouts(names, folder=LAYOUTS):
    """The layouts of the cells named: those that arquet build saved in the folder where they are
    current, and the rest drawn afresh in parallel, each of those once a session."""
    # import the drawing code here, so that a fault in it cannot stop the simulation tests from loading
    from arquet.build import draw_all
    from arquet.layout import cache

    sources = cache.digest()
    found = {}
    for name in names:
        if (folder, name) in drawn:
            found[name] = copy.deepcopy(drawn[folder, name])
        else:
            found[name] = cache.load(name, folder, sources)
    missing = [name for name, layout in found.items() if layout is None]
    for name, layout in zip(missing, draw_all(missing)):
        drawn[folder, name] = layout
        found[name] = copy.deepcopy(layout)
    return found
