import os
import shutil
from pathlib import Path

from arquet import ROOT
from arquet.cells import CELLS
from arquet.demo.cla8 import DemoError

PLATFORM_FILES = ("config.mk", "make_tracks.tcl", "tapcell.tcl", "pdn.tcl", "dont_touch.tcl")
ORFS_FILES = ("setRC.tcl", "rcx_patterns.rules", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map")
TYPICAL = "arquet_typ_1p20V_25C.lib"


def required(path, what):
    path = Path(path)
    if not path.is_file():
        raise DemoError(f"{what} is missing: {path}")
    return path


def assemble(folder, build=None, pdk_root=None, flow_home=None):
    """The ORFS platform of the arquet cells, from the kit's technology LEF and the project's views."""
    build = Path(build or ROOT / "build")
    kit = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    orfs = Path(flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    folder = Path(folder)

    # every view of every cell, named when missing
    sources = [(required(ROOT / "demo" / "platform" / name, "platform file"), name) for name in PLATFORM_FILES]
    sources += [(required(orfs / name, "ORFS ihp-sg13g2 platform file"), name) for name in ORFS_FILES]
    sources.append((required(kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef",
                             "the kit's technology LEF"), "lef/sg13g2_tech.lef"))
    sources.append((required(ROOT / "lef" / "arq_site.lef", "site LEF"), "lef/arq_site.lef"))
    library = required(ROOT / "lib" / TYPICAL, "typ Liberty")
    sources.append((library, f"lib/{TYPICAL}"))
    text = library.read_text()
    for name in CELLS:
        sources.append((required(ROOT / "lef" / f"{name}.lef", f"LEF of {name}"), f"lef/{name}.lef"))
        sources.append((required(build / "gds" / f"{name}.gds", f"GDS of {name}"), f"gds/{name}.gds"))
        if f"cell ({name})" not in text:
            raise DemoError(f"Liberty cell of {name} is missing from {library}")

    if folder.exists():
        shutil.rmtree(folder)
    for source, name in sources:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return folder
