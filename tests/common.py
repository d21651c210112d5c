import shutil
import subprocess

import pytest

from arquet.circuit import Cell, Device, Port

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
