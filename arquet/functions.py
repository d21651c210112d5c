import functools
import re

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")
SUPPLY_USES = ("power", "ground")


class FunctionError(ValueError):
    pass


def tokens(text):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"unexpected character {text[position:].lstrip()[:1]!r} in function {text!r}")
        name, constant, operator = match.groups()
        if name:
            found.append(("pin", name))
        elif constant:
            found.append(("const", int(constant)))
        else:
            found.append(("op", operator))
        position = match.end()
    return found


class _Parser:
    # Liberty binds XOR tighter than AND, unlike Verilog. Functions are parsed with Liberty
    # precedence and written back fully bracketed, so both views read them alike.

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def fail(self, what):
        raise FunctionError(f"{what} in function {self.text!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, *operators):
        item = self.peek()
        if item and item[0] == "op" and item[1] in operators:
            self.position += 1
            return True
        return False

    def parse(self):
        if not self.items:
            self.fail("nothing to parse")
        tree = self.disjunction()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.take("|", "+"):
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def starts_operand(self):
        item = self.peek()
        return item is not None and (item[0] != "op" or item[1] in "!(")

    def conjunction(self):
        terms = [self.exclusive()]
        while self.take("&", "*") or self.starts_operand():
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def exclusive(self):
        terms = [self.inversion()]
        while self.take("^"):
            terms.append(self.inversion())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def inversion(self):
        if self.take("!"):
            return ("not", self.inversion())
        node = self.primary()
        while self.take("'"):
            node = ("not", node)
        return node

    def primary(self):
        item = self.peek()
        if item is None:
            self.fail("missing operand at the end")
        if item[0] in ("pin", "const"):
            self.position += 1
            return item
        if self.take("("):
            node = self.disjunction()
            if not self.take(")"):
                self.fail("unbalanced parenthesis")
            return node
        self.fail(f"unexpected {item[1]!r}")


def parse(text):
    """Parse a Liberty function string into a tree of pin, const, not, and, or, xor nodes."""
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not a string")
    return _parsed(text)


# the characteriser evaluates each function tens of thousands of times a session
@functools.lru_cache(maxsize=4096)
def _parsed(text):
    return _Parser(text).parse()


def pins(tree):
    kind = tree[0]
    if kind == "pin":
        return {tree[1]}
    if kind == "const":
        return set()
    if kind == "not":
        return pins(tree[1])
    return set().union(*(pins(term) for term in tree[1]))


def render(tree, notation, top=True):
    operators, inversion, constants = notation
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return constants[tree[1]]
    if kind == "not":
        return inversion + render(tree[1], notation, top=False)
    text = f" {operators[kind]} ".join(render(term, notation, top=False) for term in tree[1])
    return text if top else f"({text})"


def products(tree, negated=False):
    """The tree as a sum of products, each product a list of (pin, positive) literals."""
    kind = tree[0]
    if kind == "pin":
        return [[(tree[1], not negated)]]
    if kind == "const":
        return [[]] if tree[1] != negated else []
    if kind == "not":
        return products(tree[1], not negated)
    if kind == "xor":
        first, rest = tree[1][0], tree[1][1:]
        rest = rest[0] if len(rest) == 1 else ("xor", rest)
        if negated:
            expanded = ("or", [("and", [first, rest]), ("and", [("not", first), ("not", rest)])])
        else:
            expanded = ("or", [("and", [first, ("not", rest)]), ("and", [("not", first), rest])])
        return products(expanded)
    terms = [products(term, negated) for term in tree[1]]
    if (kind == "or") != negated:
        found = [product for term in terms for product in term]
    else:
        found = [[]]
        for term in terms:
            found = [left + right for left in found for right in term]

    # contradictions and repeats
    kept = []
    for product in found:
        product = list(dict.fromkeys(product))
        if any((pin, not positive) in product for pin, positive in product):
            continue
        if product not in kept:
            kept.append(product)
    return kept


def render_condition(tree):
    """A specify condition without brackets, which Yosys refuses inside a condition."""
    found = products(tree)
    if not found:
        return "1'b0"
    if [] in found:
        return "1'b1"
    return " | ".join(" & ".join(pin if positive else f"~{pin}" for pin, positive in product)
                      for product in found)


VERILOG = ({"and": "&", "or": "|", "xor": "^"}, "~", ("1'b0", "1'b1"))
LIBERTY = ({"and": "&", "or": "|", "xor": "^"}, "!", ("0", "1"))


def function_tree(cell, output):
    if output not in cell.functions:
        raise FunctionError(f"{cell.name}: output {output} has no function")
    tree = parse(cell.functions[output])
    strangers = sorted(pins(tree) - set(cell.inputs))
    if strangers:
        raise FunctionError(f"{cell.name}: function of {output} uses {', '.join(strangers)}, "
                            f"which {'is' if len(strangers) == 1 else 'are'} not input pins")
    return tree


def check_functions(cell):
    outputs = set(cell.outputs)
    extra = sorted(set(cell.functions) - outputs)
    if extra:
        raise FunctionError(f"{cell.name}: functions given for {', '.join(extra)}, which are not output pins")
    for true, complement in cell.pairs:
        for pin in (true, complement):
            if pin not in cell.inputs:
                raise FunctionError(f"{cell.name}: pair ({true}, {complement}) names {pin}, which is not an input pin")
    return {output: function_tree(cell, output) for output in cell.outputs}


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    terms = [evaluate(term, values) for term in tree[1]]
    if kind == "and":
        return int(all(terms))
    if kind == "or":
        return int(any(terms))
    return sum(terms) % 2
