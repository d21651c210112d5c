import operator
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

from arquet import ROOT, processes
from arquet.layout import gds

DEFAULT_PATH = ROOT / "rules" / "sg13g2.toml"

DOCUMENT = "SG13G2 Layout Rules, Rev. 0.4"
PAGE_HEADER = re.compile(r"^\s*SG13G2 Layout Rules Rev\. 0\.4\s*$", re.M)

# kit rules come only from these parts, each read from its heading to the next one, because
# chapter 8 gives some of the same names other values inside DigiBnd (Cnt.c is 0.05 um there);
# the heading of section 7.2.2 keeps the document's own spelling
PARTS = (
    ("chapter 5", "5 Physical Layer Design Rules", "6 Device Layout Rules"),
    ("section 7.2.2", "7.2.2 Additional Rules for Subtrate and NWell Ties", "7.3 Metal Slits"),
)
PARTS_READ = " and ".join(name for name, _, _ in PARTS)

PDFTOTEXT_SECONDS = 60

# GDS, and LEF as OpenROAD reads it, hold a coordinate as a signed 32-bit count of 1 nm, so no
# length of the table or the template may pass this many um
LARGEST_UM = Decimal(2 ** 31 - 1) / 1000
COORDINATES = "GDS and LEF hold as 32-bit counts of 1 nm"

ROW = re.compile(
    r"^ {0,3}(?P<rule>[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9]+)(?P<gap> +)(?P<rest>\S.*?)\s*$"
)
NUMBER = re.compile(r"\d+(?:\.\d+)?")
SECTION = re.compile(r"^(?P<number>\d+(?:\.\d+)*) \S")
FIELD_GAP = re.compile(r"\s{2,}")

REQUIRED_KIT = (
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.c1", "Mn.d",
    "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j", "pSD.k",
    "LU.a", "LU.b",
)

REQUIRED_DESIGN = (
    "unit_width",
    "unit_length",
    "track_pitch",
    "site_width",
    "rail_width",
    "column_pitch",
    "stack_pitch",
    "tap_distance",
)

KIT_KEYS = ("rule", "value", "layers", "text")
DESIGN_KEYS = ("name", "value", "cites", "holds", "reason")

RULE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*")
DESIGN_NAME = re.compile(r"[a-z][a-z0-9_]*")

TOKEN = re.compile(
    r"\s*(?:(?P<number>\d+(?:\.\d+)?)"
    r"|(?P<name>[A-Za-z][A-Za-z0-9_]*(?:\.[A-Za-z0-9_]+)?)"
    r"|(?P<op>==|>=|<=|[<>+\-*/]))"
)

ARITHMETIC = {
    "+": operator.add,
    "-": operator.sub,
    "*": operator.mul,
    "/": operator.truediv,
}

COMPARE = {
    "==": operator.eq,
    ">=": operator.ge,
    "<=": operator.le,
    ">": operator.gt,
    "<": operator.lt,
}


class RuleError(Exception):
    pass


class _ExpressionError(Exception):
    pass


@dataclass
class _KitRule:
    rule: str
    value: Decimal
    layers: list
    text: str


@dataclass
class _DocumentRow:
    rule: str
    description: str
    value: object
    section: str
    line: int


@dataclass
class _DesignValue:
    name: str
    value: Decimal
    cites: list
    holds: list


# expressions

def _tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise _ExpressionError(f"unexpected {text[position:].strip()[:12]!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.tokens = _tokenize(text)
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return (None, None)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def comparison(self):
        left = self.sum()
        kind, text = self.take()
        if kind != "op" or text not in COMPARE:
            raise _ExpressionError("no comparison")
        right = self.sum()
        if self.peek() != (None, None):
            raise _ExpressionError(f"unexpected {self.peek()[1]!r}")
        return (text, left, right)

    def sum(self):
        node = self.term()
        while self.peek() in (("op", "+"), ("op", "-")):
            node = (self.take()[1], node, self.term())
        return node

    def term(self):
        node = self.factor()
        while self.peek() in (("op", "*"), ("op", "/")):
            node = (self.take()[1], node, self.factor())
        return node

    def factor(self):
        kind, text = self.take()
        if kind == "number":
            return ("number", Fraction(Decimal(text)))
        if kind == "name":
            return ("name", text)
        if (kind, text) == ("op", "-"):
            return ("negate", self.factor())
        raise _ExpressionError("missing operand" if kind is None else f"unexpected {text!r}")


def _parse_expression(text):
    return _Parser(text).comparison()


def _names_in(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "number":
        return set()
    found = set()
    for child in node[1:]:
        found |= _names_in(child)
    return found


# Values are held as fractions so that a value exactly at its rule compares
# equal. Binary floats put 0.16 + 2 * 0.07 just above 0.30.
def _evaluate(node, values):
    kind = node[0]
    if kind == "number":
        return node[1]
    if kind == "name":
        return values[node[1]]
    if kind == "negate":
        return -_evaluate(node[1], values)
    return ARITHMETIC[kind](_evaluate(node[1], values), _evaluate(node[2], values))


def _show(number):
    return short(Decimal(number.numerator) / Decimal(number.denominator))


def short(value):
    """A number as a table would give it, or in six significant digits where that runs long."""
    number = value if isinstance(value, Decimal) else Decimal(str(value))
    text = format(number, "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    if len(text) <= 16:
        return text
    mantissa, _, exponent = format(number, ".6g").partition("e")
    if "." in mantissa:
        mantissa = mantissa.rstrip("0").rstrip(".")
    return f"{mantissa}e{exponent}" if exponent else mantissa


# table reading

def _read_value(entry, label, faults):
    if "value" not in entry:
        faults.append(f"{label}: no value")
        return None
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        faults.append(f"{label}: value {value!r} is not a number")
        return None
    value = Decimal(value)
    if not value.is_finite():
        faults.append(f"{label}: value {value} is not a finite number")
        return None
    if value < 0:
        faults.append(f"{label}: value {value} is negative")
        return None
    if value > LARGEST_UM:
        faults.append(f"{label}: value {short(value)} is outside 0 to {LARGEST_UM} um, the lengths that {COORDINATES}")
        return None
    return value


def _text_list(entry, key):
    items = entry.get(key)
    if not isinstance(items, list) or not items:
        return None
    if not all(isinstance(item, str) and item.strip() for item in items):
        return None
    return items


def _entry_name(entry, key, kind, index, pattern, faults):
    name = entry.get(key)
    if name is None or name == "":
        faults.append(f"{kind} entry {index}: no {'rule name' if key == 'rule' else 'name'}")
        return None
    if not isinstance(name, str):
        faults.append(f"{kind} entry {index}: {key} {name!r} is not a string")
        return None
    if not pattern.fullmatch(name):
        faults.append(f"{kind} {name}: {key} is not a valid {'rule name' if key == 'rule' else 'name'}")
        return None
    return name


def _entries_of(data, kind, faults):
    entries = data.get(kind, [])
    if not isinstance(entries, list):
        faults.append(f"{kind}: not an array of tables")
        return []
    return entries


def _read_kit(data, faults):
    kit = {}
    for index, entry in enumerate(_entries_of(data, "kit", faults), start=1):
        if not isinstance(entry, dict):
            faults.append(f"kit entry {index}: not a table")
            continue
        rule = _entry_name(entry, "rule", "kit", index, RULE_NAME, faults)
        label = f"kit {rule}" if rule else f"kit entry {index}"

        for key in entry:
            if key not in KIT_KEYS:
                faults.append(f"{label}: unknown key {key}")
        value = _read_value(entry, label, faults)
        layers = _text_list(entry, "layers")
        if layers is None:
            faults.append(f"{label}: layers is not a non-empty list of layer names")
        text = entry.get("text")
        if not isinstance(text, str) or not text.strip():
            faults.append(f"{label}: no description")

        if rule is None:
            continue
        if rule in kit:
            faults.append(f"{label}: duplicate entry")
            continue
        kit[rule] = _KitRule(rule, value, layers or [], text if isinstance(text, str) else "")
    return kit


def _read_design(data, kit, faults):
    design = {}
    for index, entry in enumerate(_entries_of(data, "design", faults), start=1):
        if not isinstance(entry, dict):
            faults.append(f"design entry {index}: not a table")
            continue
        name = _entry_name(entry, "name", "design", index, DESIGN_NAME, faults)
        label = f"design {name}" if name else f"design entry {index}"

        for key in entry:
            if key not in DESIGN_KEYS:
                faults.append(f"{label}: unknown key {key}")
        value = _read_value(entry, label, faults)
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            faults.append(f"{label}: no reason")

        cites = entry.get("cites")
        if cites is None or cites == []:
            faults.append(f"{label}: cites no kit rule")
            cites = []
        elif _text_list(entry, "cites") is None:
            faults.append(f"{label}: cites is not a list of rule names")
            cites = []
        for rule in cites:
            if rule not in kit:
                faults.append(f"{label}: cites {rule}, which is not a kit entry of the table")

        holds = []
        sources = entry.get("holds")
        if sources is None or sources == []:
            faults.append(f"{label}: holds no expression")
        elif _text_list(entry, "holds") is None:
            faults.append(f"{label}: holds is not a list of expressions")
        else:
            for source in sources:
                try:
                    holds.append((source, _parse_expression(source)))
                except _ExpressionError as error:
                    faults.append(f"{label}: holds '{source}', which does not parse ({error})")

        if name is None:
            continue
        if name in design:
            faults.append(f"{label}: duplicate entry")
            continue
        design[name] = _DesignValue(name, value, list(cites), holds)
    return design


def _check_design(design, kit, faults):
    values = {rule: Fraction(entry.value) for rule, entry in kit.items() if entry.value is not None}
    values.update(
        (name, Fraction(entry.value)) for name, entry in design.items() if entry.value is not None
    )

    for name, entry in design.items():
        label = f"design {name}"
        named_rules = set()
        for source, tree in entry.holds:
            names = _names_in(tree)
            unknown = sorted(n for n in names if n not in kit and n not in design)
            for other in unknown:
                faults.append(
                    f"{label}: holds '{source}', which names {other}, "
                    "not a kit entry or design value of the table"
                )
            if name not in names:
                faults.append(f"{label}: holds '{source}', which does not name {name}")
            named_rules |= {n for n in names if n in kit}
            if unknown:
                continue

            unusable = sorted(n for n in names if n not in values)
            if unusable:
                faults.append(
                    f"{label}: cannot evaluate '{source}' because {', '.join(unusable)} has no usable value"
                )
                continue
            relation, left, right = tree
            try:
                lhs = _evaluate(left, values)
                rhs = _evaluate(right, values)
            except ZeroDivisionError:
                faults.append(f"{label}: holds '{source}', which divides by zero")
                continue
            if not COMPARE[relation](lhs, rhs):
                faults.append(
                    f"{label}: value {entry.value} breaks '{source}' "
                    f"(left side {_show(lhs)}, right side {_show(rhs)})"
                )

        cited = {rule for rule in entry.cites if rule in kit}
        for rule in sorted(named_rules - set(entry.cites)):
            faults.append(f"{label}: holds names {rule} but does not cite it")
        for rule in sorted(cited - named_rules):
            faults.append(f"{label}: cites {rule} but no expression in holds names it")


# layout rules document

def document_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.doc" / "doc" / "SG13G2_os_layout_rules.pdf"


def _pdf_text(path):
    path = Path(path)
    if not path.is_file():
        return None, f"{path}: no such layout rules document ({DOCUMENT})"
    if path.stat().st_size == 0:
        return None, f"{path}: the layout rules document is empty"
    try:
        result = processes.run(["pdftotext", "-layout", "-enc", "UTF-8", str(path), "-"], timeout=PDFTOTEXT_SECONDS)
    except FileNotFoundError:
        return None, f"pdftotext: not found, so {path} cannot be read"
    except processes.TimedOut:
        return None, f"{path}: pdftotext did not finish in {PDFTOTEXT_SECONDS} s"
    except OSError as error:
        return None, f"pdftotext: cannot be run ({error})"
    if result.returncode != 0:
        messages = result.stderr.strip().splitlines()
        reason = messages[-1] if messages else "no message"
        return None, f"{path}: pdftotext cannot read it (exit {result.returncode}, {reason})"

    # the runner decodes with replacement, and pdftotext writes UTF-8 as asked, so a replacement
    # character marks bytes that were not UTF-8
    text = result.stdout
    if "\ufffd" in text:
        return None, f"{path}: pdftotext gave text that is not UTF-8"
    if not text.strip():
        return None, f"{path}: pdftotext gave no text"
    return text, None


def read_document(path=None):
    text, fault = _pdf_text(document_file() if path is None else path)
    if fault:
        raise RuleError(fault)
    return text


def _heading_index(lines, heading, source, faults):
    found = [index for index, line in enumerate(lines) if line.rstrip() == heading]
    if not found:
        faults.append(f"{source}: heading '{heading}' not found")
        return None
    if len(found) > 1:
        faults.append(f"{source}: heading '{heading}' found {len(found)} times")
        return None
    return found[0]


def _unparsed(source, number, line, faults):
    faults.append(f"{source}, line {number + 1}: unparsed rule row '{line.strip()}'")


# pdftotext puts at least two spaces between the columns of a row, and wraps a long description
# onto lines indented to its column, with the value on the first line
def _read_part(lines, start, end, source, rows, faults):
    section = SECTION.match(lines[start]).group("number")
    row = None
    for number in range(start + 1, end):
        line = lines[number]

        heading = SECTION.match(line)
        if heading:
            section = heading.group("number")
            row = None
            continue

        match = ROW.match(line)
        if match:
            fields = FIELD_GAP.split(match.group("rest"))
            if len(match.group("gap")) < 2 or len(fields) > 2:
                _unparsed(source, number, line, faults)
                row = None
                continue
            value = fields[1] if len(fields) == 2 else None
            if value is not None and NUMBER.fullmatch(value):
                value = Decimal(value)
            row = _DocumentRow(match.group("rule"), fields[0], value, section, number + 1)
            rows.setdefault(row.rule, []).append(row)
            continue

        if row is not None and line.startswith("    ") and line.strip():
            fields = FIELD_GAP.split(line.strip())
            if len(fields) > 1:
                _unparsed(source, number, line, faults)
                row = None
                continue
            row.description = f"{row.description} {fields[0]}"
            continue
        row = None


def _document_rows(text, source, faults):
    if not text.strip():
        faults.append(f"{source}: no text")
        return None
    if not PAGE_HEADER.search(text):
        faults.append(f"{source}: not {DOCUMENT}, no page carries its header")
        return None

    lines = [line.replace("\f", "") for line in text.split("\n")]
    rows = {}
    complete = True
    for part, heading, next_heading in PARTS:
        start = _heading_index(lines, heading, source, faults)
        end = _heading_index(lines, next_heading, source, faults)
        if start is None or end is None:
            complete = False
            continue
        if end < start:
            faults.append(
                f"{source}: heading '{next_heading}' comes before '{heading}', so {part} has no end"
            )
            complete = False
            continue
        _read_part(lines, start, end, source, rows, faults)
    return rows if complete else None


def _layer_names(path, faults):
    path = Path(gds.layer_file() if path is None else path)
    try:
        return gds.layer_map(path)
    except gds.LayerMapError as error:
        faults.append(str(error))
    except (OSError, UnicodeDecodeError) as error:
        faults.append(f"{path}: the kit's layer map cannot be read ({error})")
    return None


def _twice(found):
    places = ", ".join(f"section {row.section} line {row.line}" for row in found)
    return f"{len(found)} rows in {PARTS_READ} of {DOCUMENT} ({places})"


def _check_kit_rule(entry, rows, faults):
    label = f"kit {entry.rule}"
    found = rows.get(entry.rule, [])
    if not found:
        twins = sorted(name for name in rows if name.lower() == entry.rule.lower())
        hint = f" (the document has {', '.join(twins)})" if twins else ""
        faults.append(f"{label}: no such rule in {PARTS_READ} of {DOCUMENT}{hint}")
        return
    if len(found) > 1:
        faults.append(f"{label}: {_twice(found)}, so its value is not defined")
        return

    row = found[0]
    where = f"section {row.section} of {DOCUMENT}"
    if row.value is None:
        faults.append(f"{label}: {where} gives no value")
    elif not isinstance(row.value, Decimal):
        faults.append(f"{label}: {where} gives '{row.value}', which is not a number")
    elif entry.value is not None and entry.value != row.value:
        faults.append(f"{label}: value {entry.value} differs from {row.value} in {where}")


def _check_against_kit(kit, document, document_text, layer_file):
    faults = []
    if document_text is None:
        path = document_file() if document is None else Path(document)
        source = str(path)
        document_text, fault = _pdf_text(path)
        if fault:
            faults.append(fault)
    else:
        source = "layout rules document text"
    rows = None if document_text is None else _document_rows(document_text, source, faults)
    layers = _layer_names(layer_file, faults)

    if rows is not None:
        for rule, found in rows.items():
            if len(found) > 1 and rule not in kit:
                faults.append(f"{source}: {rule} has {_twice(found)}")

    for entry in kit.values():
        if rows is not None:
            _check_kit_rule(entry, rows, faults)
        if layers is not None:
            for layer in entry.layers:
                if f"{layer}.drawing" not in layers:
                    faults.append(
                        f"kit {entry.rule}: layer {layer} is not in the kit's layer map "
                        f"(no {layer}.drawing)"
                    )
    return faults


def _read_table(path):
    path = Path(path)
    if path.is_dir():
        return None, None, [f"{path}: a folder, not a rule table"]
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        return None, None, [f"{path}: no such rule table"]
    except (OSError, UnicodeDecodeError) as error:
        return None, None, [f"{path}: cannot be read ({error})"]
    try:
        data = tomllib.loads(text, parse_float=Decimal)
    except tomllib.TOMLDecodeError as error:
        return None, None, [f"{path}: not a TOML file ({error})"]

    faults = []
    for key in data:
        if key not in ("kit", "design"):
            faults.append(f"{path}: unknown table {key}")
    kit = _read_kit(data, faults)
    design = _read_design(data, kit, faults)

    for rule in REQUIRED_KIT:
        if rule not in kit:
            faults.append(f"kit {rule}: missing")
    for name in REQUIRED_DESIGN:
        if name not in design:
            faults.append(f"design {name}: missing")

    _check_design(design, kit, faults)
    return kit, design, faults


def check(path, document=None, document_text=None, layer_file=None):
    if document is not None and document_text is not None:
        raise ValueError("give the layout rules document or its text, not both")
    kit, _, faults = _read_table(path)
    if kit is None:
        return faults
    return faults + _check_against_kit(kit, document, document_text, layer_file)


class RuleTable:
    def __init__(self, path, kit, design):
        self.path = Path(path)
        self._kit = kit
        self._design = design

    @classmethod
    def load(cls, path=None):
        path = DEFAULT_PATH if path is None else Path(path)
        kit, design, faults = _read_table(path)
        if faults:
            raise RuleError("\n".join(faults))
        return cls(path, kit, design)

    def __getitem__(self, name):
        if name in self._kit:
            return float(self._kit[name].value)
        if name in self._design:
            return float(self._design[name].value)
        raise RuleError(f"{name}: not a kit rule or design value of {self.path}")

    def __contains__(self, name):
        return name in self._kit or name in self._design

    def layers(self, name):
        if name in self._kit:
            return list(self._kit[name].layers)
        if name in self._design:
            raise RuleError(f"{name}: a design value binds no layers")
        raise RuleError(f"{name}: not a kit rule of {self.path}")


def require_clean(path=None):
    """Stops a command that draws from the table on the first fault that arquet rules check lists."""
    path = DEFAULT_PATH if path is None else Path(path)
    faults = check(path)
    if faults:
        more = f" (and {len(faults) - 1} more, which arquet rules check lists)" if len(faults) > 1 else ""
        raise RuleError(f"{path} fails its check: {faults[0]}{more}")


def main_check(path=None, document=None):
    faults = check(DEFAULT_PATH if path is None else path, document=document)
    for fault in faults:
        print(fault)
    print("rules: FAIL" if faults else "rules: PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main_check(sys.argv[1] if len(sys.argv) > 1 else None))
