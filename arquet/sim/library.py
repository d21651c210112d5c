import json
import re
from pathlib import Path

from arquet.errors import SimError
from arquet.sim.characterise import FORMAT, digest
from arquet.sim.waveform import driver

LIBRARY = "arquet"
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def library_name(corner):
    return f"{LIBRARY}_{corner.library_name}"


def area_from_lef(path):
    try:
        match = SIZE.search(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    if not match:
        raise SimError(f"{path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def load_result(cell, corner, folder, netlist):
    path = Path(folder) / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimError(f"{cell.name} has no characterisation at {corner.name}: {error}") from None
    if result.get("format") != FORMAT or result.get("cell") != cell.name or result.get("corner") != corner.name:
        raise SimError(f"{path} is not a characterisation of {cell.name} at {corner.name}")
    try:
        current = digest(netlist)
    except OSError as error:
        raise SimError(f"cannot read the extracted netlist of {cell.name}: {error}") from None
    if result.get("netlist_sha256") != current:
        raise SimError(f"{path} was made from another extracted netlist of {cell.name}")
    if result.get("driver_waveform") != [list(point) for point in driver().points]:
        raise SimError(f"{path} was made with another driver waveform than the sign-off configuration's")
    return result
