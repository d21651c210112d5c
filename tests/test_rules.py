import os
import re
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from arquet.rules import (
    DEFAULT_PATH,
    REQUIRED_DESIGN,
    REQUIRED_KIT,
    RuleError,
    RuleTable,
    check,
    main_check,
)

TABLE = DEFAULT_PATH.read_text(encoding="utf-8")


def entry_value(key, name):
    match = re.search(rf'{key} = "{re.escape(name)}"\nvalue = (\S+)\n', TABLE)
    assert match, f"{name} has no value line in the committed table"
    return match


def set_value(key, name, value):
    match = entry_value(key, name)
    return (match.group(0), match.group(0).replace(f"value = {match.group(1)}", f"value = {value}"))


def without_entry(kind, key, name):
    match = re.search(rf'\[\[{kind}\]\]\n{key} = "{re.escape(name)}"\n(?:.+\n)+', TABLE)
    assert match, f"{name} has no entry in the committed table"
    return (match.group(0), "")


def variant(tmp_path, *swaps):
    text = TABLE
    for old, new in swaps:
        assert text.count(old) == 1, f"{old!r} is not unique in the committed table"
        text = text.replace(old, new)
    path = tmp_path / "variant.toml"
    path.write_text(text, encoding="utf-8")
    return path


# committed table

def test_committed_table_passes(capsys):
    assert check(DEFAULT_PATH) == []
    assert main_check() == 0
    assert capsys.readouterr().out == "rules: PASS\n"


def test_lookup():
    table = RuleTable.load()
    assert table["Cnt.a"] == 0.16
    assert table["unit_width"] == 0.30
    assert table["tap_distance"] == 36
    assert "M1.e" in table and "rail_width" in table
    assert "M1.zz" not in table
    assert table.layers("Cnt.c") == ["Activ", "Cont"]
    assert all(name in table for name in REQUIRED_KIT + REQUIRED_DESIGN)


@pytest.mark.parametrize("call", [
    lambda table: table["M1.zz"],
    lambda table: table.layers("M1.zz"),
])
def test_unknown_name_raises(call):
    with pytest.raises(RuleError, match=r"M1\.zz"):
        call(RuleTable.load())


def test_design_value_has_no_layers():
    with pytest.raises(RuleError, match="unit_width"):
        RuleTable.load().layers("unit_width")


# kit values against the layout rules document

@pytest.fixture(scope="module")
def document_rows():
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    pdf = Path(kit) / "ihp-sg13g2" / "libs.doc" / "doc" / "SG13G2_os_layout_rules.pdf"
    text = subprocess.run(
        ["pdftotext", "-layout", str(pdf), "-"], capture_output=True, text=True, check=True
    ).stdout

    # chapter 8 repeats some rules with DigiBnd values, so the rows stop there
    digital = re.search(r"^8 Rules of Digital Design\s*$", text, re.M)
    assert digital, "chapter 8 heading not found in the layout rules document"
    return text[: digital.start()]


@pytest.mark.parametrize("rule", REQUIRED_KIT)
def test_kit_value_matches_document(rule, document_rows):
    rows = re.findall(
        rf"^\s*{re.escape(rule)}\s{{2,}}(\S.*?)\s{{2,}}(\d+\.\d+)\s*$", document_rows, re.M
    )
    assert len(rows) == 1, f"{rule}: {len(rows)} rows in the document"
    description, value = rows[0]

    match = re.search(
        rf'rule = "{re.escape(rule)}"\nvalue = (\S+)\nlayers = .*\ntext = "(.*)"\n', TABLE
    )
    assert match, f"{rule}: entry not laid out as rule, value, layers, text"
    assert Decimal(match.group(1)) == Decimal(value)

    first_line = description.replace("µm²", "um2").replace("µm", "um")
    text = match.group(2)
    assert text.startswith(first_line) or first_line.startswith(text)


# design values at and past their rules

BOUNDS = [
    ("unit_width", "0.300", True),
    ("unit_width", "0.305", False),
    ("unit_width", "0.295", False),
    ("unit_length", "0.130", True),
    ("unit_length", "0.135", False),
    ("unit_length", "0.125", False),
    ("column_pitch", "0.255", True),
    ("column_pitch", "0.260", False),
    ("column_pitch", "0.250", False),
    ("track_pitch", "0.39", True),
    ("track_pitch", "0.385", False),
    ("site_width", "0.41", True),
    ("site_width", "0.405", False),
    ("rail_width", "0.16", True),
    ("rail_width", "0.155", False),
    ("rail_width", "0.445", True),
    ("rail_width", "1.08", True),
    ("rail_width", "1.085", False),
    ("tap_distance", "40", True),
    ("tap_distance", "40.01", False),
]


@pytest.mark.parametrize(
    "name, value, passes", BOUNDS, ids=[f"{name}={value}" for name, value, _ in BOUNDS]
)
def test_design_bound(tmp_path, name, value, passes):
    faults = check(variant(tmp_path, set_value("name", name, value)))
    if passes:
        assert faults == []
    else:
        assert faults and all(fault.startswith(f"design {name}: ") for fault in faults)
        assert all("breaks" in fault for fault in faults)


@pytest.mark.parametrize("rule, value, broken", [
    ("M1.a", "0.245", "track_pitch >= M1.a + M1.b"),
    ("V1.a", "0.225", "track_pitch >= V1.a + 2 * V1.c + M1.b"),
])
def test_track_pitch_each_bound_past(tmp_path, rule, value, broken):
    faults = check(variant(tmp_path, set_value("rule", rule, value)))
    assert len(faults) == 1
    assert faults[0].startswith("design track_pitch: ") and f"'{broken}'" in faults[0]


@pytest.mark.parametrize("rule, value", [("M1.a", "0.24"), ("V1.a", "0.22")])
def test_track_pitch_each_bound_at(tmp_path, rule, value):
    assert check(variant(tmp_path, set_value("rule", rule, value))) == []


# faulty tables

def test_missing_kit_entry(tmp_path):
    faults = check(variant(tmp_path, without_entry("kit", "rule", "Cnt.f")))
    assert "kit Cnt.f: missing" in faults
    assert any(f.startswith("design column_pitch: ") and "Cnt.f" in f for f in faults)


def test_missing_design_entry(tmp_path):
    faults = check(variant(tmp_path, without_entry("design", "name", "tap_distance")))
    assert faults == ["design tap_distance: missing"]


def test_empty_table(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("", encoding="utf-8")
    faults = check(path)
    assert len(faults) == len(REQUIRED_KIT) + len(REQUIRED_DESIGN)
    assert all(fault.endswith(": missing") for fault in faults)


@pytest.mark.parametrize("key, name", [("rule", "Cnt.a"), ("name", "unit_width")])
def test_garbled_value(tmp_path, key, name):
    faults = check(variant(tmp_path, set_value(key, name, '"0.1x"')))
    label = f"kit {name}" if key == "rule" else f"design {name}"
    assert f"{label}: value '0.1x' is not a number" in faults


def test_unknown_rule_cited(tmp_path):
    swaps = [
        ('cites = ["M1.a", "M1.e"]', 'cites = ["M1.a", "M1.zz"]'),
        ("- M1.a / 2 >= M1.e", "- M1.a / 2 >= M1.zz"),
    ]
    faults = check(variant(tmp_path, *swaps))
    assert faults
    assert all(f.startswith("design rail_width: ") and "M1.zz" in f for f in faults)


FAULTS = [
    ("no rule name", ('rule = "Cnt.b"\n', ""), "kit entry 26: no rule name"),
    ("no design name", ('name = "site_width"\n', ""), "design entry 6: no name"),
    ("duplicate kit", ('rule = "Cnt.b"', 'rule = "Cnt.a"'), "kit Cnt.a: duplicate entry"),
    ("duplicate design", ('name = "site_width"', 'name = "track_pitch"'),
     "design track_pitch: duplicate entry"),
    ("boolean value", set_value("rule", "M1.b", "true"), "kit M1.b: value True is not a number"),
    ("negative value", set_value("rule", "M1.b", "-0.18"), "kit M1.b: value -0.18 is negative"),
    ("infinite value", set_value("rule", "M1.b", "inf"), "kit M1.b: value Infinity is not a finite number"),
    ("no layers", ('layers = ["Via1"]\ntext = "Min. Via1 space"', 'text = "Min. Via1 space"'),
     "kit V1.b: layers is not a non-empty list of layer names"),
    ("unknown key", ('rule = "Gat.e"\n', 'rule = "Gat.e"\nunit = "um2"\n'), "kit Gat.e: unknown key unit"),
    ("cites nothing", ('cites = ["Gat.a"]', "cites = []"), "design unit_length: cites no kit rule"),
    ("cites a design value", ('cites = ["Gat.a"]', 'cites = ["Gat.a", "unit_width"]'),
     "design unit_length: cites unit_width, which is not a kit entry of the table"),
    ("cite unused", ('cites = ["Gat.a"]', 'cites = ["Gat.a", "Gat.b"]'),
     "design unit_length: cites Gat.b but no expression in holds names it"),
    ("rule not cited", ('cites = ["Gat.a", "Cnt.f", "Cnt.a"]', 'cites = ["Gat.a", "Cnt.f"]'),
     "design column_pitch: holds names Cnt.a but does not cite it"),
    ("no holds", ('holds = ["unit_length == Gat.a"]', "holds = []"),
     "design unit_length: holds no expression"),
    ("unparsed holds", ('"unit_length == Gat.a"', '"unit_length = Gat.a"'),
     "design unit_length: holds 'unit_length = Gat.a', which does not parse (unexpected '= Gat.a')"),
    ("holds with brackets", ('"unit_length == Gat.a"', '"unit_length == (Gat.a)"'),
     "design unit_length: holds 'unit_length == (Gat.a)', which does not parse (unexpected '(Gat.a)')"),
    ("holds without a comparison", ('"unit_length == Gat.a"', '"unit_length + Gat.a"'),
     "design unit_length: holds 'unit_length + Gat.a', which does not parse (no comparison)"),
    ("holds names another value only", ('"unit_length == Gat.a"', '"unit_width >= Gat.a"'),
     "design unit_length: holds 'unit_width >= Gat.a', which does not name unit_length"),
    ("holds divides by zero", ('"unit_length == Gat.a"', '"unit_length == Gat.a / M1.c"'),
     "design unit_length: holds 'unit_length == Gat.a / M1.c', which divides by zero"),
    ("unknown table", ("[[design]]\nname = \"unit_width\"", "[[designs]]\nname = \"spare\"\n\n[[design]]\nname = \"unit_width\""),
     "{path}: unknown table designs"),
]


@pytest.mark.parametrize("swap, expected", [f[1:] for f in FAULTS], ids=[f[0] for f in FAULTS])
def test_fault_named(tmp_path, swap, expected):
    path = variant(tmp_path, swap)
    assert expected.format(path=path) in check(path)


def test_load_raises_with_every_message(tmp_path):
    path = variant(
        tmp_path, set_value("name", "unit_width", "0.305"), set_value("rule", "Cnt.a", '"0.1x"')
    )
    with pytest.raises(RuleError) as raised:
        RuleTable.load(path)
    messages = str(raised.value).splitlines()
    assert messages == check(path)
    assert any(m.startswith("design unit_width: ") for m in messages)
    assert any(m.startswith("kit Cnt.a: ") for m in messages)


# missing and unreadable files

def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    assert check(path) == [f"{path}: no such rule table"]
    assert main_check(path) == 1
    assert capsys.readouterr().out == f"{path}: no such rule table\nrules: FAIL\n"
    with pytest.raises(RuleError, match="absent.toml"):
        RuleTable.load(path)


def test_not_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[[kit]]\nrule = "Cnt.a\nvalue = 0.16\n', encoding="utf-8")
    faults = check(path)
    assert len(faults) == 1 and faults[0].startswith(f"{path}: not a TOML file")
