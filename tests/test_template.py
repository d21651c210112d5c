import pytest

from arquet import ROOT
from arquet.rules import RuleTable
from arquet.template import Template, TemplateError

COMMITTED = ROOT / "template" / "arquet12t.toml"


@pytest.fixture(scope="module")
def rules():
    return RuleTable.load()


def variant(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text, old
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_template_loads(rules):
    template = Template.load(rules)
    assert template.height == pytest.approx(5.04)
    assert template.site_width == pytest.approx(0.48)
    assert template.signal_tracks == (2, 10)
    assert template.track_y(10) == pytest.approx(4.2)


@pytest.mark.parametrize("old, past, at, message", [
    ("bottom = 3.35\ntop = \"edge\"", "bottom = 3.355\ntop = \"edge\"", "bottom = 3.35\ntop = \"edge\"", "NW.c"),
    ("[psd]\nbottom = 3.35", "[psd]\nbottom = 3.365", "[psd]\nbottom = 3.36", "pSD.i"),
    ("nmos_bottom = 0.48", "nmos_bottom = 0.475", "nmos_bottom = 0.48", "pSD.j"),
    ("top = 4.86", "top = 4.865", "top = 4.86", "pSD.d1"),
])
def test_edge_just_past_its_rule_fails(rules, tmp_path, old, past, at, message):
    with pytest.raises(TemplateError, match=message):
        Template.load(rules, variant(tmp_path, old, past))
    Template.load(rules, variant(tmp_path, old, at))


def test_signal_track_beside_rail_fails(rules, tmp_path):
    with pytest.raises(TemplateError, match="signal track 1 is closer than M1.e"):
        Template.load(rules, variant(tmp_path, "signal = [2, 10]", "signal = [1, 10]"))
    with pytest.raises(TemplateError, match="signal track 11 is closer than M1.e"):
        Template.load(rules, variant(tmp_path, "signal = [2, 10]", "signal = [2, 11]"))


def test_missing_reason_fails(rules, tmp_path):
    text = COMMITTED.read_text()
    start = text.index("[bias]")
    reason = text.index("reason", start)
    end = text.index("\n", reason)
    path = tmp_path / "template.toml"
    path.write_text(text[:reason] + text[end + 1:])
    with pytest.raises(TemplateError, match=r"\[bias\] gives no reason"):
        Template.load(rules, path)


def test_garbled_value_fails(rules, tmp_path):
    with pytest.raises(TemplateError, match="nmos_bottom"):
        Template.load(rules, variant(tmp_path, "nmos_bottom = 0.48", "nmos_bottom = true"))


def test_unknown_rule_name_fails(rules, tmp_path):
    with pytest.raises(TemplateError, match="rail_wide"):
        Template.load(rules, variant(tmp_path, 'width = "rail_width"', 'width = "rail_wide"'))


def test_missing_or_broken_file_fails(rules, tmp_path):
    with pytest.raises(TemplateError, match="no such template"):
        Template.load(rules, tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[site\nname = 1")
    with pytest.raises(TemplateError, match="not TOML"):
        Template.load(rules, broken)
