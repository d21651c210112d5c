import datetime
import os
import re
from functools import lru_cache
from pathlib import Path

import gdstk

TIMESTAMP = datetime.datetime.fromtimestamp(int(os.environ.get("SOURCE_DATE_EPOCH", "0")), datetime.timezone.utc)


class LayerMapError(Exception):
    pass


def layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layer_map(path=None):
    path = Path(path or layer_file())
    if not path.exists():
        raise LayerMapError(f"{path}: the kit's layer properties file is missing")
    mapping = {}
    for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            mapping[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not mapping:
        raise LayerMapError(f"{path}: no layers read")
    return mapping


def layer(name, purpose="drawing"):
    key = f"{name}.{purpose}"
    mapping = layer_map()
    if key not in mapping:
        raise LayerMapError(f"layer {key} is not in the kit's layer map")
    return mapping[key]


def write(layouts, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell_layout in layouts:
        cell = library.new_cell(cell_layout.name)
        for shape in cell_layout.shapes:
            number, datatype = layer(shape.layer, shape.purpose)
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=number, datatype=datatype))
        for label in cell_layout.labels:
            number, texttype = layer(label.layer, "text")
            cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=texttype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)

    # a fixed timestamp, so that two builds of one cell give the same bytes
    library.write_gds(str(path), timestamp=TIMESTAMP)
