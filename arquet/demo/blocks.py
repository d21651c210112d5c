import re
from dataclasses import dataclass
from pathlib import Path

from arquet import ROOT


@dataclass(frozen=True)
class Block:
    name: str
    module: str
    own: bool
    design: str

    @property
    def results(self):
        return ROOT / "build" / "demo" / self.name / "results" / "ihp-sg13g2" / self.module / "base"

    @property
    def config(self):
        return ROOT / "demo" / self.design / "config.mk"

    @property
    def sdc(self):
        return ROOT / "demo" / self.design / "constraint.sdc"

    def core_area(self):
        text = self.config.read_text()
        match = re.search(r"^export CORE_AREA = ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)\s*$", text, re.M)
        if match is None:
            raise ValueError(f"{self.config} gives no CORE_AREA")
        x0, y0, x1, y1 = (float(value) for value in match.groups())
        return (x1 - x0) * (y1 - y0)


BLOCKS = {
    "cla8": Block("cla8", "cla8", True, "cla8"),
    "cla8_dcvspg": Block("cla8_dcvspg", "cla8_dcvspg", True, "cla8_dcvspg"),
    "cla8_kit": Block("cla8_kit", "cla8_kit", False, "cla8_kit"),
}


def cell_area(netlist_block, liberties):
    """The area of every instance of the routed netlist, by the Liberty areas of its cells."""
    areas = {}
    for liberty in liberties:
        text = Path(liberty).read_text()
        for name, area in re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*(?:\n[^{}]*?)*?\barea\s*:\s*([0-9.]+)',
                                      text, re.M):
            areas.setdefault(name, float(area))
    total, missing = 0.0, set()
    for cell, _ in netlist_block.instances.values():
        if cell not in areas:
            missing.add(cell)
            continue
        total += areas[cell]
    if missing:
        raise ValueError(f"no Liberty area for {', '.join(sorted(missing))}")
    return total
