from dataclasses import dataclass

import klayout.db as db

from arquet.layout.shapes import to_nm


class AntennaError(ValueError):
    pass


@dataclass(frozen=True)
class PinAntenna:
    """The gate and diffusion areas that a pin's net reaches inside its cell, in nm2."""
    gate: int
    diffusion: int


def box(shape):
    return db.Box(*(to_nm(value) for value in (shape.x0, shape.y0, shape.x1, shape.y1)))


def region(shapes):
    return db.Region([box(shape) for shape in shapes]).merged()


def where(shape):
    return f"{shape.layer} shape at ({shape.x0}, {shape.y0}) um"


def gate_areas(activ, poly):
    """The GatPoly over Activ of each net; a gate of no net belongs to no pin."""
    nets = {}
    for shape in poly:
        if shape.net:
            nets.setdefault(shape.net, []).append(shape)
    areas = {}
    for net, shapes in nets.items():
        area = (region(shapes) & activ).area()
        if area:
            areas[net] = area
    return areas


def diffusion_areas(name, activ, poly, contacts):
    """The source and drain islands of each net, which the contacts on an island give it."""
    by_net = {}
    for shape in contacts:
        by_net.setdefault(shape.net, []).append(shape)
    cuts = {net: region(shapes) for net, shapes in by_net.items()}

    areas = {}
    for island in (activ - region(poly)).each():
        piece = db.Region(island)
        nets = sorted(net for net, cut in cuts.items() if not (piece & cut).is_empty())
        if len(nets) > 1:
            corner = island.bbox()
            raise AntennaError(f"{name}: the Activ island at ({corner.left / 1000}, {corner.bottom / 1000}) um "
                               f"carries contacts of {' and '.join(nets)}")
        if nets:
            areas[nets[0]] = areas.get(nets[0], 0) + island.area()
    return areas


def reached(cell):
    """The nets that the circuit's devices gate, and those on their sources and drains."""
    gated = {device.gate for device in cell.devices}
    diffused = {net for device in cell.devices for net in device.diffusion}
    return gated, diffused


def pin_antennas(layout, cell):
    """Gate and diffusion area of every signal pin, from the drawn GatPoly, Activ and Cont."""
    if layout.name != cell.name:
        raise AntennaError(f"layout {layout.name} is not of cell {cell.name}")
    poly = layout.on("GatPoly")
    contacts = layout.on("Cont")
    for shape in contacts:
        if not shape.net:
            raise AntennaError(f"{cell.name}: {where(shape)} belongs to no net")
    activ = region(layout.on("Activ"))

    gates = gate_areas(activ, poly)
    diffusions = diffusion_areas(cell.name, activ, poly, contacts)

    # the drawing and the circuit must agree on what each pin reaches, or a gate drawn without its
    # net would pass as a pin without antenna area
    gated, diffused = reached(cell)
    pins = {}
    for name in cell.signal_ports:
        for drawn, wanted, what in ((name in gates, name in gated, "a gate"),
                                    (name in diffusions, name in diffused, "a source or drain")):
            if drawn and not wanted:
                raise AntennaError(f"{cell.name}: pin {name} reaches {what} in the layout but in no device")
            if wanted and not drawn:
                raise AntennaError(f"{cell.name}: pin {name} reaches {what} of a device but none in the layout")
        pins[name] = PinAntenna(gates.get(name, 0), diffusions.get(name, 0))
    return pins
