import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "arquet"


def imports(path):
    """Every module that a file imports, at its top or inside a function, by its full name."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
    return found


def module_name(path):
    return ".".join(path.relative_to(PACKAGE.parent).with_suffix("").parts)


def within(names, package):
    return sorted(name for name in names if name == package or name.startswith(package + "."))


def cycle(graph):
    """One import cycle of the graph as a list of modules, or an empty list."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return []

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return []


SIM = sorted((PACKAGE / "sim").glob("*.py"))


@pytest.mark.parametrize("path", SIM, ids=lambda path: path.name)
def test_sim_imports_nothing_from_views(path):
    assert not within(imports(path), "arquet.views"), path


@pytest.mark.parametrize("name", ["functions.py", "liberty.py", "errors.py", "files.py"])
def test_shared_readers_sit_below_sim_and_views(name):
    found = imports(PACKAGE / name)
    assert not within(found, "arquet.sim") and not within(found, "arquet.views"), found


def test_sim_modules_import_each_other_without_a_cycle():
    names = {module_name(path) for path in SIM}
    graph = {module_name(path): {name for name in imports(path) if name in names} for path in SIM}
    assert cycle(graph) == []


def test_cycle_finder_finds_a_planted_cycle_and_passes_a_chain():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def test_import_reader_sees_an_import_inside_a_function(tmp_path):
    path = tmp_path / "late.py"
    path.write_text("def work():\n    from arquet.views.verilog import write\n    return write\n")
    assert within(imports(path), "arquet.views") == ["arquet.views.verilog", "arquet.views.verilog.write"]


def test_import_reader_fails_on_a_file_that_does_not_parse(tmp_path):
    path = tmp_path / "broken.py"
    path.write_text("from arquet.views import (\n")
    with pytest.raises(SyntaxError):
        imports(path)
