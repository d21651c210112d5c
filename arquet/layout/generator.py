import itertools
from decimal import Decimal, ROUND_CEILING

from arquet.circuit import SUPPLIES
from arquet.layout.channel import Channel, RoutingError
from arquet.layout.drawing import DrawingError, draw_cell
from arquet.layout.placement import Pitches, PlacementError, complementary, placements

CANDIDATES = 6
EXTRA_SITES = 3
OUTPUT_WEIGHT = 2.0
PASS_WEIGHT = 2.5
SUPPLY_WEIGHT = 0.5


class LayoutError(Exception):
    pass


def snap_up(value, step=0.005):
    steps = (Decimal(str(value)) / Decimal(str(step))).to_integral_value(rounding=ROUND_CEILING)
    return float(steps * Decimal(str(step)))


class RowGenerator:
    """Places a cell's devices in two rows, routes the channel between them and draws the result."""

    def __init__(self, rules, template, candidates=CANDIDATES):
        self.rules = rules
        self.template = template
        self.pitches = Pitches(rules, template)
        self.candidates = candidates

    def weights(self, cell):
        """Each net's share of the wiring cost: a net that carries data through diffusion, as a
        pass tree's inner nodes, its data inputs and its outputs do, weighs more than one that
        only drives gates, and the supplies weigh least."""
        gates = {device.gate for device in cell.devices}
        diffusion = {net for device in cell.devices for net in device.diffusion}
        weights = {}
        for net in diffusion | gates:
            if net in SUPPLIES:
                weights[net] = SUPPLY_WEIGHT
            elif net in cell.outputs:
                weights[net] = OUTPUT_WEIGHT
            elif net in diffusion and net not in gates:
                weights[net] = PASS_WEIGHT
            else:
                weights[net] = 1.0
        return weights

    def crossing(self):
        return round((self.template.pmos_top - self.template.nmos_bottom) * 1000)

    def routed(self, cell):
        """Routed placements at the least width that routes, cheapest wiring first, as
        (placement, channel, routes)."""
        weights = self.weights(cell)
        failures = []

        # narrower fingers leave more of the channel to route in, at the cost of width
        widest = self.template.max_finger_units
        tries = [(units, extra) for units in range(widest, 0, -1) for extra in range(EXTRA_SITES + 1 if units == 1 else 2)]
        styles = (False, True) if complementary(cell) else (False,)
        for units, extra in tries:
            options = []
            for paired in styles:
                try:
                    found = placements(cell, self.pitches, weights, self.crossing(), keep=self.candidates,
                                       least_sites=len(cell.signal_ports), extra_sites=extra,
                                       finger_units=units, paired=paired)
                except PlacementError as error:
                    if units == widest and not paired:
                        raise LayoutError(f"{cell.name}: {error}") from None
                    failures.append(str(error))
                    continue
                options += [(paired, placement) for placement in found]

            # the narrowest first, and at one width Metal2 along the tracks only where Metal1 fails and
            # gate over gate only where the free placement fails, since the long poly of a paired gate
            # loads its input more
            for width in sorted({placement.width for _, placement in options}):
                for across, paired in itertools.product((False, True), styles):
                    found = []
                    for order, (style, placement) in enumerate(options):
                        if placement.width != width or style != paired:
                            continue
                        try:
                            channel = Channel(placement, cell, self.rules, self.template, weights, across)
                            routes = channel.route()
                        except RoutingError as error:
                            failures.append(str(error))
                            continue
                        cost = sum(weights.get(net, 1.0) * length for net, length in channel.wiring(routes).items())
                        found.append((cost, order, placement, channel, routes))
                    found.sort(key=lambda item: item[:2])
                    for _, _, placement, channel, routes in found:
                        yield placement, channel, routes
        reasons = sorted(set(failures))[:3]
        raise LayoutError(f"{cell.name}: no placement routes in the template ({'; '.join(reasons) or 'none'})")

    def draw(self, cell):
        failures = []
        try:
            for placement, channel, routes in self.routed(cell):
                try:
                    return draw_cell(cell, placement, channel, routes, self.template)
                except DrawingError as error:
                    failures.append(str(error))
        except LayoutError as error:
            if failures:
                raise LayoutError(f"{error}; {failures[0]}") from None
            raise
