import itertools
from pathlib import Path

import pytest

from arquet.circuit import Device
from arquet.synth import (
    MAX_CONTROL, MAX_NESTING, MAX_VARIABLES, PassNetwork, SynthError, compare, count_devices,
    differences, dual_rail, evaluate, format_tree, parse, patterns, resolve, synthesize)

CASES = Path(__file__).parent / "cases" / "synth"


def read_cases(name, required, optional=()):
    records, record = [], {}
    lines = (CASES / name).read_text().splitlines() + [""]
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            if record:
                missing = set(required) - set(record)
                if missing:
                    raise ValueError(f"{name} line {number}: no {', '.join(sorted(missing))}")
                records.append(record)
                record = {}
            continue
        key, separator, value = line.partition(":")
        if not separator or key not in (*required, *optional) or key in record:
            raise ValueError(f"{name} line {number}: {line!r}")
        record[key] = value.strip()
    if not records:
        raise ValueError(f"{name} holds no cases")
    return records


def names(text):
    return [part.strip() for part in text.split(",") if part.strip()]


def entries(text):
    result = {}
    for part in text.split(";"):
        key, _, value = part.partition("=")
        result[key.strip()] = value.strip()
    return result


def minterms(function, variables):
    rows = itertools.product((0, 1), repeat=len(variables))
    terms = [
        " ".join(v if bit else v + "n" for v, bit in zip(variables, row))
        for index, row in enumerate(rows) if function >> index & 1]
    return " + ".join(terms) or "0"


def rail_pin(suffix):
    return lambda variable, positive: variable if positive else variable + suffix


def legal_inputs(variables, pin):
    for bits in itertools.product((0, 1), repeat=len(variables)):
        inputs = {}
        for variable, bit in zip(variables, bits):
            inputs[pin(variable, True)] = bit
            inputs[pin(variable, False)] = 1 - bit
        yield dict(zip(variables, bits)), inputs


# paper cases

PAPER = read_cases(
    "paper.txt",
    ("name", "expression", "control", "patterns", "tree", "devices", "printed", "differences"),
    ("miss",))


def printed_tree(record):
    return synthesize(record["printed"].partition("=")[2], names(record["control"]), list("abcd"))


@pytest.mark.parametrize("record", PAPER, ids=[r["name"] for r in PAPER])
def test_paper_patterns(record):
    tree = synthesize(record["expression"], names(record["control"]))
    expected = [tuple(part.split(" = ")) for part in record["patterns"].split("; ")]
    assert patterns(tree) == expected
    assert format_tree(tree) == record["tree"]
    assert count_devices(tree) == int(record["devices"])
    assert differences(tree, record["tree"].partition("=")[2]) == []


@pytest.mark.parametrize("record", PAPER, ids=[r["name"] for r in PAPER])
def test_paper_printed_tree_difference_count(record):
    misses = differences(printed_tree(record), record["expression"], list("abcd"))
    assert len(misses) == int(record["differences"])


@pytest.mark.parametrize("record", [
    pytest.param(r, marks=pytest.mark.xfail(strict=True, reason=r["miss"])) if "miss" in r else r
    for r in PAPER], ids=[r["name"] for r in PAPER])
def test_paper_printed_tree_implements_expression(record):
    assert differences(printed_tree(record), record["expression"], list("abcd")) == []


def test_worked_tree_matches_printed_tree():
    worked = PAPER[0]
    tree = synthesize(worked["expression"], names(worked["control"]))
    assert format_tree(tree) == format_tree(printed_tree(worked))
    assert differences(tree, worked["printed"].partition("=")[2]) == []


def test_printed_expression_misses_at_listed_inputs():
    printed = PAPER[1]
    misses = differences(printed_tree(printed), printed["expression"], list("abcd"))
    assert [(m["a"], m["b"], m["c"], m["d"]) for m in misses] == [
        (0, 0, 1, 1), (0, 1, 1, 0), (0, 1, 1, 1), (1, 0, 0, 1), (1, 1, 0, 0), (1, 1, 0, 1)]


# dual-rail networks

RAILS = read_cases(
    "rails.txt",
    ("name", "variables", "complement", "output", "expression", "trees", "functions",
     "nmos", "unshared", "units"))


def rails_network(record, share=True):
    true_net, complement_net = names(record["output"])
    return dual_rail(
        [(true_net, complement_net, record["expression"])], names(record["variables"]),
        rail_pin(record["complement"]), share=share)


@pytest.mark.parametrize("record", RAILS, ids=[r["name"] for r in RAILS])
def test_rails_network(record):
    network = rails_network(record)
    assert network.trees == entries(record["trees"])
    assert network.functions == entries(record["functions"])
    assert len(network.devices) == int(record["nmos"])
    assert {device.kind for device in network.devices} == {"nmos"}
    assert {device.units for device in network.devices} == {int(record["units"])}
    assert [device.name for device in network.devices] == [
        f"N{index}" for index in range(1, len(network.devices) + 1)]


@pytest.mark.parametrize("record", RAILS, ids=[r["name"] for r in RAILS])
def test_rails_network_without_sharing(record):
    assert len(rails_network(record, share=False).devices) == int(record["unshared"])


@pytest.mark.parametrize("record", RAILS, ids=[r["name"] for r in RAILS])
def test_rails_network_switches(record):
    network = rails_network(record)
    variables = names(record["variables"])
    true_net, complement_net = names(record["output"])
    expression = parse(record["expression"], variables)
    pins = [rail_pin(record["complement"])(v, p) for v in variables for p in (True, False)]
    for assignment, inputs in legal_inputs(variables, rail_pin(record["complement"])):
        values = resolve(network, inputs)
        assert values[true_net] == evaluate(expression, assignment)
        assert values[complement_net] == (not evaluate(expression, assignment))
        for net, function in network.functions.items():
            assert values[net] == evaluate(parse(function, pins), inputs)


def test_sum_shares_pattern_nodes():
    network = rails_network(RAILS[2])
    assert network.nodes == ["n1", "n2"]
    assert network.links == []
    sources = {}
    for device in network.devices:
        sources.setdefault(device.source, []).append(device.drain)
    assert sorted(sources["n1"]) == ["S", "S_N"]
    assert sorted(sources["n2"]) == ["S", "S_N"]


def test_pg_cell_over_legal_inputs():
    pin = rail_pin("_N")
    network = dual_rail([("G", "G_N", "A B"), ("P", "P_N", "A ^ B")], ["A", "B"], pin)
    assert len(network.devices) == 8
    assert network.outputs == ["G", "G_N", "P", "P_N"]
    for assignment, inputs in legal_inputs(["A", "B"], pin):
        values = resolve(network, inputs)
        g = bool(assignment["A"] and assignment["B"])
        p = assignment["A"] != assignment["B"]
        assert values == {"G": g, "G_N": not g, "P": p, "P_N": not p}


def test_chains_share_the_device_next_to_the_node():
    network = dual_rail(
        [("F", "F_N", "an (bn + c) d + !(an (bn + c)) dn")], list("abcd"), rail_pin("n"),
        control=["a", "b", "c"])
    assert network.trees["F"] == "an bn(d) + an c(d) + b cn(dn) + a(dn)"
    assert len(network.devices) == 12
    from_output = [d for d in network.devices if d.drain == "F" and d.gate == "an"]
    assert len(from_output) == 1
    link = from_output[0].source
    assert link in network.links
    assert sorted((d.gate, d.source) for d in network.devices if d.drain == link) == [
        ("bn", "d"), ("c", "d")]


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_units_take_the_deepest_path(order):
    outputs = {"short": ("P1", "P1_N", "a (c ^ d)"), "long": ("P2", "P2_N", "a b (c ^ d)")}
    network = dual_rail([outputs[name] for name in order], list("abcd"), rail_pin("n"))
    units = {(d.drain, d.gate): d.units for d in network.devices}
    assert units[("P1", "a")] == 2
    assert units[("P2", "a")] == 3
    shared = [d for d in network.devices if d.gate in ("c", "cn")]
    assert len(shared) == 4
    assert {d.units for d in shared} == {3}


def test_dual_rail_rejects_an_output_without_a_tree():
    with pytest.raises(SynthError, match="Y is the literal B and needs no pass network"):
        dual_rail([("Y", "Y_N", "B")], ["A", "B"], rail_pin("_N"))
    with pytest.raises(SynthError, match="Y is the literal A and needs no pass network"):
        dual_rail([("Y", "Y_N", "A")], ["A", "B"], rail_pin("_N"))
    network = dual_rail([("Y", "Y_N", "A (B + Bn)")], ["A", "B"], rail_pin("_N"))
    assert network.trees == {"Y": "A_N(0) + A(1)", "Y_N": "A_N(1) + A(0)"}
    with pytest.raises(SynthError, match="Y is the constant 1"):
        dual_rail([("Y", "Y_N", "A + An")], ["A"], rail_pin("_N"))


def test_dual_rail_rejects_clashing_nets():
    with pytest.raises(SynthError, match="output B is a supply, a pin or another output"):
        dual_rail([("B", "B_N", "A B")], ["A", "B"], rail_pin("_N"))
    with pytest.raises(SynthError, match="serves two literals"):
        dual_rail([("Y", "Y_N", "A B")], ["A", "B"], lambda variable, positive: variable)
    with pytest.raises(SynthError, match="internal net n1 clashes"):
        dual_rail([("S", "S_N", "a ^ b ^ n")], ["a", "b", "n"],
                  lambda variable, positive: variable if positive else variable + "1")


def test_each_output_is_mapped_over_its_own_inputs():
    outputs = [("GO", "GO_N", "G + GI P"), ("PO", "PO_N", "P PI")]
    network = dual_rail(outputs, ["G", "P", "GI", "PI"], rail_pin("_N"))
    assert network.trees["GO"] == "G_N(n1) + G(1)"
    assert network.trees["n1"] == "P_N(0) + P(GI)"
    assert network.trees["PO"] == "P_N(0) + P(PI)"
    assert len(network.devices) == 12
    assert not any("PI" in (d.gate, d.drain, d.source) for d in network.devices if d.drain in ("GO", "n1"))


# switch-level evaluator

def network_of(devices, outputs=("Y",)):
    return PassNetwork(list(outputs), [Device(*device) for device in devices], {}, [])


def test_resolve_follows_conducting_devices():
    network = network_of([("N1", "nmos", "Y", "A", "n1"), ("N2", "nmos", "n1", "B", "VDD"),
                          ("N3", "nmos", "Y", "A_N", "VSS")])
    assert resolve(network, {"A": 1, "A_N": 0, "B": 1}) == {"Y": True}
    assert resolve(network, {"A": 0, "A_N": 1, "B": 1}) == {"Y": False}


def test_resolve_rejects_a_floating_output():
    network = network_of([("N1", "nmos", "Y", "A", "n1"), ("N2", "nmos", "n1", "B", "VDD"),
                          ("N3", "nmos", "Y", "A_N", "VSS")])
    with pytest.raises(SynthError, match="Y floats"):
        resolve(network, {"A": 1, "A_N": 0, "B": 0})


@pytest.mark.parametrize("first, second", [("VDD", "VSS"), ("VSS", "VDD"), ("C", "VSS")])
def test_resolve_rejects_joined_sources(first, second):
    network = network_of([("N1", "nmos", "Y", "A", first), ("N2", "nmos", "Y", "B", second)])
    with pytest.raises(SynthError, match="one node joins"):
        resolve(network, {"A": 1, "B": 1, "C": 0})


def test_resolve_rejects_missing_and_garbled_inputs():
    network = network_of([("N1", "nmos", "Y", "A", "VDD")])
    with pytest.raises(SynthError, match="gate on A, which has no value"):
        resolve(network, {})
    with pytest.raises(SynthError, match="input A has value 2"):
        resolve(network, {"A": 2})
    with pytest.raises(SynthError, match="VDD is a supply"):
        resolve(network, {"A": 1, "VDD": 1})
    with pytest.raises(SynthError, match="only nMOS"):
        resolve(network_of([("P1", "pmos", "Y", "A", "VDD")]), {"A": 0})


# expressions and limits

MALFORMED = read_cases("malformed.txt", ("expression", "control", "error"), ("variables",))


@pytest.mark.parametrize("record", MALFORMED, ids=[r["error"] for r in MALFORMED])
def test_malformed_input_fails(record):
    variables = names(record["variables"]) if "variables" in record else None
    with pytest.raises(SynthError) as caught:
        synthesize(record["expression"], names(record["control"]), variables)
    assert str(caught.value) == record["error"]


def test_limits_are_reachable():
    control = [chr(ord("a") + index) for index in range(MAX_CONTROL)]
    tree = synthesize(" ^ ".join(control + ["z"]), control)
    assert len(patterns(tree)) == 1 << MAX_CONTROL
    variables = [chr(ord("a") + index) for index in range(MAX_VARIABLES)]
    tree = synthesize(" ".join(variables), ["a"])
    assert count_devices(tree) == 2 * (MAX_VARIABLES - 1)


@pytest.mark.parametrize("text, assignment, value", [
    ("an bn (c d + cn dn)", {"a": 0, "b": 0, "c": 1, "d": 1}, True),
    ("!a & ~b", {"a": 0, "b": 0}, True),
    ("a | b ^ b", {"a": 0, "b": 1}, False),
    ("a b ^ b", {"a": 0, "b": 1}, True),
    ("an", {"a": 0, "an": 0}, False),
    ("!a", {"a": 0, "an": 0}, True),
    ("[a + 1] 0", {"a": 1}, False),
])
def test_expression_syntax(text, assignment, value):
    assert evaluate(parse(text, list(assignment)), assignment) == value


def test_inferred_variables_read_a_final_n_as_complement():
    tree = synthesize("dn c + x a", ["a"])
    assert tree.variables == ("a", "d", "c", "x")
    tree = synthesize("b cn dn + a", ["a", "b"])
    assert tree.variables == ("a", "b", "c", "d")


# complements and control variables

def test_control_complement_names_its_variable():
    tree = synthesize("an b + a c", ["an"])
    assert tree.control == ("a",)
    assert tree.variables == ("a", "b", "c")
    assert format_tree(tree) == "F = an[bn(0) + b(1)] + a(c)"
    assert format_tree(tree) == format_tree(synthesize("an b + a c", ["a"]))


def test_data_complement_prints_like_a_control_complement():
    tree = synthesize("b cn dn + a", ["a", "b"])
    assert format_tree(tree) == "F = an bn(0) + an b[cn(dn) + c(0)] + a(1)"
    assert count_devices(tree) == 7


def test_one_letter_n_is_a_variable():
    tree = synthesize("nn b + n", ["n"])
    assert tree.variables == ("n", "b")
    assert format_tree(tree) == "F = nn(b) + n(1)"


@pytest.mark.parametrize("text, control, message", [
    ("ann b", ["a"], "ann is the complement of an, which is already the complement of a"),
    ("nnn b", ["b"], "nnn is the complement of nn, which is already the complement of n"),
    ("a b", ["ann"], "ann is the complement of an, which is already the complement of a"),
    ("a b", ["a", "an"], "control variable a is named twice, as a and an"),
    ("a b c", ["bn", "a", "b"], "control variable b is named twice, as bn and b"),
])
def test_complement_of_a_complement_and_doubled_control_fail(text, control, message):
    with pytest.raises(SynthError) as caught:
        synthesize(text, control)
    assert str(caught.value) == message


def test_declared_variable_ending_in_n_stays_a_variable():
    tree = synthesize("an b + a c", ["an"], ["a", "an", "b", "c"])
    assert tree.control == ("an",)
    assert format_tree(tree) == "F = !an[!a(0) + a(c)] + an[!a[bn(0) + b(1)] + a[bn(c) + b(1)]]"
    assert differences(tree, format_tree(tree).partition("=")[2]) == []


def test_absent_control_variable_splits_into_equal_rows():
    tree = synthesize("d + a c", ["a", "b"])
    assert tree.variables == ("a", "b", "d", "c")
    assert [group.rows for group in tree.root.groups] == [[0, 1], [3, 2]]
    assert patterns(tree) == [("an", "[0011]"), ("a", "[0111]")]
    assert format_tree(tree) == "F = an[dn(0) + d(1)] + a[dn(c) + d(1)]"
    assert differences(tree, "d + a c") == []


def test_absent_control_variables_need_one_present():
    tree = synthesize("d + b c", ["a", "b", "e"])
    assert patterns(tree) == [("bn", "[0011]"), ("b", "[0111]")]
    with pytest.raises(SynthError, match="none of the control variables a, b is in the expression"):
        synthesize("d + c", ["a", "b"])


@pytest.mark.parametrize("opening, closing", [("!", ""), ("(", ")"), ("[", "]")])
def test_nesting_limit(opening, closing):
    deepest = opening * MAX_NESTING + "a" + closing * MAX_NESTING
    tree = synthesize(deepest + " b", ["a"])
    assert differences(tree, "a b" if opening != "!" or MAX_NESTING % 2 == 0 else "an b") == []
    with pytest.raises(SynthError, match=f"nest deeper than {MAX_NESTING} levels at column {MAX_NESTING + 1}"):
        synthesize(opening + deepest + closing + " b", ["a"])
    with pytest.raises(SynthError, match="nest deeper"):
        synthesize(opening * 5000 + "a" + closing * 5000 + " b", ["a"])


# trees against expressions

def test_tree_over_an_unknown_variable_is_refused():
    with pytest.raises(SynthError) as caught:
        compare("a b", "an(0) + a(z)", ["a"])
    assert str(caught.value) == "tree: variable z at column 11 is not in the expression or the control"
    with pytest.raises(SynthError, match="variable z at column 15 is not"):
        compare("a b", "F = an(0) + a(zn)", ["a"])


def test_tree_over_a_control_variable_outside_the_expression_is_compared():
    variables, rows = compare("a b", "en(an(0) + a(b)) + e(an(0) + a(b))", ["a", "e"])
    assert list(variables) == ["a", "e", "b"]
    assert rows == []


@pytest.mark.parametrize("tree, message", [
    ("", "tree: empty expression"),
    ("F =", "tree: empty expression"),
    ("x + y = a(b)", "tree: 'x + y' before = is not an output name"),
    ("F = an(0) + a(b", "tree: unbalanced bracket: '(' at column 14 is never closed"),
    ("an(0) + a(bnn)", "tree: bnn is the complement of bn, which is already the complement of b"),
])
def test_garbled_tree_fails(tree, message):
    with pytest.raises(SynthError) as caught:
        compare("a b", tree, ["a"])
    assert str(caught.value) == message


def test_evaluate_rejects_missing_and_garbled_values():
    expression = parse("a b", ["a", "b"])
    with pytest.raises(SynthError, match="no value for variable b"):
        evaluate(expression, {"a": 1})
    with pytest.raises(SynthError, match="variable a has value 'x'"):
        evaluate(expression, {"a": "x", "b": 1})
    tree = synthesize("a b", ["a"])
    with pytest.raises(SynthError, match="tree variable b is not one of the variables"):
        differences(tree, "a", ["a"])


@pytest.mark.parametrize("control, expected", [
    (["a", "b", "c"], {"an bn", "b c"}),
    (["c", "b", "a"], {"bn an", "c b"}),
])
def test_selector_is_the_least_cover(control, expected):
    tree = synthesize("(an bn + b c) d + !(an bn + b c) dn", control, list("abcd"))
    selected = {selector for selector, bits in patterns(tree) if bits == "[01]"}
    assert selected == expected


# sweeps

TWO_INPUT = read_cases("two-input.txt", tuple(f"{function:x}" for function in range(16)))[0]


@pytest.mark.parametrize("function", sorted(TWO_INPUT, key=lambda key: int(key, 16)))
def test_two_input_function(function):
    tree = synthesize(minterms(int(function, 16), "ab"), ["a"], ["a", "b"])
    assert format_tree(tree) == TWO_INPUT[function]
    assert differences(tree, TWO_INPUT[function].partition("=")[2]) == []
    assert count_devices(tree) <= 2


SWEEP = read_cases("sweep.txt", ("control", "multiplexer", "misses"), ("miss",))


def sweep_params():
    params = []
    for record in SWEEP:
        misses = set(record["misses"].split())
        for function in range(256):
            case = (names(record["control"]), function, int(record["multiplexer"]))
            label = f"{''.join(case[0])}-{function:02x}"
            if f"{function:02x}" in misses:
                mark = pytest.mark.xfail(strict=True, reason=record["miss"])
                params.append(pytest.param(*case, marks=mark, id=label))
            else:
                params.append(pytest.param(*case, id=label))
    return params


def test_three_input_sweep_miss_count():
    counted = {}
    for record in SWEEP:
        misses = record["misses"].split()
        counted[record["control"]] = len(misses)
        found = 0
        for function in range(256):
            tree = synthesize(minterms(function, "abc"), names(record["control"]), ["a", "b", "c"])
            found += count_devices(tree) > int(record["multiplexer"])
        assert found == len(misses)
    print("three-input functions over a plain multiplexer tree, by control:",
          ", ".join(f"{control} {count}" for control, count in counted.items()))


def test_three_input_sweep_checks():
    for record in SWEEP:
        for function in range(256):
            text = minterms(function, "abc")
            tree = synthesize(text, names(record["control"]), ["a", "b", "c"])
            assert differences(tree, text) == []


@pytest.mark.parametrize("control, function, multiplexer", sweep_params())
def test_three_input_sweep_devices(control, function, multiplexer):
    tree = synthesize(minterms(function, "abc"), control, ["a", "b", "c"])
    assert count_devices(tree) <= multiplexer


# self-checks

def test_synthesize_fails_on_a_wrong_tree(monkeypatch):
    import arquet.synth as synth
    monkeypatch.setattr(synth.Builder, "node", lambda self, variables, table: synth.Constant(False))
    with pytest.raises(SynthError, match="tree differs from 'a b' at 1 inputs"):
        synthesize("a b", ["a"])


def test_dual_rail_fails_on_a_broken_chain(monkeypatch):
    import arquet.synth as synth
    whole = synth.trie
    monkeypatch.setattr(synth, "trie", lambda products: whole(products[:1]))
    with pytest.raises(SynthError, match="floats"):
        dual_rail([("F", "F_N", "an (bn + c) d + !(an (bn + c)) dn")], list("abcd"),
                  rail_pin("n"), control=["a", "b", "c"])
