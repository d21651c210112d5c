import math

from arquet.layout.generator import snap_up
from arquet.layout.shapes import CellLayout, Label


def draw_tap(name, rules, template):
    width = round(template.tap_sites * template.site_width, 4)
    height = template.height
    layout = CellLayout(name, width, height)
    half_rail = template.rail_width / 2
    for net, y in (("VSS", 0.0), ("VDD", height)):
        layout.add("Metal1", 0, y - half_rail, width, y + half_rail, net)
        layout.add("Metal1", 0, y - half_rail, width, y + half_rail, net, "pin")
        layout.labels.append(Label(net, round(width / 2, 3), y))
    layout.add("prBoundary", 0, 0, width, height, purpose="boundary")

    # ties straddle the rail edges, so the tie of a flipped neighbour row coincides with this one
    cont = rules["Cnt.a"]
    pitch = template.site_width
    tie_half = cont / 2 + rules["Cnt.c"]

    # substrate tie under VSS
    inset = snap_up(rules["Act.b"] / 2)
    left, right = inset, round(width - inset, 4)
    layout.add("Activ", left, -tie_half, right, tie_half)
    psd = tie_half + rules["pSD.c1"]
    layout.add("pSD", 0, -psd, width, psd)
    _contacts(layout, left, right, 0.0, cont, pitch, rules["Cnt.c"], "VSS")

    # nwell tie under VDD
    enclosure = rules["NW.e"]
    left, right = enclosure, round(width - enclosure, 4)
    layout.add("Activ", left, height - tie_half, right, height + tie_half)
    layout.add("NWell", 0, template.nwell_bottom, width, round(height + tie_half + enclosure, 4))
    _contacts(layout, left, right, height, cont, pitch, rules["Cnt.c"], "VDD")
    return layout


def _contacts(layout, left, right, y, cont, pitch, enclosure, net):
    # contacts sit one site apart about the cell centre, so a tap in the flipped row a whole
    # number of sites away either covers them exactly or keeps a site between them
    room = right - left - 2 * enclosure
    count = math.floor((room - cont) / pitch + 1e-9) + 1
    if count < 1:
        raise ValueError(f"{net} tie of {right - left:.3f} um holds no contact")
    first = round((left + right) / 2 - (count - 1) * pitch / 2 - cont / 2, 4)
    for index in range(count):
        x = round(first + index * pitch, 4)
        layout.add("Cont", x, round(y - cont / 2, 4), round(x + cont, 4), round(y + cont / 2, 4), net)
