import klayout.db as kdb

from arquet.layout.access import AccessError, landings
from arquet.layout.shapes import CellLayout, Label

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
FILLED = {"Metal1": "Metal1", "Metal2": "Metal2", "GatPoly": "GatPoly"}
PASSES = 4


class DrawingError(Exception):
    pass


def um(value_nm):
    return value_nm / 1000


def draw_cell(cell, placement, channel, routes, template):
    """The layout of a routed placement: rows, routing, frame, pins and their labels."""
    layout = CellLayout(cell.name, um(placement.width), template.height)
    drawn = set()

    def add(rect, net):
        key = (rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, net)
        if key in drawn or rect.layer not in DRAWN:
            return
        drawn.add(key)
        layout.add(rect.layer, um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1), net or "")

    # rows
    for element in channel.elements:
        if element.fixed and element.kind in ("activ", "stub", "stem"):
            for rect in element.rects:
                add(rect, element.net)

    # routing, with only the Metal1 of a pin's landing, since the router draws its own via
    for net, route in sorted(routes.items()):
        for edge in route.edges:
            for index in edge.elements:
                element = channel.elements[index]
                if element.kind in ("band", "landing"):
                    continue
                for rect in element.rects:
                    add(rect, net)

    fill_gaps(layout, channel.r)
    meet_area(layout, channel.r, template)
    fill_gaps(layout, channel.r)
    merge_shapes(layout)
    draw_frame(layout, template)

    # every Metal1 and Metal2 shape of a signal net is pin, since the LEF would otherwise make it an
    # obstruction of no net, which the router keeps its own via on the pin clear of
    ports = set(cell.signal_ports)
    for shape in [s for s in layout.shapes if s.layer in ("Metal1", "Metal2") and s.purpose == "drawing"
                  and s.net in ports]:
        layout.add(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net, "pin")
    try:
        found = landings(channel, routes)
    except AccessError as error:
        raise DrawingError(f"{cell.name}: {error}") from None
    for net, (x, y) in sorted(found.items()):
        layout.access[net] = (um(x), um(y))
        layout.labels.append(Label(net, um(x), um(y)))
    layout.labels.sort(key=lambda label: label.text)
    return layout


def fill_gaps(layout, rules):
    """Fills each gap or notch narrower than its spacing rule between two shapes of one net.

    The router keeps shapes of different nets apart, but the pads of a net can leave a sliver of
    space beside its own wires, or two of its corners can meet across a diagonal, which the rules
    forbid as much as a gap between nets. A sliver is filled between its two edges, and two
    corners are joined by a patch as wide as a wire over both. No fill may come within spacing of
    another net.
    """
    groups = {}
    for shape in layout.shapes:
        if shape.layer in FILLED and shape.purpose == "drawing":
            groups.setdefault(shape.layer, {}).setdefault(shape.net, []).append(shape)
    for layer, nets in sorted(groups.items()):
        space = rules.spacing(layer, layer)
        width = rules.width(layer)
        regions = {net: kdb.Region([_box(s) for s in shapes]).merged() for net, shapes in nets.items()}
        for net in sorted(regions):
            region = regions[net]
            others = kdb.Region()
            for other in sorted(regions):
                if other != net:
                    others += regions[other]
            for _ in range(PASSES):
                gaps = [box for box in (_gap(pair, width) for pair in region.space_check(space).each()) if box]
                if not gaps:
                    break
                added = kdb.Region(gaps)
                if not added.separation_check(others, space).is_empty() or not (added & others).is_empty():
                    raise DrawingError(f"{layout.name}: filling a gap in the {layer} of {net} comes within "
                                       f"{space} nm of another net")
                for box in gaps:
                    layout.add(layer, um(box.left), um(box.bottom), um(box.right), um(box.top), net)
                region = (region + added).merged()
            else:
                raise DrawingError(f"{layout.name}: {layer} of {net} keeps a gap narrower than {space} nm")
            regions[net] = region


def _gap(pair, width):
    """The fill of a violation, on the grid: the space between two facing edges, or a patch over
    two corners that face each other across a diagonal."""
    first, second = pair.first, pair.second
    xs = sorted((first.p1.x, first.p2.x))
    ys = sorted((first.p1.y, first.p2.y))
    other_xs = sorted((second.p1.x, second.p2.x))
    other_ys = sorted((second.p1.y, second.p2.y))
    left = bottom = right = top = None
    if xs[0] == xs[1] and other_xs[0] == other_xs[1]:
        left, right = sorted((xs[0], other_xs[0]))
        bottom, top = max(ys[0], other_ys[0]), min(ys[1], other_ys[1])
    elif ys[0] == ys[1] and other_ys[0] == other_ys[1]:
        bottom, top = sorted((ys[0], other_ys[0]))
        left, right = max(xs[0], other_xs[0]), min(xs[1], other_xs[1])
    if left is None or right <= left or top <= bottom:
        box = pair.bbox()
        half = width // 2
        left, bottom, right, top = box.left - half, box.bottom - half, box.right + half, box.top + half
    step = 5
    return kdb.Box(left - left % step, bottom - bottom % step, -(-right // step) * step, -(-top // step) * step)


def meet_area(layout, rules, template):
    """Lengthens each piece of Metal1 smaller than M1.d along its own wire, on the side where no
    other net comes within spacing."""
    shapes = [s for s in layout.shapes if s.layer == "Metal1" and s.purpose == "drawing"]
    width, height = _nm(layout.width), _nm(template.height)
    space, rail_space = rules.spacing("Metal1", "Metal1"), rules.spacing("Metal1", "Rail")
    limit = kdb.Region(kdb.Box(space // 2, rules.rail_half + rail_space, width - space // 2,
                               height - rules.rail_half - rail_space))
    nets = sorted({s.net for s in shapes})
    for net in nets:
        own = kdb.Region([_box(s) for s in shapes if s.net == net]).merged()
        others = kdb.Region([_box(s) for s in shapes if s.net != net]).merged()
        for polygon in own.each():
            area = polygon.area()
            if area >= rules.m1_area or polygon.bbox().top > height - rules.rail_half - rail_space \
                    or polygon.bbox().bottom < rules.rail_half + rail_space:
                continue
            extension = _extension(polygon, rules.m1_area - area, rules.m1_half * 2, others, space, limit)
            if extension is None:
                raise DrawingError(f"{layout.name}: Metal1 of {net} at {polygon.bbox()} nm is below M1.d "
                                   "and has no room to grow")
            layout.add("Metal1", um(extension.left), um(extension.bottom), um(extension.right), um(extension.top),
                       net)


def merge_shapes(layout):
    """Each net's shapes on a layer as the fewest rectangles, strips across from left to right."""
    groups = {}
    for shape in layout.shapes:
        groups.setdefault((shape.layer, shape.net, shape.purpose), []).append(shape)
    merged = []
    for (layer, net, purpose), shapes in sorted(groups.items()):
        region = kdb.Region([_box(s) for s in shapes]).merged()
        boxes = sorted((box.bottom, box.left, box.top, box.right) for box in (
            trapezoid.bbox() for trapezoid in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()))
        merged += [(layer, um(left), um(bottom), um(right), um(top), net, purpose) for bottom, left, top, right in boxes]
    layout.shapes = []
    for layer, x0, y0, x1, y1, net, purpose in merged:
        layout.add(layer, x0, y0, x1, y1, net, purpose)


def _extension(polygon, missing, wire, others, space, limit):
    """The shortest rectangle that lengthens a piece at one of its ends by the missing area."""
    box = polygon.bbox()
    options = []
    if box.width() >= box.height():
        grow = -(-missing // wire)
        grow += -grow % 5
        middle = (box.bottom + box.top) // 2
        middle -= middle % 5
        band = (middle - wire // 2, middle + wire // 2)
        options += [kdb.Box(box.left - grow, band[0], box.left + wire, band[1]),
                    kdb.Box(box.right - wire, band[0], box.right + grow, band[1])]
    else:
        grow = -(-missing // wire)
        grow += -grow % 5
        middle = (box.left + box.right) // 2
        middle -= middle % 5
        band = (middle - wire // 2, middle + wire // 2)
        options += [kdb.Box(band[0], box.bottom - grow, band[1], box.bottom + wire),
                    kdb.Box(band[0], box.top - wire, band[1], box.top + grow)]
    for option in options:
        region = kdb.Region(option)
        if not (region - limit).is_empty():
            continue
        if (region & kdb.Region(polygon)).is_empty():
            continue
        if others.interacting(region.sized(space - 1)).is_empty():
            return option
    return None


def _box(shape):
    return kdb.Box(_nm(shape.x0), _nm(shape.y0), _nm(shape.x1), _nm(shape.y1))


def _nm(value_um):
    return round(value_um * 1000)


def draw_frame(layout, template):
    """Rails, NWell, pSD and the boundary that every row cell shares, across the cell's width."""
    half = template.rail_width / 2
    for net, y in (("VSS", 0.0), ("VDD", template.height)):
        layout.add("Metal1", 0, y - half, layout.width, y + half, net)
        layout.add("Metal1", 0, y - half, layout.width, y + half, net, "pin")
        layout.labels.append(Label(net, round(layout.width / 2, 3), y))
    layout.add("NWell", 0, template.nwell_bottom, layout.width, template.height)
    layout.add("pSD", 0, template.psd_bottom, layout.width, template.psd_top)
    layout.add("prBoundary", 0, 0, layout.width, template.height, purpose="boundary")
