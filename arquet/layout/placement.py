import itertools
import math
from dataclasses import dataclass, field

from arquet.circuit import SUPPLIES
from arquet.layout.geometry import nm


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    left: str
    gate: str
    right: str
    width: int

    def flipped(self):
        return Finger(self.device, self.kind, self.right, self.gate, self.left, self.width)


@dataclass(frozen=True)
class Node:
    net: str
    x: int
    contacted: bool
    low: int
    high: int


@dataclass(frozen=True)
class Gate:
    net: str
    x: int
    low: int
    high: int
    device: str


@dataclass
class Strip:
    side: str
    fingers: list
    nodes: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def left(self):
        return self.nodes[0].x

    @property
    def right(self):
        return self.nodes[-1].x


@dataclass
class Placement:
    rows: dict
    width: int
    score: float = 0.0

    def strips(self, side=None):
        sides = [side] if side else ["bottom", "top"]
        return [strip for name in sides for strip in self.rows[name]]


class Pitches:
    """Distances along a row, in nm, from the rule table."""

    def __init__(self, rules, template):
        self.contact_to_gate = nm(rules["column_pitch"])
        self.stacked = nm(rules["stack_pitch"])
        self.contact_reach = nm(rules["Cnt.a"] / 2 + rules["Cnt.c"])
        self.strip_space = nm(rules["Act.b"])
        self.bottom_margin = nm(rules["Act.b"] / 2)
        self.top_margin = max(nm(rules["NW.c"]), nm(rules["Act.b"] / 2))
        self.unit = nm(rules["unit_width"])
        self.site = nm(template.site_width)
        self.max_finger_units = template.max_finger_units
        self.nmos_bottom = nm(template.nmos_bottom)
        self.pmos_top = nm(template.pmos_top)

    def margin(self, side):
        return self.bottom_margin if side == "bottom" else self.top_margin


# folding

def fold(devices, pitches, finger_units=None):
    fingers = []
    for device in devices:
        count = math.ceil(device.units / (finger_units or pitches.max_finger_units))
        width = device.units * pitches.unit / count
        if width != int(width) or int(width) % 5:
            raise PlacementError(f"{device.name}: {device.units} units do not fold into {count} fingers "
                                 "on the 5 nm grid")
        for index in range(count):
            left, right = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
            fingers.append(Finger(device.name, device.kind, left, device.gate, right, int(width)))
    return fingers


# euler trails

def odd_nets(fingers):
    degree = {}
    for finger in fingers:
        degree[finger.left] = degree.get(finger.left, 0) + 1
        degree[finger.right] = degree.get(finger.right, 0) + 1
    return sorted(net for net, count in degree.items() if count % 2)


def least_trails(fingers):
    """The fewest diffusion strips that can hold the fingers: half the nets of odd degree in each
    connected part, and one for a part with none."""
    parts = _components(fingers)
    return sum(max(1, len(odd_nets(part)) // 2) for part in parts)


def _components(fingers):
    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for finger in fingers:
        parent[find(finger.left)] = find(finger.right)
    groups = {}
    for finger in fingers:
        groups.setdefault(find(finger.left), []).append(finger)
    return list(groups.values())


def trails(fingers, limit=200, budget=200000):
    """Decompositions of a row's fingers into the fewest diffusion strips, each an Euler trail.

    The search is exhaustive within the budget of steps, so small networks get every decomposition
    and large ones the first found in a fixed order.
    """
    if not fingers:
        return [[]]
    target = least_trails(fingers)
    results, seen = [], set()
    steps = [budget]

    def extend(remaining, current, done):
        if steps[0] <= 0 or len(results) >= limit:
            return
        steps[0] -= 1
        if current:
            tail = current[-1].right
            moves = [(index, oriented) for index, edge in enumerate(remaining)
                     for oriented in _orientations(edge) if oriented.left == tail]
            if moves:
                for index, oriented in moves:
                    extend(remaining[:index] + remaining[index + 1:], current + [oriented], done)
                return
            done = done + [current]
            if len(done) >= target and remaining:
                return
        if not remaining:
            key = _key(done)
            if key not in seen:
                seen.add(key)
                results.append(done)
            return

        # a new strip starts on a net of odd degree where there is one
        odd = set(odd_nets(remaining))
        for index, edge in enumerate(remaining):
            for oriented in _orientations(edge):
                if odd and oriented.left not in odd:
                    continue
                extend(remaining[:index] + remaining[index + 1:], [oriented], done)

    extend(list(fingers), [], [])
    if not results:
        raise PlacementError(f"no decomposition into {target} strips found within the search budget")
    return results


def _orientations(finger):
    flipped = finger.flipped()
    return [finger] if flipped == finger else [finger, flipped]


def _key(strips):
    canonical = []
    for strip in strips:
        forward = tuple((f.device, f.left, f.right) for f in strip)
        backward = tuple((f.device, f.right, f.left) for f in reversed(strip))
        canonical.append(min(forward, backward))
    return tuple(sorted(canonical))


def orders(strips, limit):
    """Orders and flips of a row's strips, the given order first."""
    count = 0
    for permutation in itertools.permutations(strips):
        for flips in itertools.product((False, True), repeat=len(permutation)):
            yield [[f.flipped() for f in reversed(s)] if flip else list(s) for s, flip in zip(permutation, flips)]
            count += 1
            if count >= limit:
                return


# positions along a row

def floating_nets(cell, fingers):
    """Inner nets that only join two finger ends, which need no contact when those two fingers
    sit side by side on one strip."""
    ports = {port.name for port in cell.ports}
    gates = {device.gate for device in cell.devices}
    ends = {}
    for finger in fingers:
        for net in (finger.left, finger.right):
            ends[net] = ends.get(net, 0) + 1
    return {net for net, count in ends.items()
            if count == 2 and net not in ports and net not in SUPPLIES and net not in gates}


def lay_strip(side, fingers, start, pitches, floating):
    """Node and gate positions of one strip whose first contact sits at start."""
    nodes = [_node(side, fingers[0].left, start, True, fingers[0].width, pitches)]
    gates = []
    for index, finger in enumerate(fingers):
        after = fingers[index + 1] if index + 1 < len(fingers) else None
        gate_x = nodes[-1].x + _reach(nodes[-1].contacted, pitches)
        gates.append(Gate(finger.gate, gate_x, *_band(side, finger.width, pitches), finger.device))
        contacted = after is None or finger.right not in floating
        width = min(finger.width, after.width) if after else finger.width
        nodes.append(_node(side, finger.right, gate_x + _reach(contacted, pitches), contacted, width, pitches))
    return Strip(side, list(fingers), nodes, gates)


def _reach(contacted, pitches):
    # a gate sits a contact pitch from a contacted node, and half the stacked pitch from a bare one
    return pitches.contact_to_gate if contacted else pitches.stacked // 2


def _node(side, net, x, contacted, width, pitches):
    return Node(net, x, contacted, *_band(side, width, pitches))


def _band(side, width, pitches):
    if side == "bottom":
        return pitches.nmos_bottom, pitches.nmos_bottom + width
    return pitches.pmos_top - width, pitches.pmos_top


def lay_row(side, order, pitches, floating, starts=None):
    """Strips of a row laid left to right, packed from the side margin unless starts are given."""
    strips, x = [], pitches.margin(side) + pitches.contact_reach
    for index, fingers in enumerate(order):
        if starts is not None:
            x = starts[index]
        strip = lay_strip(side, fingers, x, pitches, floating)
        strips.append(strip)
        x = strip.right + 2 * pitches.contact_reach + pitches.strip_space
    return strips


def row_extent(side, strips, pitches):
    if not strips:
        return 0
    return strips[-1].right + pitches.contact_reach + pitches.margin(side)


def cell_width(rows, pitches, least_sites=0):
    extent = max(row_extent(side, strips, pitches) for side, strips in rows.items())
    sites = max(math.ceil(extent / pitches.site), least_sites, 1)
    return sites * pitches.site


# scoring

def spans(rows):
    """Each net's terminals by row, as lists of x."""
    found = {}
    for side, strips in rows.items():
        for strip in strips:
            for node in strip.nodes:
                if node.contacted:
                    found.setdefault(node.net, {}).setdefault(side, []).append(node.x)
            for gate in strip.gates:
                found.setdefault(gate.net, {}).setdefault(side, []).append(gate.x)
    return found


def wire_estimate(rows, weights, crossing):
    """Weighted half-perimeter of every net with more than one terminal, plus a fixed cost for a net
    that must cross the channel, plus the crossing cost for each net over the busiest column."""
    total = 0.0
    intervals = []
    for net, sides in spans(rows).items():
        if net in SUPPLIES and len(sides) == 1:
            continue
        xs = [x for positions in sides.values() for x in positions]
        length = max(xs) - min(xs)
        if len(sides) == 2:
            length += crossing
        total += weights.get(net, 1.0) * length
        intervals.append((min(xs), max(xs)))
    return total + crossing * density(intervals)


def density(intervals):
    """The most intervals that share one point."""
    events = sorted([(low, -1) for low, _ in intervals] + [(high, 1) for _, high in intervals])
    held = most = 0
    for _, change in events:
        held -= change
        most = max(most, held)
    return most


def top_starts(order, bottom, width, pitches, floating, limit):
    """Starting contacts of the top row's strips, each strip's nets brought over their bottom
    terminals where the strips keep apart and inside the cell."""
    targets = spans({"bottom": bottom})
    low_bound = pitches.top_margin + pitches.contact_reach
    candidates = []
    for fingers in order:
        probe = lay_strip("top", fingers, 0, pitches, floating)
        offsets = set()
        for node in probe.nodes + probe.gates:
            for x in targets.get(node.net, {}).get("bottom", []):
                offsets.add(x - node.x)
        offsets.add(low_bound)
        length = probe.right
        high_bound = width - pitches.top_margin - pitches.contact_reach - length
        candidates.append((length, sorted(o for o in offsets if low_bound <= o <= high_bound)
                           or ([low_bound] if high_bound >= low_bound else [])))
    found = []

    def place(index, floor, starts):
        if len(found) >= limit:
            return
        if index == len(order):
            found.append(list(starts))
            return
        length, options = candidates[index]
        for start in options:
            if start >= floor:
                place(index + 1, start + length + 2 * pitches.contact_reach + pitches.strip_space, starts + [start])
        if not any(start >= floor for start in options):
            high_bound = width - pitches.top_margin - pitches.contact_reach - length
            if floor <= high_bound:
                place(index + 1, floor + length + 2 * pitches.contact_reach + pitches.strip_space, starts + [floor])

    place(0, low_bound, [])
    return found


# paired placement

def complementary(cell):
    """Whether every gate net drives nMOS and pMOS alike, as in a static CMOS gate."""
    ngates = {d.gate for d in cell.devices if d.kind == "nmos"}
    pgates = {d.gate for d in cell.devices if d.kind == "pmos"}
    return bool(ngates) and ngates == pgates


def paired_fold(cell, pitches, finger_units=None):
    """Fingers of both rows, with as many nMOS as pMOS fingers on every gate net, so that the rows
    can stand gate over gate. None where a device would need a finger narrower than a unit."""
    limit = finger_units or pitches.max_finger_units
    counts = {d.name + d.kind: math.ceil(d.units / limit) for d in cell.devices}
    for gate in sorted({d.gate for d in cell.devices}):
        sides = {kind: [d for d in cell.devices if d.gate == gate and d.kind == kind] for kind in ("nmos", "pmos")}
        while True:
            totals = {kind: sum(counts[d.name + d.kind] for d in devices) for kind, devices in sides.items()}
            if totals["nmos"] == totals["pmos"]:
                break
            fewer = min(totals, key=totals.get)
            splittable = [d for d in sides[fewer] if d.units / (counts[d.name + d.kind] + 1) >= 1]
            if not splittable:
                return None
            widest = max(splittable, key=lambda d: (d.units / counts[d.name + d.kind], d.name))
            counts[widest.name + widest.kind] += 1
    fingers = {"nmos": [], "pmos": []}
    for device in cell.devices:
        count = counts[device.name + device.kind]
        width = device.units * pitches.unit / count
        if width != int(width) or int(width) % 5:
            return None
        for index in range(count):
            left, right = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
            fingers[device.kind].append(Finger(device.name, device.kind, left, device.gate, right, int(width)))
    return fingers["nmos"], fingers["pmos"]


def matched_top(order, pfingers, budget=20000):
    """pMOS strips whose gates stand over the nMOS strips' gates one for one, with a break in the top
    row only where the bottom row breaks, or None."""
    steps = [budget]
    shape = [[f.gate for f in strip] for strip in order]

    def extend(strip_index, position, remaining, current, done):
        steps[0] -= 1
        if steps[0] < 0:
            return None
        if strip_index == len(shape):
            return done if not remaining else None
        if position == len(shape[strip_index]):
            return extend(strip_index + 1, 0, remaining, [], done + [current])
        gate = shape[strip_index][position]
        for index, finger in enumerate(remaining):
            if finger.gate != gate:
                continue
            for oriented in _orientations(finger):
                if current and oriented.left != current[-1].right:
                    continue
                found = extend(strip_index, position + 1, remaining[:index] + remaining[index + 1:],
                               current + [oriented], done)
                if found is not None:
                    return found
        return None

    return extend(0, 0, list(pfingers), [], [])


def paired_placements(cell, pitches, weights, crossing, least_sites, extra_sites, finger_units, trail_limit,
                      bottom_orders):
    """Placements of a static CMOS cell whose nMOS and pMOS of one gate share a poly column."""
    folded = paired_fold(cell, pitches, finger_units)
    if folded is None:
        return []
    nfingers, pfingers = folded
    floating = floating_nets(cell, nfingers + pfingers)
    start = max(pitches.bottom_margin, pitches.top_margin) + pitches.contact_reach
    found = []
    for decomposition in trails(nfingers, trail_limit):
        for order in orders(decomposition, bottom_orders):
            top_order = matched_top(order, pfingers)
            if top_order is None:
                continue
            bottom = lay_row("bottom", order, pitches, floating, _starts(order, start, pitches, floating))
            top = lay_row("top", top_order, pitches, floating, [strip.left for strip in bottom])
            if [g.x for s in top for g in s.gates] != [g.x for s in bottom for g in s.gates]:
                continue
            rows = {"bottom": bottom, "top": top}
            width = cell_width(rows, pitches, least_sites) + extra_sites * pitches.site
            found.append((width, wire_estimate(rows, weights, crossing), len(found), rows))
    return found


def _starts(order, start, pitches, floating):
    starts, x = [], start
    for fingers in order:
        starts.append(x)
        x = lay_strip("bottom", fingers, x, pitches, floating).right + 2 * pitches.contact_reach + pitches.strip_space
    return starts


def placements(cell, pitches, weights, crossing, keep=6, least_sites=0, extra_sites=0, finger_units=None,
               paired=False, trail_limit=60, bottom_orders=400, top_orders=48, top_places=60):
    """The best placements of a cell's devices by estimated wiring, narrowest first. Paired placements
    stand each nMOS gate under the pMOS gate of the same net, as in a static CMOS gate."""
    if paired:
        if not complementary(cell):
            raise PlacementError(f"{cell.name}: not every gate drives both rows")
        found = paired_placements(cell, pitches, weights, crossing, least_sites, extra_sites, finger_units,
                                  trail_limit, bottom_orders)
        if not found:
            raise PlacementError(f"{cell.name}: no paired placement fits")
        least = min(item[0] for item in found)
        found = sorted(item for item in found if item[0] == least)
        return [Placement(rows, width, score) for width, score, _, rows in found[:keep]]

    nfingers = fold([d for d in cell.devices if d.kind == "nmos"], pitches, finger_units)
    pfingers = fold([d for d in cell.devices if d.kind == "pmos"], pitches, finger_units)
    floating = floating_nets(cell, nfingers + pfingers)
    ndecompositions = trails(nfingers, trail_limit)
    pdecompositions = trails(pfingers, trail_limit)

    bottoms = []
    for decomposition in ndecompositions:
        for order in orders(decomposition, bottom_orders):
            bottoms.append(lay_row("bottom", order, pitches, floating))
    if not bottoms:
        bottoms = [[]]
    least = min(row_extent("bottom", row, pitches) for row in bottoms)
    bottoms = [row for row in bottoms if row_extent("bottom", row, pitches) == least]

    # bottom rows by their own wiring, then the top row over the best of them
    bottoms.sort(key=lambda row: wire_estimate({"bottom": row}, weights, 0))
    packed_top = lay_row("top", pdecompositions[0], pitches, floating) if pfingers else []
    scored = []
    for bottom in bottoms[:max(keep * 4, 24)]:
        width = cell_width({"bottom": bottom, "top": packed_top}, pitches, least_sites) + extra_sites * pitches.site
        for decomposition in pdecompositions:
            for order in orders(decomposition, top_orders):
                for starts in top_starts(order, bottom, width, pitches, floating, top_places):
                    top = lay_row("top", order, pitches, floating, starts)
                    rows = {"bottom": bottom, "top": top}
                    if cell_width(rows, pitches, least_sites) > width:
                        continue
                    scored.append((wire_estimate(rows, weights, crossing), len(scored), rows, width))
    if not scored:
        raise PlacementError(f"{cell.name}: no placement fits")
    scored.sort(key=lambda item: (item[3], item[0], item[1]))
    best, seen = [], set()
    for score, _, rows, width in scored:
        key = tuple((side, tuple((s.left, tuple((f.device, f.left) for f in s.fingers)) for s in strips))
                    for side, strips in sorted(rows.items()))
        if key in seen:
            continue
        seen.add(key)
        best.append(Placement(rows, width, score))
        if len(best) >= keep:
            break
    return best
