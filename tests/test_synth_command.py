import re

import pytest

from arquet import synth
from arquet.cli import main
from tests.test_synth import PAPER


def run(capsys, *argv):
    code = main(["synth", *argv])
    out, err = capsys.readouterr()
    return code, out, err


def pattern_lines(out):
    return re.findall(r"^(x\d+) = (\[[01]+\])  selector (.+)$", out, re.M)


def test_worked_example(capsys):
    worked = PAPER[0]
    code, out, _ = run(capsys, worked["expression"], "--control", "a,b")
    assert code == 0
    assert pattern_lines(out) == [("x1", "[1010]", "an bn"), ("x2", "[0011]", "b + a")]
    assert "x1 = cn(dn) + c(d)" in out
    assert "x2 = cn(0) + c(1)" in out
    tree = re.search(r"^F = .*$", out, re.M).group(0)
    assert tree == worked["tree"]
    assert synth.compare(worked["printed"].partition("=")[2], tree, ["a", "b"])[1] == []
    assert "8 pass devices, equal to the expression at all 16 inputs" in out


def test_map_rows_in_karnaugh_order(capsys):
    _, out, _ = run(capsys, PAPER[0]["expression"], "--control", "a,b")
    assert "columns c d = 00 01 11 10" in out
    rows = re.findall(r"^  ([01]{2})  (\[[01]+\])  (x\d)$", out, re.M)
    assert rows == [("00", "[1010]", "x1"), ("01", "[0011]", "x2"), ("11", "[0011]", "x2"),
                    ("10", "[0011]", "x2")]


def test_printed_expression_gives_four_patterns(capsys):
    printed = PAPER[1]
    code, out, _ = run(capsys, printed["expression"], "--control", "a,b")
    assert code == 0
    assert pattern_lines(out) == [("x1", "[1000]", "an bn"), ("x2", "[0000]", "an b"),
                                  ("x3", "[1111]", "a b"), ("x4", "[0111]", "a bn")]
    assert re.search(r"^F = .*$", out, re.M).group(0) == printed["tree"]
    assert printed["printed"] not in out


def test_tree_option_lists_the_differing_inputs(capsys):
    printed = PAPER[1]
    code, out, _ = run(capsys, printed["expression"], "--control", "a,b", "--tree", printed["printed"])
    assert code == 1
    assert "differs from the expression at 6 of 16 inputs" in out
    rows = re.findall(r"^  ([01] [01] [01] [01])  ([01])     ([01])$", out, re.M)
    assert rows == [("0 0 1 1", "1", "0"), ("0 1 1 0", "1", "0"), ("0 1 1 1", "1", "0"),
                    ("1 0 0 1", "0", "1"), ("1 1 0 0", "0", "1"), ("1 1 0 1", "0", "1")]


def test_tree_option_accepts_an_equal_tree(capsys):
    worked = PAPER[0]
    code, out, _ = run(capsys, worked["expression"], "--control", "a,b", "--tree", worked["printed"])
    assert code == 0
    assert "equals the expression at all 16 inputs" in out


@pytest.mark.parametrize("expression, control, message", [
    ("a b", "a,b", "control a, b leaves no data variable"),
    ("(a + b c", "a", "unbalanced bracket: '(' at column 1 is never closed"),
    ("a + b]", "a", "unbalanced bracket: ']' at column 6 has no opening bracket"),
    ("a # b", "a", "unknown token '#' at column 3"),
    ("", "a", "empty expression"),
    ("a b", "a,a", "control variable a is named twice"),
    ("a b", "e", "control variable e is not in the expression"),
    ("a b", "a,", "'' is not a usable control variable name"),
    ("a b", "", "no control variables"),
    ("a b", " ", "no control variables"),
    ("a b", "a,an", "control variable a is named twice, as a and an"),
    ("a b", "bn,a,b", "control variable b is named twice, as bn and b"),
    ("a b", "ann", "ann is the complement of an, which is already the complement of a"),
    ("a b +", "a", "expression ends where an operand is expected"),
    ("d + c", "a,b", "none of the control variables a, b is in the expression"),
    ("!" * 101 + "a b", "a", "brackets and complements nest deeper than 100 levels at column 101"),
])
def test_malformed_input_exits_with_its_message(capsys, expression, control, message):
    code, out, err = run(capsys, expression, "--control", control)
    assert code == 2
    assert out == ""
    assert err == f"arquet: synth: {message}\n"


def test_garbled_tree_exits(capsys):
    code, _, err = run(capsys, "a b", "--control", "a", "--tree", "a[b")
    assert code == 2
    assert "unbalanced bracket" in err


def test_wrong_tree_fails_the_command(capsys, monkeypatch):
    monkeypatch.setattr(synth.Builder, "node", lambda self, variables, table: synth.Constant(False))
    code, out, err = run(capsys, "a b c", "--control", "a")
    assert code == 1
    assert out == ""
    assert "tree differs from 'a b c'" in err


def test_control_complement(capsys):
    code, out, _ = run(capsys, "an b + a c", "--control", "an")
    assert code == 0
    assert "control a, data b, c" in out
    assert re.search(r"^F = .*$", out, re.M).group(0) == "F = an[bn(0) + b(1)] + a(c)"
    assert "!" not in out
    assert "equal to the expression at all 8 inputs" in out
    assert run(capsys, "an b + a c", "--control", "a")[1] == out


def test_data_complement_prints_in_the_paper_notation(capsys):
    code, out, _ = run(capsys, "b cn dn + a", "--control", "a,b")
    assert code == 0
    assert "control a, b, data c, d" in out
    assert "x2 = cn(dn) + c(0)" in out
    assert "cnn" not in out
    assert re.search(r"^F = .*$", out, re.M).group(0) == "F = an bn(0) + an b[cn(dn) + c(0)] + a(1)"


def test_absent_control_variable_splits_into_equal_rows(capsys):
    code, out, _ = run(capsys, "d + a c", "--control", "a,b")
    assert code == 0
    rows = re.findall(r"^  ([01]{2})  (\[[01]+\])  (x\d)$", out, re.M)
    assert rows == [("00", "[0011]", "x1"), ("01", "[0011]", "x1"), ("11", "[0111]", "x2"),
                    ("10", "[0111]", "x2")]
    assert pattern_lines(out) == [("x1", "[0011]", "an"), ("x2", "[0111]", "a")]
    assert "equal to the expression at all 16 inputs" in out


@pytest.mark.parametrize("tree, name, column", [("an(0) + a(z)", "z", 11), ("F = an(0) + a(zn)", "z", 15)])
def test_tree_over_an_unknown_variable_is_refused(capsys, tree, name, column):
    code, out, err = run(capsys, "a b", "--control", "a", "--tree", tree)
    assert code == 2
    assert out == ""
    assert err == f"arquet: synth: tree: variable {name} at column {column} is not in the expression or the control\n"


def test_tree_over_a_control_variable_outside_the_expression(capsys):
    code, out, _ = run(capsys, "a b", "--control", "a,e", "--tree", "an(0) + a(b)")
    assert code == 0
    assert "equals the expression at all 8 inputs" in out


@pytest.mark.parametrize("tree, message", [
    ("", "tree: empty expression"),
    ("x + y = a(b)", "tree: 'x + y' before = is not an output name"),
    ("an(0) + a(bnn)", "tree: bnn is the complement of bn, which is already the complement of b"),
])
def test_garbled_tree_exits_with_its_message(capsys, tree, message):
    code, out, err = run(capsys, "a b", "--control", "a", "--tree", tree)
    assert code == 2
    assert out == ""
    assert err == f"arquet: synth: {message}\n"


def test_wrong_tree_over_a_control_complement_fails_the_command(capsys, monkeypatch):
    monkeypatch.setattr(synth.Builder, "node", lambda self, variables, table: synth.Constant(False))
    code, out, err = run(capsys, "d + a c", "--control", "an,b")
    assert code == 1
    assert out == ""
    assert "tree differs from 'd + a c'" in err
