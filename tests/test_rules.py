import os
import re
from pathlib import Path

import pytest

from arquet import rules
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

CASES = Path(__file__).parent / "cases" / "rules"
EXCERPT = (CASES / "excerpt.txt").read_text(encoding="utf-8")
DOCUMENT = "SG13G2 Layout Rules, Rev. 0.4"
PARTS = f"chapter 5 and section 7.2.2 of {DOCUMENT}"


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


def swapped(text, swaps, what):
    for old, new in swaps:
        assert text.count(old) == 1, f"{old!r} is not unique in the {what}"
        text = text.replace(old, new)
    return text


def variant(tmp_path, *swaps):
    path = tmp_path / "variant.toml"
    path.write_text(swapped(TABLE, swaps, "committed table"), encoding="utf-8")
    return path


def check_text(path, text=EXCERPT):
    return check(path, document_text=text)


def excerpt_with(rule, value):
    row = re.compile(rf"^( {re.escape(rule)} .*\s)\S+$", re.M)
    text, count = row.subn(rf"\g<1>{value}", EXCERPT)
    assert count == 1, f"{rule} has {count} rows in the document excerpt"
    return text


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


# kit rules against the layout rules document

M1B_ROW = (
    " M1.b              Min. Metal1 space or notch"
    "                                                       0.18\n"
)
LU_C1_ROW = (
    " LU.c1                Max. extension of an abutted substrate tie beyond Cont"
    "                         6.00\n"
)
NW_B1_ROW = (
    " NW.b1             Min. PWell width between NWell regions (different net) (Note 3)"
    "           1.80\n"
)
M1E_ROWS = (
    " M1.e              Min. space of Metal1 lines if, at least one line is wider than 0.3 µm"
    "            0.22\n"
    "                   and the parallel run is more than 1.0 µm\n"
)
M1E_VALUE_WRAPPED = (
    " M1.e              Min. space of Metal1 lines if, at least one line is wider than 0.3 µm\n"
    "                   and the parallel run is more than 1.0 µm    0.22\n"
)


def document_variant(*swaps):
    return swapped(EXCERPT, swaps, "document excerpt")


def added_kit(rule, value, layers="Metal1", text="Min. Metal1 space or notch"):
    anchor = '[[design]]\nname = "unit_width"\n'
    entry = f'[[kit]]\nrule = "{rule}"\nvalue = {value}\nlayers = ["{layers}"]\ntext = "{text}"\n\n'
    return (anchor, entry + anchor)


@pytest.fixture(scope="module")
def kit_text():
    return rules.read_document()


def test_committed_table_matches_excerpt():
    assert " Cnt.c              Min. Activ enclosure of Cont inside DigiBnd" in EXCERPT
    assert check_text(DEFAULT_PATH) == []


def differs(rule, value, kit_value, section):
    return f"kit {rule}: value {value} differs from {kit_value} in section {section} of {DOCUMENT}"


KIT_VALUES = [
    ("M1.b", "0.18", []),
    ("M1.b", "0.180", []),
    ("M1.b", "0.175", [differs("M1.b", "0.175", "0.18", "5.16")]),
    ("M1.b", "0.185", [differs("M1.b", "0.185", "0.18", "5.16")]),
    ("M1.b", "0.17", [differs("M1.b", "0.17", "0.18", "5.16")]),
    ("M1.b", "0", [differs("M1.b", "0", "0.18", "5.16")]),
    ("M1.c", "0", []),
    ("M1.c", "0.005", [differs("M1.c", "0.005", "0.00", "5.16")]),
    ("LU.a", "20", []),
    ("LU.a", "20.01", [differs("LU.a", "20.01", "20.00", "7.2.2")]),
    ("Cnt.c", "0.05", [
        "design unit_width: value 0.30 breaks 'unit_width == Cnt.a + 2 * Cnt.c' "
        "(left side 0.3, right side 0.26)",
        differs("Cnt.c", "0.05", "0.07", "5.14"),
    ]),
]


@pytest.mark.parametrize(
    "rule, value, expected", KIT_VALUES, ids=[f"{rule}={value}" for rule, value, _ in KIT_VALUES]
)
def test_kit_value(tmp_path, rule, value, expected):
    assert check_text(variant(tmp_path, set_value("rule", rule, value))) == expected


KIT_FAULTS = [
    ("made-up rule", added_kit("M1.zz", "0.18"),
     f"kit M1.zz: no such rule in {PARTS}"),
    ("lower-case twin", added_kit("m1.b", "0.18"),
     f"kit m1.b: no such rule in {PARTS} (the document has M1.b)"),
    ("rule of section 7.3", added_kit("Slt.a", "2.80", "Metal1", "Min. Metal:slit width"),
     f"kit Slt.a: no such rule in {PARTS}"),
    ("rule without a value", added_kit("Cnt.g", "0", "Cont", "Cont must be within Activ or GatPoly"),
     f"kit Cnt.g: section 5.14 of {DOCUMENT} gives no value"),
    ("value not a number", added_kit("GFil.i", "400", "GatPoly", "Max. GatPoly:nofill area"),
     f"kit GFil.i: section 5.9 of {DOCUMENT} gives '400 x 400', which is not a number"),
    ("misspelt layer", ('layers = ["Metal1"]\ntext = "Min. Metal1 space or notch"',
                        'layers = ["Metall1"]\ntext = "Min. Metal1 space or notch"'),
     "kit M1.b: layer Metall1 is not in the kit's layer map (no Metall1.drawing)"),
    ("layer in lower case", ('layers = ["Metal1"]\ntext = "Min. Metal1 space or notch"',
                             'layers = ["metal1"]\ntext = "Min. Metal1 space or notch"'),
     "kit M1.b: layer metal1 is not in the kit's layer map (no metal1.drawing)"),
]


@pytest.mark.parametrize("swap, expected", [f[1:] for f in KIT_FAULTS], ids=[f[0] for f in KIT_FAULTS])
def test_kit_fault_named(tmp_path, swap, expected):
    assert check_text(variant(tmp_path, swap)) == [expected]


def twice(*places):
    where = ", ".join(f"section {section} line {line}" for section, line in places)
    return f"{len(places)} rows in {PARTS} ({where})"


DOCUMENT_FAULTS = [
    ("kit rule in both parts", [(LU_C1_ROW, LU_C1_ROW + M1B_ROW)],
     [f"kit M1.b: {twice(('5.16', 151), ('7.2.2', 228))}, so its value is not defined"]),
    ("kit rule twice in one section", [(M1B_ROW, M1B_ROW + M1B_ROW)],
     [f"kit M1.b: {twice(('5.16', 151), ('5.16', 152))}, so its value is not defined"]),
    ("other rule twice", [(LU_C1_ROW, LU_C1_ROW + NW_B1_ROW)],
     [f"layout rules document text: NW.b1 has {twice(('5.1', 28), ('7.2.2', 228))}"]),
    ("kit rule missing", [(M1B_ROW, "")],
     [f"kit M1.b: no such rule in {PARTS}"]),
    ("row in one-space columns", [(M1B_ROW, " M1.b Min. Metal1 space or notch 0.18\n")],
     ["layout rules document text, line 151: unparsed rule row 'M1.b Min. Metal1 space or notch 0.18'",
      f"kit M1.b: no such rule in {PARTS}"]),
    ("value on the wrapped line", [(M1E_ROWS, M1E_VALUE_WRAPPED)],
     ["layout rules document text, line 156: unparsed rule row "
      "'and the parallel run is more than 1.0 µm    0.22'",
      f"kit M1.e: section 5.16 of {DOCUMENT} gives no value"]),
    ("chapter 5 heading missing", [("\n5 Physical Layer Design Rules\n", "\n")],
     ["layout rules document text: heading '5 Physical Layer Design Rules' not found"]),
    ("chapter 6 heading missing", [("\n6 Device Layout Rules\n", "\n")],
     ["layout rules document text: heading '6 Device Layout Rules' not found"]),
    ("section 7.2.2 heading missing", [("\n7.2.2 Additional Rules for Subtrate and NWell Ties\n", "\n")],
     ["layout rules document text: heading '7.2.2 Additional Rules for Subtrate and NWell Ties' not found"]),
    ("section 7.3 heading missing", [("\n7.3 Metal Slits\n", "\n")],
     ["layout rules document text: heading '7.3 Metal Slits' not found"]),
    ("section 7.3 heading twice", [("\n7.3 Metal Slits\n", "\n7.3 Metal Slits\n\n7.3 Metal Slits\n")],
     ["layout rules document text: heading '7.3 Metal Slits' found 2 times"]),
    ("chapter 6 heading first",
     [("\n6 Device Layout Rules\n", "\n"), ("\nContents\n", "\nContents\n6 Device Layout Rules\n")],
     ["layout rules document text: heading '6 Device Layout Rules' comes before "
      "'5 Physical Layer Design Rules', so chapter 5 has no end"]),
]


@pytest.mark.parametrize(
    "swaps, expected", [f[1:] for f in DOCUMENT_FAULTS], ids=[f[0] for f in DOCUMENT_FAULTS]
)
def test_document_fault_named(swaps, expected):
    assert check_text(DEFAULT_PATH, document_variant(*swaps)) == expected


def test_other_revision():
    text = EXCERPT.replace("SG13G2 Layout Rules Rev. 0.4", "SG13G2 Layout Rules")
    assert check_text(DEFAULT_PATH, text) == [
        f"layout rules document text: not {DOCUMENT}, no page carries its header"
    ]


@pytest.mark.parametrize("text", ["", " \n\f\n"])
def test_empty_text(text):
    assert check_text(DEFAULT_PATH, text) == ["layout rules document text: no text"]


def test_kit_document(kit_text):
    assert check_text(DEFAULT_PATH, kit_text) == []


def test_kit_document_past_limit(tmp_path, kit_text):
    path = variant(tmp_path, set_value("rule", "M1.b", "0.175"))
    assert check_text(path, kit_text) == [differs("M1.b", "0.175", "0.18", "5.16")]


def test_kit_text_matches_document(kit_text):
    faults = []
    rows = rules._document_rows(kit_text, "kit", faults)
    assert faults == []
    for rule in REQUIRED_KIT:
        match = re.search(rf'rule = "{re.escape(rule)}"\nvalue = \S+\nlayers = .*\ntext = "(.*)"\n', TABLE)
        assert match, f"{rule}: entry not laid out as rule, value, layers, text"
        description = rows[rule][0].description.replace("µm²", "um2").replace("µm", "um")
        text = match.group(1)
        assert description.startswith(text) or text.startswith(description), rule


# missing and unreadable kit files

def fake_pdftotext(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "pdftotext"
    tool.write_text(f"#!/bin/sh\n{script}\n", encoding="utf-8")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    document = tmp_path / "rules.pdf"
    document.write_bytes(b"%PDF-1.4\n")
    return document


def test_missing_document(tmp_path, capsys):
    path = tmp_path / "absent.pdf"
    expected = f"{path}: no such layout rules document ({DOCUMENT})"
    assert check(DEFAULT_PATH, document=path) == [expected]
    assert main_check(document=path) == 1
    assert capsys.readouterr().out == f"{expected}\nrules: FAIL\n"


def test_empty_document(tmp_path):
    path = tmp_path / "empty.pdf"
    path.write_bytes(b"")
    assert check(DEFAULT_PATH, document=path) == [f"{path}: the layout rules document is empty"]


def test_unreadable_document(tmp_path):
    path = tmp_path / "garbled.pdf"
    path.write_bytes(b"not a pdf\n")
    faults = check(DEFAULT_PATH, document=path)
    assert len(faults) == 1 and faults[0].startswith(f"{path}: pdftotext cannot read it (exit 1, ")


def test_document_is_a_folder(tmp_path):
    assert check(DEFAULT_PATH, document=tmp_path) == [
        f"{tmp_path}: no such layout rules document ({DOCUMENT})"
    ]


def test_missing_pdftotext(tmp_path, monkeypatch):
    document = tmp_path / "rules.pdf"
    document.write_bytes(b"%PDF-1.4\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert check(DEFAULT_PATH, document=document) == [
        f"pdftotext: not found, so {document} cannot be read"
    ]


def test_pdftotext_gives_no_text(tmp_path, monkeypatch):
    document = fake_pdftotext(tmp_path, monkeypatch, "exit 0")
    assert check(DEFAULT_PATH, document=document) == [f"{document}: pdftotext gave no text"]


def test_pdftotext_hangs(tmp_path, monkeypatch):
    document = fake_pdftotext(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(rules, "PDFTOTEXT_SECONDS", 1)
    assert check(DEFAULT_PATH, document=document) == [f"{document}: pdftotext did not finish in 1 s"]


def test_read_document_raises(tmp_path):
    with pytest.raises(RuleError, match="absent.pdf"):
        rules.read_document(tmp_path / "absent.pdf")


def test_missing_kit(tmp_path, monkeypatch):
    root = tmp_path / "nokit"
    monkeypatch.setenv("PDK_ROOT", str(root))
    document = root / "ihp-sg13g2" / "libs.doc" / "doc" / "SG13G2_os_layout_rules.pdf"
    layers = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert check(DEFAULT_PATH) == [
        f"{document}: no such layout rules document ({DOCUMENT})",
        f"{layers}: the kit's layer properties file is missing",
    ]


def test_missing_layer_map(tmp_path):
    path = tmp_path / "absent.lyp"
    assert check(DEFAULT_PATH, document_text=EXCERPT, layer_file=path) == [
        f"{path}: the kit's layer properties file is missing"
    ]


def test_garbled_layer_map(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties>\n", encoding="utf-8")
    assert check(DEFAULT_PATH, document_text=EXCERPT, layer_file=path) == [f"{path}: no layers read"]


def test_document_not_read_without_table(tmp_path):
    table = tmp_path / "absent.toml"
    assert check(table, document=tmp_path / "absent.pdf") == [f"{table}: no such rule table"]


def test_document_or_text():
    with pytest.raises(ValueError):
        check(DEFAULT_PATH, document=rules.document_file(), document_text=EXCERPT)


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
    faults = check_text(variant(tmp_path, set_value("name", name, value)))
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
    path = variant(tmp_path, set_value("rule", rule, value))
    faults = check_text(path, excerpt_with(rule, value))
    assert len(faults) == 1
    assert faults[0].startswith("design track_pitch: ") and f"'{broken}'" in faults[0]


@pytest.mark.parametrize("rule, value", [("M1.a", "0.24"), ("V1.a", "0.22")])
def test_track_pitch_each_bound_at(tmp_path, rule, value):
    path = variant(tmp_path, set_value("rule", rule, value))
    assert check_text(path, excerpt_with(rule, value)) == []


# faulty tables

def test_missing_kit_entry(tmp_path):
    faults = check_text(variant(tmp_path, without_entry("kit", "rule", "Cnt.f")))
    assert "kit Cnt.f: missing" in faults
    assert any(f.startswith("design column_pitch: ") and "Cnt.f" in f for f in faults)


def test_missing_design_entry(tmp_path):
    faults = check_text(variant(tmp_path, without_entry("design", "name", "tap_distance")))
    assert faults == ["design tap_distance: missing"]


def test_empty_table(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("", encoding="utf-8")
    faults = check_text(path)
    assert len(faults) == len(REQUIRED_KIT) + len(REQUIRED_DESIGN)
    assert all(fault.endswith(": missing") for fault in faults)


@pytest.mark.parametrize("key, name", [("rule", "Cnt.a"), ("name", "unit_width")])
def test_garbled_value(tmp_path, key, name):
    faults = check_text(variant(tmp_path, set_value(key, name, '"0.1x"')))
    label = f"kit {name}" if key == "rule" else f"design {name}"
    assert f"{label}: value '0.1x' is not a number" in faults


def test_unknown_rule_cited(tmp_path):
    swaps = [
        ('cites = ["M1.a", "M1.e"]', 'cites = ["M1.a", "M1.zz"]'),
        ("- M1.a / 2 >= M1.e", "- M1.a / 2 >= M1.zz"),
    ]
    faults = check_text(variant(tmp_path, *swaps))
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
    assert expected.format(path=path) in check_text(path)


def test_load_raises_with_every_message(tmp_path):
    path = variant(
        tmp_path, set_value("name", "unit_width", "0.305"), set_value("rule", "Cnt.a", '"0.1x"')
    )
    with pytest.raises(RuleError) as raised:
        RuleTable.load(path)
    messages = str(raised.value).splitlines()
    assert messages == check_text(path)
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
