"""Pass-gate synthesis by recursive Karnaugh-map minimisation.

An expression is written as the paper writes it. A name is a run of letters,
digits and underscores that begins with a letter or an underscore, so ab is
one name and never a followed by b. A name of two or more characters that ends
in n is the complement of the variable before the n, wherever it stands: in
the expression, in the control list and in a tree, so an is the complement of
a and cn the complement of c. A complement of a complement, such as ann, is
refused. When synthesize is not given the variables, they are the control
variables followed by the other variables in order of first appearance. A
caller that gives the variables may declare a name ending in n as a variable
of its own. A name that is one of the variables then means that variable, the
complement of a is written and printed as !a when both a and an are variables,
and the complement of a declared an is printed as !an. Juxtaposition and & are
AND, + and | are OR, ^ is XOR, and ! or ~ complements the operand that
follows. Complement binds tightest, then AND, then XOR, then OR. Round and
square brackets group, and 0 and 1 are the constants.

A complement prints as its variable followed by n, the name that the paper's
figures give it, for control and data literals alike: an bn[cn(dn) + c(d)].

Map rows and pattern bits are listed in Karnaugh (reflected Gray) order with
the first variable most significant, and groups and products are listed in
the order of the first row they select. A pattern is a leaf when it is
constant or has one variable left. Any other pattern drops its leading
variables that it does not depend on and is split on the next one. A
dual-rail network maps each output over the variables that its own
expression names, in the order of the cell's inputs.
"""

import itertools
import re
from dataclasses import dataclass, field

from arquet.circuit import Device

# the selector cover is an exact search, so the control list stays small
MAX_CONTROL = 4
MAX_VARIABLES = 10

# the parser and the evaluator recurse on brackets and complements, so nesting stops well short of
# python's own recursion limit
MAX_NESTING = 100

SUPPLY_VALUES = {"VDD": True, "VSS": False}
OPERATORS = set("()[]!~&+|^")
CLOSING = {"(": ")", "[": "]"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|(\S))")


class SynthError(Exception):
    pass


class MismatchError(SynthError):
    pass


@dataclass(frozen=True)
class Expr:
    op: str
    operands: tuple = ()
    name: str = ""
    value: bool = False


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    column: int


@dataclass(eq=False)
class Constant:
    value: bool


@dataclass(eq=False)
class Literal:
    variable: str
    positive: bool


@dataclass(eq=False)
class Group:
    rows: list
    pattern: tuple
    products: list
    child: object


@dataclass(eq=False)
class Split:
    variables: tuple
    table: tuple
    control: tuple
    groups: list


@dataclass
class Tree:
    text: str
    expression: Expr
    variables: tuple
    control: tuple
    root: Split


@dataclass
class PassNetwork:
    outputs: list
    devices: list
    functions: dict
    nodes: list
    links: list = field(default_factory=list)
    trees: dict = field(default_factory=dict)


# expression parsing

def tokenize(text):
    tokens = []
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if match is None:
            return tokens
        for kind, index in (("name", 1), ("number", 2), ("symbol", 3)):
            if match.group(index) is not None:
                tokens.append(Token(kind, match.group(index), match.start(index) + 1))
        position = match.end()


class Parser:
    def __init__(self, text, variables):
        self.known = set(variables)
        self.tokens = tokenize(text)
        self.index = 0
        self.depth = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def accept(self, symbols):
        token = self.peek()
        if token is not None and token.kind == "symbol" and token.text in symbols:
            self.index += 1
            return token
        return None

    def parse(self):
        if not self.tokens:
            raise SynthError("empty expression")
        self.check_symbols()
        expression = self.union()
        token = self.peek()
        if token is not None:
            raise SynthError(f"unexpected {token.text!r} at column {token.column}")
        return expression

    def check_symbols(self):
        open_brackets = []
        for token in self.tokens:
            if token.kind != "symbol":
                continue
            if token.text not in OPERATORS:
                raise SynthError(f"unknown token {token.text!r} at column {token.column}")
            if token.text in CLOSING:
                open_brackets.append(token)
            elif token.text in ")]":
                if not open_brackets:
                    raise SynthError(
                        f"unbalanced bracket: {token.text!r} at column {token.column} "
                        "has no opening bracket")
                opening = open_brackets.pop()
                if CLOSING[opening.text] != token.text:
                    raise SynthError(
                        f"unbalanced bracket: {token.text!r} at column {token.column} "
                        f"closes {opening.text!r} at column {opening.column}")
        if open_brackets:
            opening = open_brackets[-1]
            raise SynthError(
                f"unbalanced bracket: {opening.text!r} at column {opening.column} "
                "is never closed")

    def union(self):
        terms = [self.exclusive()]
        while self.accept("+|"):
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else Expr("or", tuple(terms))

    def exclusive(self):
        terms = [self.product()]
        while self.accept("^"):
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else Expr("xor", tuple(terms))

    def product(self):
        factors = [self.unary()]
        while True:
            if self.accept("&"):
                factors.append(self.unary())
            elif self.starts_operand(self.peek()):
                factors.append(self.unary())
            else:
                break
        return factors[0] if len(factors) == 1 else Expr("and", tuple(factors))

    @staticmethod
    def starts_operand(token):
        if token is None:
            return False
        return token.kind != "symbol" or token.text in "([!~"

    def deeper(self, token):
        self.depth += 1
        if self.depth > MAX_NESTING:
            raise SynthError(f"brackets and complements nest deeper than {MAX_NESTING} levels "
                             f"at column {token.column}")

    def unary(self):
        token = self.accept("!~")
        if token is None:
            return self.atom()
        self.deeper(token)
        operand = self.unary()
        self.depth -= 1
        return Expr("not", (operand,))

    def atom(self):
        token = self.peek()
        if not self.starts_operand(token):
            if token is None:
                raise SynthError("expression ends where an operand is expected")
            raise SynthError(f"expected an operand at column {token.column}, found {token.text!r}")
        self.take()
        if token.kind == "symbol":
            self.deeper(token)
            inner = self.union()
            self.take()
            self.depth -= 1
            return inner
        if token.kind == "number":
            if token.text not in ("0", "1"):
                raise SynthError(f"unknown token {token.text!r} at column {token.column}")
            return Expr("const", value=token.text == "1")
        if token.text in self.known:
            return Expr("var", name=token.text)
        if token.text.endswith("n") and token.text[:-1] in self.known:
            return Expr("not", (Expr("var", name=token.text[:-1]),))
        raise SynthError(f"unknown token {token.text!r} at column {token.column}")


def check_names(names, role):
    names = tuple(names)
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise SynthError(f"{name!r} is not a usable {role} name")
    for name in names:
        if names.count(name) > 1:
            raise SynthError(f"{role} {name} is named twice")
    return names


def parse(text, variables):
    variables = check_names(variables, "variable")
    return Parser(text, variables).parse()


def evaluate(expr, assignment):
    if expr.op == "var":
        if expr.name not in assignment:
            raise SynthError(f"no value for variable {expr.name}")
        value = assignment[expr.name]
        if value not in (0, 1):
            raise SynthError(f"variable {expr.name} has value {value!r}, not 0 or 1")
        return bool(value)
    if expr.op == "const":
        return expr.value
    values = [evaluate(operand, assignment) for operand in expr.operands]
    if expr.op == "not":
        return not values[0]
    if expr.op == "and":
        return all(values)
    if expr.op == "or":
        return any(values)
    if expr.op == "xor":
        return sum(values) % 2 == 1
    raise SynthError(f"unknown operator {expr.op!r}")


def names_in(expr):
    if expr.op == "var":
        return {expr.name}
    return set().union(*(names_in(operand) for operand in expr.operands))


def variable_of(name):
    if len(name) < 2 or not name.endswith("n"):
        return name
    stem = name[:-1]
    if len(stem) > 1 and stem.endswith("n"):
        raise SynthError(f"{name} is the complement of {stem}, which is already the complement of {stem[:-1]}")
    return stem


def infer_variables(text, control):
    found = list(control)
    for token in tokenize(text):
        if token.kind == "name" and variable_of(token.text) not in found:
            found.append(variable_of(token.text))
    return found


def control_variables(control, variables=None):
    control = check_names(control, "control variable")
    if not control:
        raise SynthError("no control variables")
    resolved = []
    for name in control:
        variable = name if variables is not None and name in variables else variable_of(name)
        if variable in resolved:
            first = control[resolved.index(variable)]
            raise SynthError(f"control variable {variable} is named twice, as {first} and {name}")
        resolved.append(variable)
    if len(resolved) > MAX_CONTROL:
        raise SynthError(f"{len(resolved)} control variables, at most {MAX_CONTROL} allowed")
    return tuple(resolved)


# truth tables and maps

def truth_table(expr, variables):
    return tuple(
        evaluate(expr, dict(zip(variables, bits)))
        for bits in itertools.product((False, True), repeat=len(variables)))


def gray(count):
    return [index ^ (index >> 1) for index in range(1 << count)]


def bits_text(pattern):
    variables, table = pattern
    return "[" + "".join("1" if table[index] else "0" for index in gray(len(variables))) + "]"


def depends_on_first(table):
    half = len(table) // 2
    return table[:half] != table[half:]


def prime_implicants(rows, count):
    full = (1 << count) - 1
    current = {(full, row) for row in rows}
    primes = set()
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current), 2):
            if first[0] != second[0]:
                continue
            difference = first[1] ^ second[1]
            if difference and not difference & (difference - 1):
                merged.add((first[0] & ~difference, first[1] & ~difference))
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def literal_count(implicant):
    return bin(implicant[0]).count("1")


def covers(implicant, row):
    mask, value = implicant
    return row & mask == value


def minimal_cover(rows, count):
    position = {row: index for index, row in enumerate(gray(count))}
    primes = sorted(
        prime_implicants(rows, count),
        key=lambda p: (literal_count(p), min(position[r] for r in rows if covers(p, r)), p))
    best = {"cover": None, "cost": None}

    def search(uncovered, chosen):
        cost = (len(chosen), sum(literal_count(p) for p in chosen))
        if not uncovered:
            if best["cost"] is None or cost < best["cost"]:
                best["cover"], best["cost"] = list(chosen), cost
            return
        if best["cost"] is not None and (cost[0] + 1, cost[1]) >= best["cost"]:
            return
        row = min(uncovered, key=lambda r: (sum(covers(p, r) for p in primes), position[r]))
        for prime in primes:
            if covers(prime, row):
                search({r for r in uncovered if not covers(prime, r)}, chosen + [prime])

    search(set(rows), [])
    return sorted(
        best["cover"],
        key=lambda p: (min(position[r] for r in rows if covers(p, r)), literal_count(p), p))


def product_literals(implicant, control):
    mask, value = implicant
    count = len(control)
    literals = []
    for index, variable in enumerate(control):
        bit = 1 << (count - 1 - index)
        if mask & bit:
            literals.append((variable, bool(value & bit)))
    return tuple(literals)


class Builder:
    def __init__(self):
        self.memo = {}

    def reduce(self, variables, table):
        while len(variables) > 1 and not depends_on_first(table):
            variables, table = variables[1:], table[:len(table) // 2]
        return variables, table

    def leaf(self, variables, table):
        if all(table) or not any(table):
            return Constant(table[0])
        if len(variables) == 1:
            return Literal(variables[0], table == (False, True))
        return None

    def node(self, variables, table):
        variables, table = self.reduce(variables, table)
        leaf = self.leaf(variables, table)
        if leaf is not None:
            return leaf
        key = (variables, table)
        if key not in self.memo:
            self.memo[key] = self.split(variables, table, variables[:1])
        return self.memo[key]

    def root(self, variables, table, net):
        variables, table = self.reduce(variables, table)
        leaf = self.leaf(variables, table)
        if isinstance(leaf, Constant):
            raise SynthError(f"{net} is the constant {int(leaf.value)} and needs no pass network")
        if isinstance(leaf, Literal):
            raise SynthError(f"{net} is the literal {leaf.variable} and needs no pass network")
        return self.split(variables, table, variables[:1])

    def split(self, variables, table, control):
        data = variables[len(control):]
        size = 1 << len(data)
        rows = {}
        for row in gray(len(control)):
            rows.setdefault(table[row * size:(row + 1) * size], []).append(row)
        groups = []
        for pattern, members in rows.items():
            products = [product_literals(p, control) for p in minimal_cover(members, len(control))]
            groups.append(Group(members, (data, pattern), products, self.node(data, pattern)))
        return Split(variables, table, control, groups)


def node_value(node, assignment):
    if isinstance(node, Constant):
        return node.value
    if isinstance(node, Literal):
        return bool(assignment[node.variable]) == node.positive
    active = [
        group for group in node.groups
        if any(all(bool(assignment[v]) == p for v, p in product) for product in group.products)]
    if len(active) != 1:
        raise SynthError(f"{len(active)} selectors of a node over {', '.join(node.variables)} "
                         f"are true at {assignment}")
    return node_value(active[0].child, assignment)


# single trees

def synthesize(text, control, variables=None):
    inferred = variables is None
    if not inferred:
        variables = check_names(variables, "variable")
    control = control_variables(control, variables)
    if inferred:
        variables = infer_variables(text, control)
    variables = check_names(variables, "variable")
    for name in control:
        if name not in variables:
            raise SynthError(f"control variable {name} is not one of the variables")
    if len(variables) > MAX_VARIABLES:
        raise SynthError(f"{len(variables)} variables, at most {MAX_VARIABLES} allowed")

    expression = parse(text, variables)
    if len(variables) == len(control):
        raise SynthError(f"control {', '.join(control)} leaves no data variable")

    # a control variable that the expression lacks only splits the map into equal rows, so one must be named
    if inferred:
        absent = [name for name in control if name not in names_in(expression)]
        if absent == list(control) and len(control) == 1:
            raise SynthError(f"control variable {control[0]} is not in the expression")
        if absent == list(control):
            raise SynthError(f"none of the control variables {', '.join(control)} is in the expression")

    order = control + tuple(v for v in variables if v not in control)
    root = Builder().split(order, truth_table(expression, order), control)
    tree = Tree(text, expression, variables, control, root)

    misses = differences(tree, text, variables)
    if misses:
        raise MismatchError(f"tree differs from {text!r} at {len(misses)} inputs, first {misses[0]}")
    return tree


def differences(tree, text, variables=None):
    variables = tree.variables if variables is None else check_names(variables, "variable")
    for name in tree.variables:
        if name not in variables:
            raise SynthError(f"tree variable {name} is not one of the variables")
    expression = parse(text, variables)
    result = []
    for bits in itertools.product((0, 1), repeat=len(variables)):
        assignment = dict(zip(variables, bits))
        if node_value(tree.root, assignment) != evaluate(expression, assignment):
            result.append(assignment)
    return result


def literal_text(variable, positive, variables):
    if positive:
        return variable

    # only declared variables get here: a final n on them would read back as another variable or be refused
    if variable + "n" in variables or (len(variable) > 1 and variable.endswith("n")):
        return "!" + variable
    return variable + "n"


def selector_text(product, variables):
    if not product:
        return "1"
    return " ".join(literal_text(v, p, variables) for v, p in product)


def patterns(tree):
    return [
        (selector_text(product, tree.variables), bits_text(group.pattern))
        for group in tree.root.groups for product in group.products]


def render(node, variables):
    if isinstance(node, Constant):
        return "1" if node.value else "0"
    if isinstance(node, Literal):
        return literal_text(node.variable, node.positive, variables)
    terms = []
    for group in node.groups:
        inner = render(group.child, variables)
        wrapped = f"[{inner}]" if isinstance(group.child, Split) else f"({inner})"
        for product in group.products:
            terms.append(selector_text(product, variables) + wrapped if product else inner)
    return " + ".join(terms)


def format_tree(tree, output="F"):
    return f"{output} = {render(tree.root, tree.variables)}"


def report(tree, output="F"):
    """The map, its patterns with their selectors, each pattern's subtree and the checked tree."""
    data = tree.root.variables[len(tree.control):]
    names = {id(group): f"x{index}" for index, group in enumerate(tree.root.groups, start=1)}
    row_group = {row: group for group in tree.root.groups for row in group.rows}
    width = len(tree.control)
    columns = " ".join(format(code, f"0{len(data)}b") for code in gray(len(data)))
    lines = [
        f"expression {tree.text.strip()}",
        f"control {', '.join(tree.control)}, data {', '.join(data)}",
        "",
        f"map in Karnaugh order, rows {' '.join(tree.control)}, columns {' '.join(data)} = {columns}",
    ]
    for row in gray(width):
        group = row_group[row]
        lines.append(f"  {format(row, f'0{width}b')}  {bits_text(group.pattern)}  {names[id(group)]}")
    lines.append("")
    for group in tree.root.groups:
        selector = " + ".join(selector_text(product, tree.variables) for product in group.products)
        lines.append(f"{names[id(group)]} = {bits_text(group.pattern)}  selector {selector}")
    lines.append("")
    for group in tree.root.groups:
        lines.append(f"{names[id(group)]} = {render(group.child, tree.variables)}")
    lines += [
        "",
        format_tree(tree, output),
        f"{count_devices(tree)} pass devices, equal to the expression at all "
        f"{1 << len(tree.variables)} inputs",
    ]
    return "\n".join(lines)


def compare(text, tree_text, control):
    """Inputs where a tree in the paper's notation differs from an expression."""
    control = control_variables(control)
    variables = check_names(infer_variables(text, control), "variable")
    if len(variables) > MAX_VARIABLES:
        raise SynthError(f"{len(variables)} variables, at most {MAX_VARIABLES} allowed")
    expression = parse(text, variables)

    # blank the output name rather than cut it, so that columns count from the start of the tree
    output, equals, body = tree_text.partition("=")
    if equals:
        if not NAME.match(output.strip()):
            raise SynthError(f"tree: {output.strip()!r} before = is not an output name")
        tree_text = " " * (len(output) + 1) + body
    try:
        for token in tokenize(tree_text):
            if token.kind == "name" and token.text not in variables:
                variable = variable_of(token.text)
                if variable not in variables:
                    raise SynthError(f"variable {variable} at column {token.column} is not in the expression "
                                     "or the control")
        tree = parse(tree_text, variables)
    except SynthError as error:
        raise SynthError(f"tree: {error}") from None
    rows = []
    for bits in itertools.product((0, 1), repeat=len(variables)):
        assignment = dict(zip(variables, bits))
        want, have = evaluate(expression, assignment), evaluate(tree, assignment)
        if want != have:
            rows.append((bits, have, want))
    return variables, rows


def trie(products):
    root = {}
    for product in products:
        level = root
        for literal in product:
            level = level.setdefault(literal, {})
    return root


def count_devices(tree):
    seen, pending, total = set(), [tree.root], 0
    while pending:
        node = pending.pop()
        if id(node) in seen:
            continue
        seen.add(id(node))
        for group in node.groups:
            stack = [trie(group.products)]
            while stack:
                level = stack.pop()
                total += len(level)
                stack.extend(level.values())
            if isinstance(group.child, Split):
                pending.append(group.child)
    return total


# dual-rail pass networks

def conjoin(factors):
    flat = []
    for factor in factors:
        if factor == ("const", True):
            continue
        if factor == ("const", False):
            return factor
        flat.extend(factor[1] if factor[0] == "and" else [factor])
    if not flat:
        return ("const", True)
    return flat[0] if len(flat) == 1 else ("and", flat)


def disjoin(terms):
    flat = []
    for term in terms:
        if term == ("const", False):
            continue
        if term == ("const", True):
            return term
        flat.extend(term[1] if term[0] == "or" else [term])
    if not flat:
        return ("const", False)
    return flat[0] if len(flat) == 1 else ("or", flat)


def logic(node, pin):
    if isinstance(node, Constant):
        return ("const", node.value)
    if isinstance(node, Literal):
        return ("pin", pin(node.variable, node.positive))
    terms = []
    for group in node.groups:
        child = logic(group.child, pin)
        for product in group.products:
            terms.append(conjoin([("pin", pin(v, p)) for v, p in product] + [child]))
    return disjoin(terms)


def liberty(term, nested=False):
    kind, body = term
    if kind == "const":
        return "1" if body else "0"
    if kind == "pin":
        return body
    joiner = " & " if kind == "and" else " | "
    text = joiner.join(liberty(part, True) for part in body)
    return f"({text})" if nested else text


def dual_rail(outputs, variables, pin, prefix="N", control=None, share=True):
    variables = check_names(variables, "variable")
    if len(variables) > MAX_VARIABLES:
        raise SynthError(f"{len(variables)} variables, at most {MAX_VARIABLES} allowed")
    order = variables
    if control is not None:
        control = check_names(control, "control variable")
        if not control or len(control) > MAX_CONTROL:
            raise SynthError(f"{len(control)} control variables, 1 to {MAX_CONTROL} allowed")
        for name in control:
            if name not in variables:
                raise SynthError(f"control variable {name} is not one of the variables")
        order = control + tuple(v for v in variables if v not in control)

    # pins and output nets
    pins = {(v, p): pin(v, p) for v in variables for p in (True, False)}
    taken = set(SUPPLY_VALUES)
    for net in pins.values():
        if not isinstance(net, str) or net in taken:
            raise SynthError(f"pin {net!r} is a supply or serves two literals")
        taken.add(net)
    output_nets = [net for entry in outputs for net in entry[:2]]
    if not output_nets:
        raise SynthError("no outputs")
    for net in output_nets:
        if net in taken:
            raise SynthError(f"output {net} is a supply, a pin or another output")
        taken.add(net)

    # trees, sharing pattern nodes across both rails
    builder = Builder()
    roots, tables = [], {}
    for true_net, complement_net, text in outputs:
        expression = parse(text, variables)
        used = names_in(expression)
        support = tuple(v for v in order if v in used or v in (control or ()))
        part, whole = truth_table(expression, support), truth_table(expression, order)
        for net, invert in ((true_net, False), (complement_net, True)):
            rail = tuple(value != invert for value in part)
            if not share:
                builder = Builder()
            if control is None:
                root = builder.root(support, rail, net)
            else:
                root = builder.split(support, rail, control)
                if any(not product for group in root.groups for product in group.products):
                    raise SynthError(f"{net} does not depend on its control variables")
            expected = tuple(value != invert for value in whole)
            for index, bits in enumerate(itertools.product((0, 1), repeat=len(order))):
                if node_value(root, dict(zip(order, bits))) != expected[index]:
                    raise MismatchError(f"tree of {net} differs from its expression at {bits}")
            roots.append((net, root))
            tables[net] = expected

    # pattern node nets, breadth first from the outputs
    named, nodes = {}, []
    queue = [root for _, root in roots]
    for node in queue:
        for group in node.groups:
            child = group.child
            if isinstance(child, Split) and id(child) not in named:
                named[id(child)] = f"n{len(named) + 1}"
                nodes.append(child)
                queue.append(child)

    def net_of(node):
        if isinstance(node, Constant):
            return "VDD" if node.value else "VSS"
        if isinstance(node, Literal):
            return pins[(node.variable, node.positive)]
        return named[id(node)]

    def passed(node):
        if isinstance(node, Constant):
            return "1" if node.value else "0"
        return net_of(node)

    # series chains, sharing the devices next to the node
    edges, links = [], []

    def emit(drain, level, source):
        for (variable, positive), below in level.items():
            target = source
            if below:
                target = f"n{len(nodes) + len(links) + 1}"
                links.append(target)
            edges.append((drain, pins[(variable, positive)], target))
            if below:
                emit(target, below, source)

    owners = roots + [(named[id(node)], node) for node in nodes]
    for net, node in owners:
        for group in node.groups:
            emit(net, trie(group.products), net_of(group.child))
    for net in [named[id(node)] for node in nodes] + links:
        if net in taken:
            raise SynthError(f"internal net {net} clashes with a pin or an output")

    # stack depth through each device
    below, above = {}, {}

    def depth_below(net):
        if net not in below:
            below[net] = max((1 + depth_below(s) for d, _, s in edges if d == net), default=0)
        return below[net]

    def depth_above(net):
        if net not in above:
            above[net] = max((1 + depth_above(d) for d, _, s in edges if s == net), default=0)
        return above[net]

    devices = [
        Device(f"{prefix}{index}", "nmos", drain, gate, source,
               depth_above(drain) + 1 + depth_below(source))
        for index, (drain, gate, source) in enumerate(edges, start=1)]

    # functions and tree notation
    functions = {net: liberty(logic(root, lambda v, p: pins[(v, p)])) for net, root in roots}
    trees = {}
    for net, node in owners:
        terms = []
        for group in node.groups:
            for product in group.products:
                selector = " ".join(pins[literal] for literal in product)
                terms.append(f"{selector}({passed(group.child)})")
        trees[net] = " + ".join(terms)

    network = PassNetwork(output_nets, devices, functions,
                          [named[id(node)] for node in nodes], links, trees)

    # switch-level check of the emitted devices
    for index, bits in enumerate(itertools.product((False, True), repeat=len(order))):
        inputs = {}
        for variable, bit in zip(order, bits):
            inputs[pins[(variable, True)]] = bit
            inputs[pins[(variable, False)]] = not bit
        values = resolve(network, inputs)
        for net in output_nets:
            if values[net] != tables[net][index]:
                raise MismatchError(f"pass network drives {net} wrong at {dict(zip(order, bits))}")
    return network


def resolve(network, inputs):
    values = dict(SUPPLY_VALUES)
    for name, value in inputs.items():
        if name in SUPPLY_VALUES:
            raise SynthError(f"{name} is a supply and takes no input value")
        if value not in (0, 1):
            raise SynthError(f"input {name} has value {value!r}, not 0 or 1")
        values[name] = bool(value)

    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in network.devices:
        if device.kind != "nmos":
            raise SynthError(f"{device.name} is {device.kind}, and only nMOS pass devices resolve")
        if device.gate not in values:
            raise SynthError(f"{device.name} has its gate on {device.gate}, which has no value")
        find(device.drain)
        find(device.source)
        if values[device.gate]:
            parent[find(device.drain)] = find(device.source)

    members = {}
    for net in list(parent) + list(network.outputs):
        members.setdefault(find(net), []).append(net)
    sources = {}
    for group, nets in members.items():
        driven = [net for net in dict.fromkeys(nets) if net in values]
        if len(driven) > 1:
            states = ", ".join(f"{net} = {int(values[net])}" for net in driven)
            raise SynthError(f"one node joins {states}")
        sources[group] = driven

    result = {}
    for net in network.outputs:
        driven = sources[find(net)]
        if not driven:
            raise SynthError(f"{net} floats")
        result[net] = values[driven[0]]
    return result
