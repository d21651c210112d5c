import re
from pathlib import Path

from arquet.errors import SimError

LIBERTY_TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*"|[{}():;,]|(?:[^\s{}():;,"\\/]|/(?!\*))+',
                           re.DOTALL)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class LibertyGroup:
    def __init__(self, kind, names, source, line):
        self.kind = kind
        self.names = names
        self.source = source
        self.line = line
        self.attributes = []
        self.groups = []

    def where(self, line=None):
        return f"{self.source}:{line or self.line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def values(self, key, required=True):
        found = [entry for entry in self.attributes if entry[0] == key]
        if len(found) > 1:
            raise SimError(f"{self.where(found[1][2])}: {key} appears twice in {self.title()}")
        if not found:
            if required:
                raise SimError(f"{self.where()}: {self.title()} has no {key}")
            return None
        return found[0][1], found[0][2]

    def value(self, key):
        values, line = self.values(key)
        if len(values) != 1:
            raise SimError(f"{self.where(line)}: {key} of {self.title()} is not one value")
        return values[0]

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.names[:1] == [name])]

    def child(self, kind, name):
        found = self.children(kind, name)
        if not found:
            raise SimError(f"{self.where()}: {self.title()} has no {kind} ({name})")
        if len(found) > 1:
            raise SimError(f"{self.where(found[1].line)}: {kind} ({name}) appears twice in {self.title()}")
        return found[0]


def liberty_tokens(text, source):
    found, position, line = [], 0, 1
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise SimError(f"{source}:{line}: cannot read {text[position:position + 20].splitlines()[0]!r}")
        token = match.group()
        if not token[0].isspace() and token[0] != "\\" and not token.startswith("/*"):
            found.append((token, line))
        line += token.count("\n")
        position = match.end()
    return found


def read_liberty(path):
    """The library group of a Liberty file, with every group's simple and complex attributes."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    tokens = liberty_tokens(text, path)
    position = 0

    def take(line):
        nonlocal position
        if position >= len(tokens):
            raise SimError(f"{path}:{line}: the file ends inside a statement")
        position += 1
        return tokens[position - 1]

    def word(token, line):
        if token[:1] in '{}():;,':
            raise SimError(f"{path}:{line}: unexpected {token!r}")
        return token[1:-1] if token.startswith('"') else token

    def arguments(line):
        found = []
        token, line = take(line)
        while token != ")":
            found.append(word(token, line))
            token, line = take(line)
            if token == ",":
                token, line = take(line)
            elif token != ")":
                raise SimError(f"{path}:{line}: expected a comma or a closing bracket, not {token!r}")
        return found

    def body(group):
        while True:
            token, line = take(group.line)
            if token == "}":
                return group
            key = word(token, line)
            token, line = take(line)
            if token == ":":
                value, _ = take(line)
                group.attributes.append((key, [word(value, line)], line))
                token, line = take(line)
                if token != ";":
                    raise SimError(f"{path}:{line}: expected a semicolon after {key}, not {token!r}")
            elif token == "(":
                names = arguments(line)
                token, _ = take(line)
                if token == "{":
                    group.groups.append(body(LibertyGroup(key, names, path, line)))
                elif token == ";":
                    group.attributes.append((key, names, line))
                else:
                    raise SimError(f"{path}:{line}: expected a semicolon or a group after {key}, not {token!r}")
            else:
                raise SimError(f"{path}:{line}: expected a colon or a bracket after {key}, not {token!r}")

    if not tokens or tokens[0][0] != "library":
        raise SimError(f"{path} is not a Liberty file: it does not start with a library group")
    take(1)
    token, line = take(1)
    if token != "(":
        raise SimError(f"{path}:{line}: expected the library name")
    names = arguments(line)
    token, line = take(line)
    if token != "{":
        raise SimError(f"{path}:{line}: expected the library group to open")
    top = body(LibertyGroup("library", names, path, line))
    if position < len(tokens):
        raise SimError(f"{path}:{tokens[position][1]}: text after the library group")
    return top


def liberty_number(text, group, line):
    if not NUMBER.match(text.strip()):
        raise SimError(f"{group.where(line)}: {text.strip()!r} in {group.title()} is not a number")
    return float(text)


def liberty_list(group, key):
    values, line = group.values(key)
    return [liberty_number(item, group, line) for value in values for item in value.split(",")]


def check_units(top):
    time = top.value("time_unit")
    capacitance, line = top.values("capacitive_load_unit")
    if time != "1ns" or len(capacitance) != 2 or capacitance[1].lower() != "pf" \
            or liberty_number(capacitance[0], top, line) != 1:
        raise SimError(f"{top.where()}: the Verilog delays are read in 1ns and 1pf units, "
                       f"not {time} and {' '.join(capacitance)}")
