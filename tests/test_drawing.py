import klayout.db as kdb
import pytest

from arquet.layout.channel import Rules
from arquet.layout.drawing import DrawingError, fill_gaps, meet_area
from arquet.layout.shapes import CellLayout
from arquet.rules import RuleTable
from arquet.template import Template


@pytest.fixture(scope="module")
def setting():
    rules = RuleTable.load()
    template = Template.load(rules)
    return Rules(rules, template), template


def metal1(layout, net):
    return sorted((s.x0, s.y0, s.x1, s.y1) for s in layout.shapes if s.layer == "Metal1" and s.net == net)


@pytest.mark.parametrize("gap, filled", [(0.1, True), (0.175, True), (0.18, False), (0.3, False)])
def test_gap_between_pieces_of_one_net(setting, gap, filled):
    rules, _ = setting
    layout = CellLayout("probe", 4.8, 5.04)
    layout.add("Metal1", 1.0, 2.0, 1.16, 3.0, "A")
    layout.add("Metal1", 1.16 + gap, 2.0, 1.32 + gap, 3.0, "A")
    fill_gaps(layout, rules)
    assert (len(layout.shapes) == 3) is filled
    if filled:
        assert (1.16, 2.0, round(1.16 + gap, 3), 3.0) in metal1(layout, "A")


def test_notch_beside_a_pad_is_filled(setting):
    rules, _ = setting
    layout = CellLayout("probe", 4.8, 5.04)
    layout.add("Metal1", 0.095, 1.155, 0.385, 1.365, "A")
    layout.add("Metal1", 0.16, 1.18, 0.59, 1.34, "A")
    layout.add("Metal1", 0.43, 1.18, 0.59, 1.8, "A")
    fill_gaps(layout, rules)
    assert (0.385, 1.34, 0.43, 1.365) in metal1(layout, "A")


def test_gap_between_two_nets_is_left(setting):
    rules, _ = setting
    layout = CellLayout("probe", 4.8, 5.04)
    layout.add("Metal1", 1.0, 2.0, 1.16, 3.0, "A")
    layout.add("Metal1", 1.26, 2.0, 1.42, 3.0, "B")
    fill_gaps(layout, rules)
    assert len(layout.shapes) == 2


def test_small_piece_grows_to_the_metal1_area(setting):
    rules, template = setting
    layout = CellLayout("probe", 4.8, template.height)
    layout.add("Metal1", 2.0, 2.02, 2.26, 2.18, "A")
    meet_area(layout, rules, template)
    region = kdb.Region([kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
                         for x0, y0, x1, y1 in metal1(layout, "A")]).merged()
    assert region.count() == 1
    assert rules.m1_area <= region.area() < rules.m1_area + 5 * 160


def test_piece_at_the_metal1_area_is_left(setting):
    rules, template = setting
    layout = CellLayout("probe", 4.8, template.height)
    layout.add("Metal1", 2.0, 2.02, 2.6, 2.18, "A")
    meet_area(layout, rules, template)
    assert len(layout.shapes) == 1


def test_small_piece_boxed_in_fails(setting):
    rules, template = setting
    layout = CellLayout("probe", 4.8, template.height)
    layout.add("Metal1", 2.0, 2.02, 2.26, 2.18, "A")
    layout.add("Metal1", 1.6, 1.0, 1.76, 3.0, "B")
    layout.add("Metal1", 2.5, 1.0, 2.66, 3.0, "C")
    with pytest.raises(DrawingError, match="Metal1 of A .* below M1.d"):
        meet_area(layout, rules, template)


def test_corners_that_meet_across_a_diagonal_are_joined(setting):
    rules, _ = setting
    layout = CellLayout("probe", 4.8, 5.04)
    layout.add("Metal2", 0.62, 0.69, 0.82, 3.09, "S")
    layout.add("Metal2", 0.36, 3.21, 0.56, 4.35, "S")
    fill_gaps(layout, rules)
    region = kdb.Region([kdb.Box(round(s.x0 * 1000), round(s.y0 * 1000), round(s.x1 * 1000), round(s.y1 * 1000))
                         for s in layout.shapes]).merged()
    assert region.count() == 1
    assert region.space_check(rules.spacing("Metal2", "Metal2")).is_empty()


def test_fill_that_would_come_near_another_net_fails(setting):
    rules, _ = setting
    layout = CellLayout("probe", 4.8, 5.04)
    layout.add("Metal1", 1.0, 1.0, 1.16, 2.0, "A")
    layout.add("Metal1", 1.2, 2.1, 1.36, 3.0, "A")
    layout.add("Metal1", 1.34, 1.5, 1.5, 1.92, "B")
    with pytest.raises(DrawingError, match="Metal1 of A comes within 180 nm of another net"):
        fill_gaps(layout, rules)
