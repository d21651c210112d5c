import pytest

from arquet.cells import CELLS
from arquet.layout.channel import BLOCKED, Channel, Element, RoutingError, Rules
from arquet.layout.geometry import Rect
from arquet.layout.generator import RowGenerator
from arquet.layout.placement import placements
from arquet.rules import RuleTable
from arquet.template import Template

from test_placement import nand2


@pytest.fixture(scope="module")
def rules():
    return RuleTable.load()


@pytest.fixture(scope="module")
def template(rules):
    return Template.load(rules)


@pytest.fixture(scope="module")
def generator(rules, template):
    return RowGenerator(rules, template)


def first_placement(generator, cell):
    weights = generator.weights(cell)
    return placements(cell, generator.pitches, weights, generator.crossing(), keep=1,
                      least_sites=len(cell.signal_ports))[0]


@pytest.fixture(scope="module")
def drbuf(generator, rules, template):
    cell = CELLS["arq_drbuf_1"]()
    channel = Channel(first_placement(generator, cell), cell, rules, template, generator.weights(cell))
    return cell, channel, channel.route()


# geometry of the rules

def test_pads_and_spacings_come_from_the_rule_table(rules, template):
    r = Rules(rules, template)
    assert (r.via_pad_long, r.via_pad_short) == (145, 105)
    assert r.spacing("Metal1", "Metal1") == 180 and r.spacing("Metal1", "Rail") == 220
    assert r.spacing("Cont", "Activ") == r.spacing("Activ", "Cont") == 140

    # a jump of one track holds the Metal2 area with its pads alone
    assert (420 + 2 * r.m2_pad_long) * 2 * r.m2_half >= r.m2_area


@pytest.mark.parametrize("gap, clash", [(175, True), (180, False), (185, False)])
def test_metal1_conflicts_just_inside_the_spacing(drbuf, gap, clash):
    _, channel, _ = drbuf
    first = Element((Rect("Metal1", 0, 0, 160, 1000),))
    second = Element((Rect("Metal1", 160 + gap, 0, 320 + gap, 1000),))
    assert channel.close(first, second) is clash
    assert channel.close(second, first) is clash


def test_corners_are_measured_across_the_diagonal(drbuf):
    _, channel, _ = drbuf
    first = Element((Rect("Metal1", 0, 0, 160, 160),))
    assert channel.close(first, Element((Rect("Metal1", 288, 288, 448, 448),))) is False
    assert channel.close(first, Element((Rect("Metal1", 285, 285, 445, 445),))) is True


def test_a_gate_runs_on_out_of_its_own_diffusion_only(drbuf):
    _, channel, _ = drbuf
    activ = Element((Rect("Activ", 0, 480, 600, 780),), BLOCKED, True, "activ", 300)
    own = Element((Rect("GatPoly", 235, 780, 365, 1200),), kind="poly", column=300)
    other = Element((Rect("GatPoly", 235, 780, 365, 1200),), kind="poly", column=810)
    assert channel.close(own, activ) is False
    assert channel.close(other, activ) is True


@pytest.mark.parametrize("width, count", [(300, 1), (600, 1), (900, 2)])
def test_contacts_across_a_finger(drbuf, width, count):
    _, channel, _ = drbuf
    rows = channel.contact_rows(480, 480 + width)
    assert len(rows) == count
    assert rows[0] - 480 >= 70 and 480 + width - (rows[-1] + 160) >= 70


# routing

def test_every_net_reaches_every_terminal(drbuf):
    cell, channel, routes = drbuf
    for net, route in routes.items():
        joined = {("Rail", net)} if net in ("VDD", "VSS") else set()
        for edge in route.edges:
            if edge.end[0] != "Access":
                joined |= {edge.start, edge.end}
        assert set(channel.terminals.get(net, [])) <= joined, net
    assert set(cell.signal_ports) <= set(routes)


def test_routed_nets_do_not_clash(drbuf):
    _, channel, routes = drbuf
    taken = {}
    for net, route in routes.items():
        for edge in route.edges:
            for element in edge.elements:
                taken.setdefault(element, set()).add(net)
    for element, nets in taken.items():
        for other in channel.conflict[element] | {element}:
            assert taken.get(other, set()) - nets == set() or taken.get(other) == nets, (element, other)


def test_no_route_passes_a_shape_of_another_net(drbuf):
    _, channel, routes = drbuf
    for net, route in routes.items():
        for edge in route.edges:
            for element in edge.elements:
                assert channel.barred[element] <= {net}, (net, edge.start, edge.end)


def test_poly_carries_only_its_own_gates(drbuf):
    _, channel, routes = drbuf
    for net, route in routes.items():
        for edge in route.edges:
            for node in (edge.start, edge.end):
                if node[0] == "GatPoly":
                    assert net in channel.gate_nets[node[2]]


def test_stacked_gates_get_contacts_pushed_apart(generator, rules, template):
    cell = nand2()
    channel = Channel(first_placement(generator, cell), cell, rules, template)
    shifted = {x: sorted(variants) for x, variants in channel.contact_columns.items() if len(variants) > 1}
    assert len(shifted) == 2
    (left, left_variants), (right, right_variants) = sorted(shifted.items())
    assert left_variants[0] < left and right_variants[-1] > right
    channel.route()


def test_too_few_passes_fail_with_the_clashing_nets(generator, rules, template):
    cell = CELLS["arq_merge_dcvspg_1"]()
    channel = Channel(first_placement(generator, cell), cell, rules, template, generator.weights(cell))
    with pytest.raises(RoutingError, match="still clash after 1 passes"):
        channel.route(iterations=1)


def test_routing_is_deterministic(generator, rules, template):
    cell = CELLS["arq_pg_dcvspg_1"]()
    placement = first_placement(generator, cell)
    first = Channel(placement, cell, rules, template, generator.weights(cell)).route()
    second = Channel(placement, cell, rules, template, generator.weights(cell)).route()
    assert {net: [(e.start, e.end) for e in r.edges] for net, r in first.items()} == \
        {net: [(e.start, e.end) for e in r.edges] for net, r in second.items()}


def metal2_along_tracks(channel):
    return [edge for edges in channel.edges.values() for edge in edges
            if edge.start[0] == edge.end[0] == "Metal2" and edge.start[1] == edge.end[1]]


def test_metal2_runs_along_a_track_only_when_offered(drbuf, rules, template, generator):
    cell, channel, _ = drbuf
    assert not metal2_along_tracks(channel)
    offered = Channel(channel.placement, cell, rules, template, generator.weights(cell), across=True)
    found = metal2_along_tracks(offered)
    assert found and all(edge.cost >= 3 * abs(edge.end[2] - edge.start[2]) for edge in found)
