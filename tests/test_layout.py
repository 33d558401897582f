import ast
from pathlib import Path

import pytest

from umber_ring import ROOT

CASES = Path(__file__).parent / "cases"


def imports(folder: Path, package: str) -> dict[str, set[str]]:
    """{module: the modules of the same package it imports}, imports inside functions included.
    A name imported from the package itself that is no module of it counts as __init__."""
    modules = {p.stem for p in folder.glob("*.py")}
    out = {}
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text(), str(path))
        got = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                if node.level > 1:
                    raise ValueError(f"{path}: import from outside the package: {ast.unparse(node)}")
                parts = (node.module or "").split(".") if node.level else node.module.split(".")
                if not node.level:
                    if parts[0] != package:
                        continue
                    parts = parts[1:]
                if parts and parts[0]:
                    got.add(parts[0])
                else:
                    got |= {a.name if a.name in modules else "__init__" for a in node.names}
            elif isinstance(node, ast.Import):
                for a in node.names:
                    parts = a.name.split(".")
                    if parts[0] == package:
                        got.add(parts[1] if len(parts) > 1 else "__init__")
        unknown = got - modules - {"__init__"}
        if unknown:
            raise ValueError(f"{path}: imports {sorted(unknown)}, which the package does not have")
        out[path.stem] = got - {path.stem}
    return out


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Each circle found, as the path that closes it."""
    found, state = [], {}

    def visit(node, path):
        state[node] = "open"
        for nxt in sorted(graph.get(node, ())):
            if state.get(nxt) == "open":
                found.append(path[path.index(nxt):] + [nxt])
            elif nxt not in state:
                visit(nxt, path + [nxt])
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [node])
    return found


def test_the_package_has_no_import_circle():
    graph = imports(ROOT / "umber_ring", "umber_ring")
    assert "nldm" in graph["characterise"] and "target" in graph["truth"]
    assert circles(graph) == []


def test_two_modules_that_import_each_other_are_refused():
    graph = imports(CASES / "imports_circle", "cases")
    # beta's import sits inside a function
    assert graph == {"alpha": {"beta"}, "beta": {"alpha"}, "gamma": {"beta"}}
    assert circles(graph) == [["alpha", "beta", "alpha"]]


@pytest.mark.parametrize("graph, want", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c", "a"]]),
    ({"c": {"a"}, "b": {"c"}, "a": {"b"}}, [["a", "b", "c", "a"]]),
])
def test_circles_in_either_order(graph, want):
    assert circles(graph) == want


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imports(CASES / "imports_garbled", "cases")


def test_an_import_of_a_module_the_package_lacks_fails(tmp_path):
    (tmp_path / "one.py").write_text("from .two import x\n")
    with pytest.raises(ValueError, match="two"):
        imports(tmp_path, "pkg")


def test_no_module_passes_400_lines():
    long = {p.name: n for p in (ROOT / "umber_ring").glob("*.py") if (n := len(p.read_text().splitlines())) > 400}
    assert long == {}
