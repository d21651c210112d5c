import heapq
import math
from dataclasses import dataclass, field

from arquet.circuit import SUPPLIES
from arquet.layout import access
from arquet.layout.geometry import Rect, nm

# the net of a shape that no routed net may come near
BLOCKED = None

ITERATIONS = 40

# the cost of Metal2 along a track against Metal1 of the same length
ACROSS = 3.0


class RoutingError(Exception):
    pass


@dataclass
class Element:
    """Shapes that are drawn together: fixed ones belong to a net from the start, and the others
    to whichever net's route takes them."""
    rects: tuple
    net: object = ""
    fixed: bool = False
    kind: str = ""
    column: int = None


@dataclass(frozen=True)
class Edge:
    start: tuple
    end: tuple
    cost: float
    elements: tuple


@dataclass
class Route:
    net: str
    edges: list = field(default_factory=list)
    access: Edge = None


class Rules:
    """Spacings of the layers that the channel draws and the sizes of its pads and vias, in nm."""

    def __init__(self, rules, template):
        self.m1_half = nm(rules["M1.a"]) // 2
        self.m1_end = nm(rules["M1.c1"])
        self.m2_half = max(nm(rules["Mn.a"]), nm(rules["V1.a"]) + 2 * nm(rules["Mn.c"])) // 2
        self.via_half = nm(rules["V1.a"]) // 2
        self.via_pad_long = self.via_half + nm(rules["V1.c1"])
        self.via_pad_short = self.via_half + nm(rules["V1.c"])
        self.cont_half = nm(rules["Cnt.a"]) // 2
        self.cont_space = nm(rules["Cnt.b"])
        self.activ_cont = nm(rules["Cnt.c"])
        self.extension = nm(rules["Act.c"])
        self.poly_half = nm(rules["Gat.a"]) // 2
        self.poly_pad = self.cont_half + nm(rules["Cnt.d"])
        self.poly_end = nm(rules["Gat.c"])
        self.rail_half = nm(template.rail_width) // 2
        self.rail_space = nm(rules["M1.e"])
        self.height = nm(template.height)
        self.m1_area = round(rules["M1.d"] * 1e6)
        self.m2_area = round(rules["Mn.d"] * 1e6)

        # a Metal2 jump of one track must hold the Metal2 area with its two pads alone
        pitch = nm(template.track_pitch)
        least = math.ceil(self.m2_area / (2 * self.m2_half))
        self.m2_pad_long = max(self.via_half + nm(rules["Mn.c1"]), _grid((least - pitch) / 2))

        self.space = {
            ("Metal1", "Metal1"): nm(rules["M1.b"]),
            ("Metal1", "Rail"): nm(rules["M1.e"]),
            ("GatPoly", "GatPoly"): nm(rules["Gat.b"]),
            ("GatPoly", "Activ"): nm(rules["Gat.d"]),
            ("GatPoly", "Cont"): nm(rules["Cnt.f"]),
            ("Cont", "Cont"): nm(rules["Cnt.b"]),
            ("Cont", "Activ"): nm(rules["Cnt.e"]),
            ("Via1", "Via1"): nm(rules["V1.b"]),
            ("Metal2", "Metal2"): nm(rules["Mn.b"]),
        }

        # a pin's Metal2 track only refuses Metal2 that lies over it
        self.space[("Metal2", access.TRACK)] = 1
        self.space[(access.TRACK, access.TRACK)] = 1
        for (first, second), value in list(self.space.items()):
            self.space[(second, first)] = value
        self.reach = max(self.space.values())

    def spacing(self, first, second):
        return self.space.get((first, second))

    def width(self, layer):
        return {"Metal1": 2 * self.m1_half, "Metal2": 2 * self.m2_half, "GatPoly": 2 * self.poly_half}[layer]


def _grid(value, step=5):
    return int(math.ceil(value / step) * step)


def rail_of(side):
    return "VSS" if side == "bottom" else "VDD"


class Channel:
    """The routing graph of one placement.

    Metal1 runs along the signal tracks and between them at every column, GatPoly between the
    tracks at every gate for that gate's own net, and Metal2 between the tracks at every contact
    and every Metal2 track, with gate contacts and vias joining the layers. Each piece of the
    graph carries the shapes it would draw, and two pieces conflict where those shapes, given to
    different nets, would break a spacing rule. Routing negotiates the conflicts away.
    """

    def __init__(self, placement, cell, rules, template, weights=None, across=False):
        self.placement = placement
        self.across = across
        self.cell = cell
        self.r = Rules(rules, template)
        self.width = placement.width
        self.weights = weights or {}
        self.site = nm(template.site_width)
        low, high = template.signal_tracks
        self.levels = list(range(low, high + 1))
        self.level_y = {level: nm(template.track_y(level)) for level in self.levels}
        self.elements = []
        self.edges = {}
        self.terminals = {}
        self.pins = list(cell.signal_ports)
        self._build()

    # construction

    def add(self, rects, net="", fixed=False, kind="", column=None):
        self.elements.append(Element(tuple(rects), net, fixed, kind, column))
        return len(self.elements) - 1

    def connect(self, start, end, cost, elements):
        self.edges.setdefault(start, []).append(Edge(start, end, cost, tuple(elements)))
        self.edges.setdefault(end, []).append(Edge(end, start, cost, tuple(elements)))

    def _build(self):
        r = self.r
        ys = self.level_y
        height = r.height

        # columns: every contact and gate, the shifted contacts of stacked gates, the Metal2 tracks
        self.track_columns = [self.site // 2 + n * self.site for n in range(self.width // self.site)]
        contacts = {node.x for strip in self.placement.strips() for node in strip.nodes if node.contacted}
        self.gate_nets = {}
        self.contact_columns = {}
        for strip in self.placement.strips():
            for index, gate in enumerate(strip.gates):
                self.gate_nets.setdefault(gate.x, set()).add(gate.net)
                self.contact_columns.setdefault(gate.x, set()).update(self._contact_columns(strip, index))
        self.metal2_columns = sorted(set(self.track_columns) | contacts)
        columns = set(self.metal2_columns) | set(self.gate_nets)
        for variants in self.contact_columns.values():
            columns |= variants
        self.columns = sorted(columns)

        # fixed shapes: the rows, the rails and the cell's sides
        for strip in self.placement.strips():
            self._fixed_strip(strip)
        for net, y in (("VSS", 0), ("VDD", height)):
            self.add([Rect("Rail", -self.site, y - r.rail_half, self.width + self.site, y + r.rail_half)], net, True,
                     "rail")
        far = 10 * self.site
        for layer in ("Metal1", "GatPoly", "Cont", "Via1", "Metal2"):
            half = self.r.spacing(layer, layer) // 2
            margin = self.r.spacing(layer, layer) - half
            self.add([Rect(layer, -far, -far, -margin, height + far)], BLOCKED, True, "side")
            self.add([Rect(layer, self.width + margin, -far, self.width + far, height + far)], BLOCKED, True, "side")

        # wires, with ends that reach half a width past their column or track so that corners are square
        for level in self.levels:
            y = ys[level]
            for left, right in zip(self.columns, self.columns[1:]):
                element = self.add([Rect("Metal1", left - r.m1_half, y - r.m1_half, right + r.m1_half,
                                         y + r.m1_half)])
                self.connect(("Metal1", level, left), ("Metal1", level, right), right - left, [element])

            # Metal2 along a track is offered only to cells that route no other way, and at a higher
            # cost, since it takes those tracks from the block's router
            for left, right in zip(self.metal2_columns, self.metal2_columns[1:]) if self.across else ():
                element = self.add([Rect("Metal2", left - r.m2_half, y - r.m2_half, right + r.m2_half,
                                         y + r.m2_half)])
                self.connect(("Metal2", level, left), ("Metal2", level, right), ACROSS * (right - left), [element])
        for lower, upper in zip(self.levels, self.levels[1:]):
            rise = ys[upper] - ys[lower]
            for x in self.columns:
                element = self.add([Rect("Metal1", x - r.m1_half, ys[lower] - r.m1_half, x + r.m1_half,
                                         ys[upper] + r.m1_half)])
                self.connect(("Metal1", lower, x), ("Metal1", upper, x), 1.2 * rise, [element])
            for x in self.metal2_columns:
                element = self.add([Rect("Metal2", x - r.m2_half, ys[lower] - r.m2_half, x + r.m2_half,
                                         ys[upper] + r.m2_half)])
                self.connect(("Metal2", lower, x), ("Metal2", upper, x), 0.8 * rise, [element])
            for x in sorted(self.gate_nets):
                element = self.add([Rect("GatPoly", x - r.poly_half, ys[lower], x + r.poly_half, ys[upper])],
                                   kind="poly", column=x)
                self.connect(("GatPoly", lower, x), ("GatPoly", upper, x), 2.0 * rise, [element])

        # vias, gate contacts, and drops to the rails from the outer tracks
        for level in self.levels:
            y = ys[level]
            for x in self.metal2_columns:
                element = self.add(self.via_rects(x, y), kind="via")
                self.connect(("Metal1", level, x), ("Metal2", level, x), 400, [element])
            for gate_x in sorted(self.contact_columns):
                for x in sorted(self.contact_columns[gate_x]):
                    element = self.add(self._contact_rects(gate_x, x, y), kind="contact")
                    self.connect(("GatPoly", level, gate_x), ("Metal1", level, x), 300, [element])
        top, bottom = self.levels[-1], self.levels[0]
        for x in self.columns:
            element = self.add([Rect("Metal1", x - r.m1_half, ys[top] - r.m1_half, x + r.m1_half,
                                     height - r.rail_half)])
            self.connect(("Metal1", top, x), ("Rail", "VDD"), 1.2 * (height - ys[top]), [element])
            element = self.add([Rect("Metal1", x - r.m1_half, r.rail_half, x + r.m1_half, ys[bottom] + r.m1_half)])
            self.connect(("Metal1", bottom, x), ("Rail", "VSS"), 1.2 * ys[bottom], [element])

        access.add_landings(self)
        self._conflicts()

    def _contact_columns(self, strip, index):
        """Where a gate's contact may sit: over the gate, and for a gate beside a stacked neighbour
        also pushed away from it far enough that the neighbour's poly clears the contact's pad."""
        r = self.r
        gate = strip.gates[index]
        found = {gate.x}
        clear = r.poly_pad + self.r.spacing("GatPoly", "GatPoly") + r.poly_half
        stacked_left = index > 0 and not strip.nodes[index].contacted
        stacked_right = index + 1 < len(strip.gates) and not strip.nodes[index + 1].contacted
        if stacked_right and not stacked_left:
            found.add(gate.x - max(clear - (strip.gates[index + 1].x - gate.x), 0))
        if stacked_left and not stacked_right:
            found.add(gate.x + max(clear - (gate.x - strip.gates[index - 1].x), 0))
        return found

    def via_rects(self, x, y):
        r = self.r
        return [Rect("Metal1", x - r.via_pad_long, y - r.via_pad_short, x + r.via_pad_long, y + r.via_pad_short),
                Rect("Via1", x - r.via_half, y - r.via_half, x + r.via_half, y + r.via_half),
                Rect("Metal2", x - r.m2_half, y - r.m2_pad_long, x + r.m2_half, y + r.m2_pad_long)]

    def _contact_rects(self, gate_x, x, y):
        r = self.r
        return [Rect("GatPoly", min(gate_x - r.poly_half, x - r.poly_pad), y - r.poly_pad,
                     max(gate_x + r.poly_half, x + r.poly_pad), y + r.poly_pad),
                Rect("Cont", x - r.cont_half, y - r.cont_half, x + r.cont_half, y + r.cont_half),
                Rect("Metal1", x - r.cont_half - r.m1_end, y - r.cont_half, x + r.cont_half + r.m1_end,
                     y + r.cont_half)]

    def _fixed_strip(self, strip):
        r = self.r
        side = strip.side
        ys = self.level_y

        # diffusion, where a wider finger meets a narrower one reaching Act.c past its gate
        last = len(strip.fingers) - 1
        reach = r.cont_half + r.activ_cont
        for index, finger in enumerate(strip.fingers):
            gate = strip.gates[index]
            left = strip.nodes[index].x - (reach if index == 0 else 0)
            right = strip.nodes[index + 1].x + (reach if index == last else 0)
            if index > 0 and strip.fingers[index - 1].width < finger.width:
                left = min(left, gate.x - r.poly_half - r.extension)
            if index < last and strip.fingers[index + 1].width < finger.width:
                right = max(right, gate.x + r.poly_half + r.extension)
            self.add([Rect("Activ", left, gate.low, right, gate.high)], BLOCKED, True, "activ", gate.x)

        # contacts and their Metal1
        for node in strip.nodes:
            if not node.contacted:
                continue
            rows = self.contact_rows(node.low, node.high)
            rects = [Rect("Cont", node.x - r.cont_half, y, node.x + r.cont_half, y + 2 * r.cont_half) for y in rows]
            low, high = rows[0] - r.m1_end, rows[-1] + 2 * r.cont_half + r.m1_end

            # the stub reaches towards its rail as far as M1.e allows, which gives a contact that
            # leaves by Metal2 the Metal1 area it needs
            if side == "bottom":
                low = min(low, r.rail_half + r.rail_space)
            else:
                high = max(high, r.height - r.rail_half - r.rail_space)

            if node.net == rail_of(side):
                low, high = (0, high) if side == "bottom" else (low, r.height)
                rects.append(Rect("Metal1", node.x - r.m1_half, low, node.x + r.m1_half, high))
                self.add(rects, node.net, True, "stub")
                continue
            if side == "bottom":
                level = next((l for l in self.levels if ys[l] + r.m1_half >= high), None)
            else:
                level = next((l for l in reversed(self.levels) if ys[l] - r.m1_half <= low), None)
            if level is None:
                raise RoutingError(f"the contact of {node.net} at {node.x} nm reaches no track")
            if side == "bottom":
                high = ys[level] + r.m1_half
            else:
                low = ys[level] - r.m1_half
            rects.append(Rect("Metal1", node.x - r.m1_half, low, node.x + r.m1_half, high))
            self.add(rects, node.net, True, "stub")
            self.terminals.setdefault(node.net, []).append(("Metal1", level, node.x))

        # gate stems reach the first track beyond their diffusion
        for gate in strip.gates:
            if side == "bottom":
                level = next((l for l in self.levels if ys[l] > gate.high), None)
            else:
                level = next((l for l in reversed(self.levels) if ys[l] < gate.low), None)
            if level is None:
                raise RoutingError(f"the gate of {gate.device} reaches no track")
            low, high = (gate.low - r.poly_end, ys[level]) if side == "bottom" else (ys[level], gate.high + r.poly_end)
            self.add([Rect("GatPoly", gate.x - r.poly_half, low, gate.x + r.poly_half, high)], gate.net, True, "stem")
            self.terminals.setdefault(gate.net, []).append(("GatPoly", level, gate.x))

    def contact_rows(self, low, high):
        """Bottoms of the contacts that fit across a diffusion band, centred in it."""
        r = self.r
        size, space = 2 * r.cont_half, r.cont_space
        count = max(1, (high - low - 2 * r.activ_cont - size) // (size + space) + 1)
        span = count * size + (count - 1) * space
        first = (low + high - span) // 2
        first -= first % 5
        return [first + index * (size + space) for index in range(count)]

    def _conflicts(self):
        """For each element, the others whose shapes come closer than a spacing rule, and the nets
        of fixed shapes that bar it."""
        bucket = 500
        grid = {}
        for index, element in enumerate(self.elements):
            for rect in element.rects:
                for gx in range(rect.x0 // bucket, rect.x1 // bucket + 1):
                    for gy in range(rect.y0 // bucket, rect.y1 // bucket + 1):
                        grid.setdefault((rect.layer, gx, gy), set()).add(index)
        partners = {}
        for first, second in self.r.space:
            partners.setdefault(first, []).append(second)

        self.conflict = [set() for _ in self.elements]
        for index, element in enumerate(self.elements):
            nearby = set()
            for rect in element.rects:
                for layer in partners.get(rect.layer, ()):
                    space = self.r.spacing(rect.layer, layer)
                    for gx in range((rect.x0 - space) // bucket, (rect.x1 + space) // bucket + 1):
                        for gy in range((rect.y0 - space) // bucket, (rect.y1 + space) // bucket + 1):
                            nearby |= grid.get((layer, gx, gy), set())
            for other in nearby:
                if other <= index or other in self.conflict[index]:
                    continue
                partner = self.elements[other]
                if element.fixed and partner.fixed:
                    continue
                if self.close(element, partner):
                    self.conflict[index].add(other)
                    self.conflict[other].add(index)
        self.barred = [set() for _ in self.elements]
        for index, element in enumerate(self.elements):
            if not element.fixed:
                self.barred[index] = {self.elements[other].net for other in self.conflict[index]
                                      if self.elements[other].fixed}

    def close(self, a, b):
        # a gate's poly runs on straight out of its own diffusion
        if {a.kind, b.kind} == {"poly", "activ"} and a.column == b.column:
            return False
        for first in a.rects:
            for second in b.rects:
                space = self.r.spacing(first.layer, second.layer)
                if space is not None and first.distance(second) < space:
                    return True
        return False

    # routing

    def nets(self):
        found = sorted(set(self.terminals) | set(self.pins))
        return [net for net in found if self._needs_route(net)]

    def _needs_route(self, net):
        count = len(self.terminals.get(net, []))
        if net in SUPPLIES:
            return count > 0
        return count + (net in self.pins) > 1

    def route(self, iterations=ITERATIONS, present=0.5, growth=1.3, history=1.0):
        """Routes every net, again and again while any two clash, each time with clashes dearer
        and the places that clashed before dearer still."""
        nets = sorted(self.nets(), key=lambda net: (-self._spread(net), net))
        users = [dict() for _ in self.elements]
        self.history = [0.0] * len(self.elements)
        routes = {}

        def occupy(net, edges, sign):
            for edge in edges:
                for element in edge.elements:
                    for other in self.conflict[element] | {element}:
                        count = users[other].get(net, 0) + sign
                        if count:
                            users[other][net] = count
                        else:
                            users[other].pop(net, None)

        factor = present
        for iteration in range(iterations):
            if iteration:
                clashing = [net for net in nets if self._clashes(routes[net], users)]
                if not clashing:
                    return routes
                for net in clashing:
                    for edge in routes[net].edges:
                        for element in edge.elements:
                            if self._others(element, net, users):
                                self.history[element] += history
            for net in nets:
                if net in routes:
                    occupy(net, routes[net].edges, -1)
                routes[net] = self._route_net(net, users, factor, occupy)
            factor *= growth
        if not any(self._clashes(routes[net], users) for net in nets):
            return routes
        clashing = sorted(net for net in nets if self._clashes(routes[net], users))
        raise RoutingError(f"nets still clash after {iterations} passes: {', '.join(clashing)}")

    def _spread(self, net):
        xs = [node[2] for node in self.terminals.get(net, [])]
        return (max(xs) - min(xs)) if xs else 0

    @staticmethod
    def _others(element, net, users):
        """How many nets besides this one hold an element or a piece too close to it."""
        return len(users[element]) - (net in users[element])

    def _clashes(self, route, users):
        return any(self._others(element, route.net, users) for edge in route.edges for element in edge.elements)

    def _cost(self, edge, net, users, factor):
        total = 0.0
        for element in edge.elements:
            barred = self.barred[element]
            if barred and (BLOCKED in barred or any(other != net for other in barred)):
                return None
            total += (1 + self.history[element]) * (1 + factor * self._others(element, net, users))
        return edge.cost * self.weights.get(net, 1.0) * total / len(edge.elements)

    def _route_net(self, net, users, factor, occupy):
        """A tree from the first terminal, or a supply's rail, to each other terminal in turn,
        nearest first. Each path holds its pieces as soon as it is found, so that the net's later
        paths see its own landing."""
        goals = [{terminal} for terminal in self.terminals.get(net, [])]
        if net in self.pins:
            goals.append({("Access", net)})
        tree = {("Rail", net)} if net in SUPPLIES else goals.pop(0)
        route = Route(net)
        while goals:
            targets = {node: index for index, group in enumerate(goals) for node in group}
            found = self._search(net, tree, targets, users, factor)
            if found is None:
                raise RoutingError(f"net {net} cannot reach all its terminals")
            end, edges = found
            goals.pop(targets[end])
            occupy(net, edges, +1)
            for edge in edges:
                route.edges.append(edge)
                if edge.end[0] == "Access":
                    route.access = edge
                    continue
                tree |= {edge.start, edge.end}
        return route

    def _search(self, net, sources, targets, users, factor):
        best = {node: 0.0 for node in sources}
        came = {}
        heap = [(0.0, index, node) for index, node in enumerate(sorted(sources, key=str))]
        heapq.heapify(heap)
        counter = len(heap)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets and node not in sources:
                edges = []
                while node in came:
                    edge = came[node]
                    edges.append(edge)
                    node = edge.start
                return edges[0].end, list(reversed(edges))

            # a landing is where a pin's route ends, never a way through
            if node[0] == "Access":
                continue
            for edge in self.edges.get(node, ()):
                kind = edge.end[0]
                if kind in ("Access", "Rail") and edge.end[1] != net:
                    continue
                if kind == "GatPoly" and net not in self.gate_nets[edge.end[2]]:
                    continue
                step = self._cost(edge, net, users, factor)
                if step is None:
                    continue
                total = cost + step
                if total < best.get(edge.end, math.inf) - 1e-9:
                    best[edge.end] = total
                    came[edge.end] = edge
                    counter += 1
                    heapq.heappush(heap, (total, counter, edge.end))
        return None

    def wiring(self, routes):
        """The routed length of each net, as the sum of its edges' costs."""
        return {net: sum(edge.cost for edge in route.edges) for net, route in routes.items()}
