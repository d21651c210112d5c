import itertools
import math
from dataclasses import dataclass, field
from decimal import Decimal, ROUND_CEILING

from arquet.circuit import SUPPLIES
from arquet.layout.shapes import CellLayout, Label, on_grid


STRIP_OPTIONS = 12
ROW_ORDERS = 6000
BOTTOM_ORDERS = 24
TOP_ORDERS = 48
TOP_PLACES = 200
PLACEMENT_LIMIT = 20000
ROUTED_PLANS = 400
ACCESS_STEPS = 2000


class LayoutError(Exception):
    pass


def gap(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy)


def snap_up(value, step=0.005):
    steps = (Decimal(str(value)) / Decimal(str(step))).to_integral_value(rounding=ROUND_CEILING)
    return float(steps * Decimal(str(step)))


def snap_down(value, step=0.005):
    return -snap_up(-value, step)


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    left: str
    gate: str
    right: str
    width: float

    def flipped(self):
        return Finger(self.device, self.kind, self.right, self.gate, self.left, self.width)


@dataclass
class Strip:
    kind: str
    fingers: list
    start: int = 0

    @property
    def width(self):
        return self.fingers[0].width

    @property
    def contacts(self):
        nets = [self.fingers[0].left] + [f.right for f in self.fingers]
        return [(self.start + 2 * i, net) for i, net in enumerate(nets)]

    @property
    def gates(self):
        return [(self.start + 2 * i + 1, f.gate) for i, f in enumerate(self.fingers)]

    @property
    def end(self):
        return self.start + 2 * len(self.fingers)


@dataclass
class Terminal:
    net: str
    column: int
    side: str
    layer: str


@dataclass
class Plan:
    strips: dict
    terminals: list
    spans: dict
    columns: int = 0
    through: list = field(default_factory=list)


class Geometry:
    """Derived spacings of the row generator, all taken from the rule table."""

    def __init__(self, rules, template):
        r = rules
        self.column_pitch = r["column_pitch"]
        self.gate_length = r["unit_length"]
        self.cont = r["Cnt.a"]
        self.cont_space = r["Cnt.b"]
        self.activ_cont = r["Cnt.c"]
        self.poly_cont = r["Cnt.d"]
        self.poly_end = r["Gat.c"]
        self.m1_width = r["M1.a"]
        self.m1_space = r["M1.b"]
        self.m1_end = r["M1.c1"]
        self.m1_area = r["M1.d"]
        self.m1_wide_space = r["M1.e"]
        self.via = r["V1.a"]
        self.via_side = r["V1.c"]
        self.via_end = r["V1.c1"]
        self.m2_width = r["Mn.a"]
        self.m2_space = r["Mn.b"]
        self.m2_side = r["Mn.c"]
        self.m2_end = r["Mn.c1"]
        self.m2_area = r["Mn.d"]
        self.well_enclosure = r["NW.c"]
        self.pitch = template.track_pitch

        self.contact_reach = self.cont / 2 + self.activ_cont
        self.via_pad_long = self.via / 2 + self.via_end
        self.via_pad_short = self.via / 2 + self.via_side
        self.m2_pad_long = self.via / 2 + self.m2_end
        self.m2_half = max(self.m2_width, self.via + 2 * self.m2_side) / 2
        self.poly_pad = self.cont / 2 + self.poly_cont
        self.first_column = snap_up(self.well_enclosure + self.contact_reach)
        self.stub_reach = snap_up(template.rail_width / 2 + self.m1_wide_space)
        self.pad_area = 2 * self.via_pad_short * 2 * self.via_pad_long


def fold(devices, rules, template):
    fingers = []
    unit = rules["unit_width"]
    for device in devices:
        count = math.ceil(device.units / template.max_finger_units)
        units = device.units / count
        width = round(units * unit, 4)
        if not on_grid(width):
            raise LayoutError(f"{device.name}: {device.units} units do not fold into {count} fingers on the grid")
        for index in range(count):
            left, right = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
            fingers.append(Finger(device.name, device.kind, left, device.gate, right, width))
    return fingers


def trails(fingers, limit=400):
    """Decompositions of a row's fingers into diffusion strips of one width each, fewest strips first."""
    groups = {}
    for finger in fingers:
        groups.setdefault(finger.width, []).append(finger)
    per_width = [_cover(group, limit) for _, group in sorted(groups.items())]
    options = [[strip for part in combination for strip in part] for combination in itertools.product(*per_width)]
    options.sort(key=len)
    unique, seen = [], set()
    for option in options:
        key = tuple(sorted(tuple((f.device, f.left, f.right) for f in strip) for strip in option))
        if key not in seen:
            seen.add(key)
            unique.append(option)
    return unique[:limit]


def _cover(edges, limit):
    results = []
    budget = [limit * 20]

    def extend(remaining, current, done):
        if budget[0] <= 0 or len(results) >= limit:
            return
        budget[0] -= 1
        if current:
            tail = current[-1].right
            steps = [(index, oriented) for index, edge in enumerate(remaining)
                     for oriented in (edge, edge.flipped()) if oriented.left == tail]
            if steps:
                for index, oriented in steps:
                    extend(remaining[:index] + remaining[index + 1:], current + [oriented], done)
                return
            done = done + [current]
        if not remaining:
            results.append(done)
            return

        # a new strip starts on a net of odd degree where there is one
        degree = {}
        for edge in remaining:
            degree[edge.left] = degree.get(edge.left, 0) + 1
            degree[edge.right] = degree.get(edge.right, 0) + 1
        odd = [net for net, count in degree.items() if count % 2]
        for index, edge in enumerate(remaining):
            for oriented in (edge, edge.flipped()):
                if odd and oriented.left not in odd:
                    continue
                extend(remaining[:index] + remaining[index + 1:], [oriented], done)

    extend(list(edges), [], [])
    return results


def contiguous(order):
    starts, column = [], 0
    for fingers in order:
        starts.append(column)
        column += 2 * len(fingers) + 2
    return starts


def spread(order, width, limit):
    """Starts of a row's strips in order, two columns apart at least, inside the other row's width."""
    sizes = [2 * len(fingers) for fingers in order]
    room = max(width, sum(sizes) + 2 * (len(sizes) - 1))
    found = []

    def place(index, column, starts):
        if len(found) >= limit:
            return
        if index == len(sizes):
            found.append(list(starts))
            return
        rest = sum(sizes[index:]) + 2 * (len(sizes) - index - 1)
        for start in range(column, room - rest + 1, 2):
            place(index + 1, start + sizes[index] + 2, starts + [start])

    place(0, 0, [])
    return found


def row_wire(order, starts, rail):
    spans = {}
    for fingers, start in zip(order, starts):
        strip = Strip("", fingers, start)
        for column, net in strip.contacts + strip.gates:
            if net != rail:
                low, high = spans.get(net, (column, column))
                spans[net] = (min(low, column), max(high, column))
    return sum(high - low for low, high in spans.values())


def grown(spans):
    """Each net's columns in the channel, a short wire grown to three columns for M1.d."""
    result = {}
    for net, (low, high) in spans.items():
        if high - low < 2:
            low = max(0, low - 1)
            high = max(high + 1, low + 2)
        result[net] = (low, high)
    return result


def placement_key(norder, nstarts, porder, pstarts):
    rows = []
    for order, starts in ((norder, nstarts), (porder, pstarts)):
        rows.append(tuple(sorted((start, tuple((f.device, f.left, f.right) for f in fingers))
                                 for fingers, start in zip(order, starts))))
    return tuple(rows)


class RowGenerator:
    def __init__(self, rules, template):
        self.rules = rules
        self.template = template
        self.g = Geometry(rules, template)
        self.landings = {}

    def x(self, column):
        return round(self.g.first_column + column * self.g.column_pitch, 4)

    # placement and channel

    def rail_of(self, side):
        return "VSS" if side == "bottom" else "VDD"

    def plans(self, cell):
        """Placements, best first by their cost."""
        nfingers = fold([d for d in cell.devices if d.kind == "nmos"], self.rules, self.template)
        pfingers = fold([d for d in cell.devices if d.kind == "pmos"], self.rules, self.template)
        noptions = trails(nfingers)[:STRIP_OPTIONS] if nfingers else [[]]
        poptions = trails(pfingers)[:STRIP_OPTIONS] if pfingers else [[]]

        # bottom orders by their own wire length
        bottoms = []
        for nstrips in noptions:
            for norder in self._orders(nstrips, ROW_ORDERS):
                starts = contiguous(norder)
                bottoms.append((row_wire(norder, starts, self.rail_of("bottom")), len(bottoms), norder, starts))
        bottoms.sort(key=lambda item: item[:2])

        scored = []
        for norder, nstarts, porder, pstarts in itertools.islice(
                self._placements(bottoms[:BOTTOM_ORDERS], poptions), PLACEMENT_LIMIT):
            plan = self._place(cell, norder, porder, nstarts, pstarts)
            scored.append((self.cost(plan), len(scored), plan))
        scored.sort(key=lambda item: item[:2])
        for _, _, plan in scored:
            yield plan

    def _placements(self, bottoms, poptions):
        seen = set()
        for _, _, norder, nstarts in bottoms:
            nwidth = max((start + 2 * len(s) for start, s in zip(nstarts, norder)), default=0)
            for pstrips in poptions:
                for porder in self._orders(pstrips, TOP_ORDERS):
                    for pstarts in spread(porder, nwidth, TOP_PLACES):
                        key = placement_key(norder, nstarts, porder, pstarts)
                        if key not in seen:
                            seen.add(key)
                            yield norder, nstarts, porder, pstarts

    def _orders(self, strips, limit):
        count = 0
        for permutation in itertools.permutations(strips):
            for flips in itertools.product((False, True), repeat=len(strips)):
                yield [[f.flipped() for f in reversed(s)] if flip else list(s)
                       for s, flip in zip(permutation, flips)]
                count += 1
                if count >= limit:
                    return

    def _place(self, cell, norder, porder, nstarts, pstarts):
        strips = {"bottom": [], "top": []}
        for side, order, starts in (("bottom", norder, nstarts), ("top", porder, pstarts)):
            for fingers, start in zip(order, starts):
                strips[side].append(Strip("nmos" if side == "bottom" else "pmos", fingers, start))

        terminals = []
        for side, row in strips.items():
            rail = self.rail_of(side)
            for strip in row:
                for column, net in strip.contacts:
                    if net != rail:
                        terminals.append(Terminal(net, column, side, "Metal2"))
                for column, net in strip.gates:
                    terminals.append(Terminal(net, column, side, "GatPoly"))

        # a supply contact in the wrong row joins a rail contact straight above or below it
        rail_contacts = {(side, column) for side, row in strips.items() for strip in row
                         for column, net in strip.contacts if net == self.rail_of(side)}
        through = []
        for terminal in list(terminals):
            if terminal.net in SUPPLIES and terminal.layer == "Metal2":
                other = "top" if terminal.side == "bottom" else "bottom"
                if terminal.net == self.rail_of(other) and (other, terminal.column) in rail_contacts:
                    terminals.remove(terminal)
                    through.append((terminal.net, terminal.column))

        # a supply in the channel joins the rail contact of its own row nearest to it
        for side, row in strips.items():
            rail = self.rail_of(side)
            columns = [t.column for t in terminals if t.net == rail]
            if not columns:
                continue
            low, high = min(columns), max(columns)
            own = [column for strip in row for column, net in strip.contacts if net == rail]
            if own:
                nearest = min(own, key=lambda c: (max(low - c, c - high, 0), c))
                terminals.append(Terminal(rail, nearest, side, "Metal2"))

        signal = set(cell.signal_ports)
        counts = {}
        for terminal in terminals:
            counts.setdefault(terminal.net, set()).add((terminal.column, terminal.side))
        routed = [t for t in terminals if len(counts[t.net]) > 1 or t.net in signal]
        for net in signal:
            if net not in counts:
                raise LayoutError(f"{cell.name}: port {net} reaches no device")
        spans = {}
        for terminal in routed:
            low, high = spans.get(terminal.net, (terminal.column, terminal.column))
            spans[terminal.net] = (min(low, terminal.column), max(high, terminal.column))
        columns = max([s.end for row in strips.values() for s in row] + [0])
        return Plan(strips, routed, spans, columns=columns, through=through)

    def channel(self, plan):
        """Channel tracks and, for a track beside a row, the columns where that row's strips block it."""
        g = self.g
        t = self.template
        nland = self._landing(plan, "bottom")
        pland = self._landing(plan, "top")
        nland_top = (nland if nland is not None else t.nmos_bottom) + g.via_pad_long
        pland_bottom = (pland if pland is not None else t.pmos_top) - g.via_pad_long
        low = math.ceil((nland_top + g.m1_space + g.m1_width / 2) / g.pitch - 1e-9)
        high = math.floor((pland_bottom - g.m1_space - g.m1_width / 2) / g.pitch + 1e-9)
        low = max(low, t.signal_tracks[0])
        high = min(high, t.signal_tracks[1])

        # a track over a row is free two columns clear of that row's strips
        blocked = {}
        for side, tracks in (("bottom", range(t.signal_tracks[0], low)),
                             ("top", range(high + 1, t.signal_tracks[1] + 1))):
            columns = {column for strip in plan.strips[side]
                       for column in range(strip.start - 1, strip.end + 2)}
            for track in tracks:
                blocked[track] = columns
        return list(range(low, high + 1)) + sorted(blocked), blocked

    def cost(self, plan):
        tracks, blocked = self.channel(plan)
        spans = grown(plan.spans)
        count = plan.columns + 1

        # nets a column holds, summed from where each span starts and ends
        change = [0] * (count + 1)
        for low, high in spans.values():
            first, last = max(low - 1, 0), min(high + 1, count - 1)
            if first <= last:
                change[first] += 1
                change[last + 1] -= 1
        room = [len(tracks)] * count
        for columns in blocked.values():
            for column in columns:
                if 0 <= column < count:
                    room[column] -= 1

        overflow = density = held = 0
        for column in range(count):
            held += change[column]
            overflow = max(overflow, held - room[column])
            density = max(density, held)
        return (overflow, density, sum(high - low for low, high in spans.values()), plan.columns)

    def assign(self, plan, tracks, blocked=None, budget=200000):
        nets = sorted(plan.spans, key=lambda n: (plan.spans[n][0], plan.spans[n][1], n))
        spans = grown(plan.spans)

        above = {net: set() for net in nets}
        columns = {}
        for terminal in plan.terminals:
            columns.setdefault((terminal.column, terminal.layer), {}).setdefault(terminal.side, set()).add(terminal.net)
        for sides in columns.values():
            for bottom in sides.get("bottom", ()):
                for top in sides.get("top", ()):
                    if bottom != top:
                        above[bottom].add(top)

        # nets with the most vertical constraints first, then by position
        order = sorted(nets, key=lambda n: (-len(above[n]) - sum(n in s for s in above.values()), spans[n][0], n))
        assignment = {}
        steps = [budget]

        blocked = blocked or {}

        def fits(net, track):
            low, high = spans[net]
            if any(column in blocked.get(track, ()) for column in range(low, high + 1)):
                return False
            for other, other_track in assignment.items():
                if other_track == track:
                    olow, ohigh = spans[other]
                    if not (olow >= high + 2 or low >= ohigh + 2):
                        return False
                if other in above[net] and other_track < track + 2:
                    return False
                if net in above[other] and track < other_track + 2:
                    return False
            return True

        def search(index):
            steps[0] -= 1
            if steps[0] < 0:
                return False
            if index == len(order):
                return True
            net = order[index]
            for track in tracks:
                if fits(net, track):
                    assignment[net] = track
                    if search(index + 1):
                        return True
                    del assignment[net]
            return False

        if search(0):
            return dict(assignment), spans
        return None, spans

    # drawing

    def draw(self, cell):
        failures = []
        for plan in itertools.islice(self.plans(cell), ROUTED_PLANS):
            try:
                layout = self._draw_plan(cell, plan)
            except LayoutError as error:
                failures.append(str(error))
                continue
            return layout
        reasons = sorted(set(failures))[:5]
        raise LayoutError(f"{cell.name}: no placement routes in the template ({'; '.join(reasons) or 'no placement'})")

    def _row_geometry(self, side, width):
        g = self.g
        if side == "bottom":
            low = self.template.nmos_bottom
            high = round(low + width, 4)
        else:
            high = self.template.pmos_top
            low = round(high - width, 4)
        count = int((width - 2 * g.activ_cont - g.cont) // (g.cont + g.cont_space + 1e-9)) + 1
        count = max(count, 1)
        span = count * g.cont + (count - 1) * g.cont_space
        first = round((low + high) / 2 - span / 2, 4)
        contacts = [round(first + i * (g.cont + g.cont_space), 4) for i in range(count)]
        return low, high, contacts

    def _stub(self, side, contacts, land=None):
        """Metal1 over a contact column and its Via1 landing, the stub reaching toward the rail for M1.d."""
        g = self.g
        low, high = contacts[0] - g.m1_end, contacts[-1] + g.cont + g.m1_end
        exposed = max(0.0, (g.m1_area - g.pad_area) / g.m1_width)
        if side == "bottom":
            land = contacts[-1] + g.cont / 2 if land is None else land
            low = max(g.stub_reach, min(low, snap_down(land - g.via_pad_long - exposed)))
            if land - g.via_pad_long - low < exposed - 1e-9:
                land = snap_up(low + exposed + g.via_pad_long)
            return land, low, max(high, land + g.via_pad_long)
        land = contacts[0] + g.cont / 2 if land is None else land
        ceiling = self.template.height - g.stub_reach
        high = min(ceiling, max(high, snap_up(land + g.via_pad_long + exposed)))
        if high - land - g.via_pad_long < exposed - 1e-9:
            land = snap_down(high - exposed - g.via_pad_long)
        return land, min(low, land - g.via_pad_long), high

    def _landing(self, plan, side):
        widths = tuple(sorted({strip.width for strip in plan.strips[side]}))
        key = (side, widths)
        if key not in self.landings:
            values = [self._stub(side, self._row_geometry(side, width)[2])[0] for width in widths]
            if not values:
                self.landings[key] = None
            elif side == "bottom":
                self.landings[key] = snap_up(max(values))
            else:
                self.landings[key] = -snap_up(-min(values))
        return self.landings[key]

    def _draw_plan(self, cell, plan):
        g = self.g
        t = self.template
        nland = self._landing(plan, "bottom")
        pland = self._landing(plan, "top")
        tracks, blocked = self.channel(plan)
        if not tracks:
            raise LayoutError("no channel track between the rows")
        assignment, spans = self.assign(plan, tracks, blocked)
        if assignment is None:
            raise LayoutError(f"channel of {len(tracks)} tracks cannot hold {len(plan.spans)} nets")

        layout = CellLayout(cell.name, 0.0, t.height)
        self._draw_rows(layout, plan, nland, pland, assignment)
        self._draw_channel(layout, plan, assignment, spans, nland, pland)
        wires = self._wires(assignment, spans)

        right = self.x(max(plan.columns, max((s[1] for s in spans.values()), default=0))) + g.contact_reach
        limit = snap_up(right + g.well_enclosure, t.site_width) + t.site_width
        layout.access.update(self._pin_access(layout, wires, cell.signal_ports, limit))
        reach = max([right + g.well_enclosure] + [w[1] + g.m1_space / 2 for w in wires.values()])
        layout.width = snap_up(reach, t.site_width)
        for net, (x0, x1, y) in sorted(wires.items()):
            layout.add("Metal1", x0, y - g.m1_width / 2, x1, y + g.m1_width / 2, net)
        self._draw_frame(layout)
        for net in cell.signal_ports:
            x0, x1, _ = wires[net]
            place_pin(layout, t, net, assignment[net], x0, x1)

        # every Metal1 shape of a signal net is pin, since the LEF would otherwise make it an
        # obstruction that the router must keep clear of beside the pin itself
        ports = set(cell.signal_ports)
        for shape in [s for s in layout.shapes if s.layer == "Metal1" and s.purpose == "drawing"]:
            if shape.net in ports:
                layout.add("Metal1", shape.x0, shape.y0, shape.x1, shape.y1, shape.net, "pin")
        layout.labels.sort(key=lambda label: label.text)
        return layout

    def _wires(self, assignment, spans):
        g = self.g
        wires = {}
        for net, track in assignment.items():
            low, high = spans[net]
            wires[net] = [self.x(low) - g.via_pad_long, self.x(high) + g.via_pad_long, self.template.track_y(track)]
        return wires

    def _pin_access(self, layout, wires, pins, limit, budget=ACCESS_STEPS):
        """A Via1 landing for every pin at once, whose Metal2 pads keep Mn.b from one another.

        A depth-first search within a step count, pins on short wires first, since they have the
        fewest Metal2 tracks over them.
        """
        order = sorted(pins, key=lambda net: (wires[net][1] - wires[net][0], net))
        steps = [budget]
        failure = []

        def search(index, trial, taken, found):
            if index == len(order):
                return trial, found
            net = order[index]
            for option in self._options(layout, trial, net, limit, taken):
                steps[0] -= 1
                if steps[0] < 0:
                    break
                x, y, m2, stretched = option
                result = search(index + 1, dict(trial, **{net: stretched}), taken + [m2],
                                dict(found, **{net: (x, y)}))
                if result:
                    return result
            if not failure:
                failure.append(net)
            return None

        result = search(0, {net: list(wire) for net, wire in wires.items()}, [], {})
        if result is None:
            raise LayoutError(f"pin {failure[0] if failure else order[0]} reaches no Metal2 track with a legal "
                              "Via1 landing beside the other pins")
        wires.update(result[0])
        return result[1]

    def _options(self, layout, wires, net, limit, taken=()):
        """Metal2 tracks over the pin where a Via1 lands, nearest first, stretching the pin where needed."""
        g = self.g
        t = self.template
        x0, x1, y = wires[net]
        pad_m1 = (g.via_pad_long, g.via_pad_short)
        pad_m2 = (g.m2_half, g.m2_pad_long)
        metal1 = [(s.x0, s.y0, s.x1, s.y1) for s in layout.shapes if s.layer == "Metal1" and s.net != net]
        metal1 += [(w[0], w[2] - g.m1_width / 2, w[1], w[2] + g.m1_width / 2) for n, w in wires.items() if n != net]
        metal2 = [(s.x0, s.y0, s.x1, s.y1) for s in layout.shapes if s.layer == "Metal2"] + list(taken)

        def clear(box, shapes, space):
            return all(gap(box, other) >= space - 1e-9 for other in shapes)

        candidates = []
        index = 0
        while True:
            x = round(t.site_width / 2 + index * t.site_width, 4)
            index += 1
            if x + pad_m1[0] > limit:
                break
            if x - pad_m1[0] < g.m1_space / 2:
                continue
            candidates.append(x)
        inside = [x for x in candidates if x0 <= x - pad_m1[0] and x + pad_m1[0] <= x1]
        outside = sorted((x for x in candidates if x not in inside), key=lambda x: min(abs(x - x0), abs(x - x1)))
        for x in inside + outside:
            m1 = (x - pad_m1[0], y - pad_m1[1], x + pad_m1[0], y + pad_m1[1])
            m2 = (x - pad_m2[0], y - pad_m2[1], x + pad_m2[0], y + pad_m2[1])
            if not clear(m2, metal2, g.m2_space) or not clear(m1, metal1, g.m1_space):
                continue
            stretched = (min(x0, m1[0]), y - g.m1_width / 2, max(x1, m1[2]), y + g.m1_width / 2)
            if not clear(stretched, metal1, g.m1_space):
                continue
            yield x, y, m2, [stretched[0], stretched[2], y]

    def _draw_frame(self, layout):
        draw_frame(layout, self.template)

    def _draw_rows(self, layout, plan, nland, pland, assignment):
        g = self.g
        t = self.template
        for side, strips in plan.strips.items():
            rail = self.rail_of(side)
            land = nland if side == "bottom" else pland
            for strip in strips:
                low, high, contacts = self._row_geometry(side, strip.width)
                left = self.x(strip.start) - g.contact_reach
                right = self.x(strip.end) + g.contact_reach
                layout.add("Activ", left, low, right, high)

                for column, net in strip.contacts:
                    x = self.x(column)
                    for y in contacts:
                        layout.add("Cont", x - g.cont / 2, y, x + g.cont / 2, y + g.cont, net)
                    routed = (net, column) in plan.through or any(
                        term.net == net and term.column == column and term.side == side for term in plan.terminals)
                    if net != rail or routed:
                        _, stub_low, stub_high = self._stub(side, contacts, land)
                        layout.add("Metal1", x - g.via_pad_short, land - g.via_pad_long,
                                   x + g.via_pad_short, land + g.via_pad_long, net)
                    else:
                        stub_low = contacts[0] - g.m1_end
                        stub_high = contacts[-1] + g.cont + g.m1_end
                    if net == rail:
                        if side == "bottom":
                            stub_low = 0
                        else:
                            stub_high = t.height
                    layout.add("Metal1", x - g.m1_width / 2, stub_low, x + g.m1_width / 2, stub_high, net)

                for column, net in strip.gates:
                    x = self.x(column)
                    term = assignment.get(net)
                    if term is None:
                        raise LayoutError(f"gate net {net} has no channel track")
                    y = t.track_y(term)
                    if side == "bottom":
                        y0, y1 = low - g.poly_end, y + g.poly_pad
                    else:
                        y0, y1 = y - g.poly_pad, high + g.poly_end
                    layout.add("GatPoly", x - g.gate_length / 2, y0, x + g.gate_length / 2, y1, net)

    def _draw_channel(self, layout, plan, assignment, spans, nland, pland):
        g = self.g
        t = self.template
        for terminal in plan.terminals:
            track = assignment[terminal.net]
            y = t.track_y(track)
            x = self.x(terminal.column)
            if terminal.layer == "GatPoly":
                layout.add("GatPoly", x - g.poly_pad, y - g.poly_pad, x + g.poly_pad, y + g.poly_pad, terminal.net)
                layout.add("Cont", x - g.cont / 2, y - g.cont / 2, x + g.cont / 2, y + g.cont / 2, terminal.net)
                continue
            land = nland if terminal.side == "bottom" else pland
            low, high = sorted((land, y))
            if self._direct(terminal, assignment, spans):
                layout.add("Metal1", x - g.m1_width / 2, low, x + g.m1_width / 2, high, terminal.net)
                continue
            extra = max(0.0, (g.m2_area / g.m2_width - (high - low) - 2 * g.m2_pad_long) / 2)
            extra = snap_up(extra)
            layout.add("Metal2", x - g.m2_half, low - g.m2_pad_long - extra,
                       x + g.m2_half, high + g.m2_pad_long + extra, terminal.net)
            for via_y in (land, y):
                layout.add("Via1", x - g.via / 2, via_y - g.via / 2, x + g.via / 2, via_y + g.via / 2, terminal.net)
            layout.add("Metal1", x - g.via_pad_long, y - g.via_pad_short, x + g.via_pad_long, y + g.via_pad_short,
                       terminal.net)

        for net, column in plan.through:
            x = self.x(column)
            layout.add("Metal2", x - g.m2_half, nland - g.m2_pad_long, x + g.m2_half, pland + g.m2_pad_long, net)
            for via_y in (nland, pland):
                layout.add("Via1", x - g.via / 2, via_y - g.via / 2, x + g.via / 2, via_y + g.via / 2, net)


    def _direct(self, terminal, assignment, spans):
        # a stub climbs in Metal1 when no other wire runs beside it, which keeps Metal2 free for pin access
        track = assignment[terminal.net]
        for net, other in assignment.items():
            if net == terminal.net:
                continue
            between = other < track if terminal.side == "bottom" else other > track
            low, high = spans[net]
            if between and low <= terminal.column + 1 and high >= terminal.column - 1:
                return False
        return True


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


def place_pin(layout, template, net, track, x0, x1):
    """Draw a pin on a Metal1 track, refusing a track outside the signal tracks."""
    if not template.is_signal_track(track):
        low, high = template.signal_tracks
        raise LayoutError(f"pin {net} on track {track} is off the signal tracks {low} to {high}")
    y = template.track_y(track)
    half = template.pin_width / 2
    layout.add("Metal1", x0, y - half, x1, y + half, net, "pin")
    layout.labels.append(Label(net, round((x0 + x1) / 2, 3), y))
