import pytest

from arquet.cells import CELLS
from arquet.layout.access import AccessError, landings
from arquet.layout.channel import Channel, Route
from arquet.layout.generator import RowGenerator
from arquet.layout.geometry import Rect
from arquet.rules import RuleTable
from arquet.template import Template


@pytest.fixture(scope="module")
def routed():
    rules = RuleTable.load()
    template = Template.load(rules)
    generator = RowGenerator(rules, template)
    cell = CELLS["arq_merge_dcvspg_1"]()
    placement, channel, routes = next(generator.routed(cell))
    return cell, channel, routes, template


def test_every_pin_lands_on_its_own_metal2_track(routed):
    cell, channel, routes, template = routed
    found = landings(channel, routes)
    assert sorted(found) == sorted(cell.signal_ports)
    columns = [x for x, _ in found.values()]
    assert len(set(columns)) == len(columns)
    for x, y in found.values():
        assert x in channel.track_columns
        track = y / channel.level_y[channel.levels[0]] * channel.levels[0]
        assert template.is_signal_track(round(track))


def test_no_metal2_of_another_net_lies_over_a_pins_track(routed):
    _, channel, routes, _ = routed
    found = landings(channel, routes)
    r = channel.r
    for net, route in routes.items():
        for edge in route.edges:
            for index in edge.elements:
                element = channel.elements[index]
                if element.kind in ("band", "landing"):
                    continue
                for rect in element.rects:
                    if rect.layer != "Metal2":
                        continue
                    for pin, (x, y) in found.items():
                        if pin == net:
                            continue
                        assert rect.x1 <= x - r.m2_half or rect.x0 >= x + r.m2_half, (net, pin)
                        pad = Rect("Metal2", x - r.m2_half, y - r.m2_pad_long, x + r.m2_half, y + r.m2_pad_long)
                        assert rect.distance(pad) >= r.spacing("Metal2", "Metal2"), (net, pin)


def test_a_pin_without_a_landing_fails(routed):
    _, channel, routes, _ = routed
    broken = dict(routes)
    broken["GO"] = Route("GO", routes["GO"].edges, None)
    with pytest.raises(AccessError, match="pin GO has no Via1 landing"):
        landings(channel, broken)
    missing = {net: route for net, route in routes.items() if net != "PI"}
    with pytest.raises(AccessError, match="pin PI"):
        landings(channel, missing)
