# ------------------------------------------------------------------------------
# test_imports.py : no import circle within the cotune package
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from cotune import ROOT

CASES = ROOT / "tests" / "cases" / "imports"


class GraphError(Exception):
    pass


# ------------------------------------------------------------------------------
# Import graph
# ------------------------------------------------------------------------------

def parsed(path):
    try:
        return ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise GraphError(f"{path}: {error.msg} on line {error.lineno}") from None


def bound_names(tree):
    """Names that a module binds at its top level."""
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names |= {(alias.asname or alias.name).split(".")[0] for alias in node.names}
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            names |= {name.id for target in targets for name in ast.walk(target)
                      if isinstance(name, ast.Name)}
    return names


def import_graph(folder):
    """Each module of a flat package with the package modules it imports anywhere."""
    folder = Path(folder)
    package = folder.name
    if not (folder / "__init__.py").is_file():
        raise GraphError(f"{folder}: not a package")
    paths = {(package if path.stem == "__init__" else f"{package}.{path.stem}"): path
             for path in sorted(folder.glob("*.py"))}
    trees = {module: parsed(path) for module, path in paths.items()}
    exported = bound_names(trees[package])

    graph = {}
    for module, tree in trees.items():
        where = paths[module]
        targets = set()

        def depend(name, node):
            if name not in paths:
                raise GraphError(f"{where}:{node.lineno}: no module {name}")
            targets.add(name)

        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name.split(".")[0] == package:
                        depend(alias.name, node)
            elif isinstance(node, ast.ImportFrom):
                if node.level > 1:
                    raise GraphError(f"{where}:{node.lineno}: import reaches above "
                                       f"{package}")
                base = node.module or ""
                if node.level == 1:
                    base = f"{package}.{base}" if base else package
                if base != package:
                    if base.split(".")[0] == package:
                        depend(base, node)
                    continue
                for alias in node.names:
                    name = f"{package}.{alias.name}"
                    if name in paths:
                        depend(name, node)
                    elif alias.name in exported:
                        depend(package, node)
                    else:
                        raise GraphError(f"{where}:{node.lineno}: {alias.name} is "
                                           f"neither a module nor a name of {package}")
        targets.discard(module)
        graph[module] = targets
    return graph


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

def cycles(graph):
    """Every strongly connected set of more than one module, each sorted."""
    for module, targets in graph.items():
        for target in targets:
            if target not in graph:
                raise GraphError(f"{module} imports {target}, which is not in the graph")

    index, low, order, stack, found = {}, {}, [], set(), []

    def visit(module):
        index[module] = low[module] = len(index)
        order.append(module)
        stack.add(module)
        for target in sorted(graph[module]):
            if target not in index:
                visit(target)
                low[module] = min(low[module], low[target])
            elif target in stack:
                low[module] = min(low[module], index[target])
        if low[module] == index[module]:
            members = []
            while True:
                member = order.pop()
                stack.discard(member)
                members.append(member)
                if member == module:
                    break
            if len(members) > 1:
                found.append(sorted(members))

    for module in sorted(graph):
        if module not in index:
            visit(module)
    return sorted(found)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_cotune_imports_run_one_way():
    graph = import_graph(ROOT / "cotune")
    assert "cotune.kit" in graph["cotune.devicemap"]
    assert "cotune.devicemap" not in graph["cotune.kit"]
    assert cycles(graph) == []


def test_made_up_circle_is_found():
    graph = import_graph(CASES / "circle" / "fake")
    assert graph == {"fake": set(), "fake.first": {"fake", "fake.second"},
                     "fake.second": {"fake.third"}, "fake.third": {"fake.first"},
                     "fake.fourth": {"fake.first"}}
    assert cycles(graph) == [["fake.first", "fake.second", "fake.third"]]


@pytest.mark.parametrize("graph, expected", [
    ({"a": {"b"}, "b": {"a"}, "c": {"a"}}, [["a", "b"]]),
    ({"c": {"a"}, "b": {"a"}, "a": {"b"}}, [["a", "b"]]),
    ({"a": {"b"}, "b": {"c"}, "c": set(), "d": {"c"}}, []),
    ({"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"c"}}, [["a", "b"], ["c", "d"]]),
])
def test_cycles_of_a_small_graph(graph, expected):
    assert cycles(graph) == expected


def test_graph_with_an_unknown_module_fails():
    with pytest.raises(GraphError, match="a imports b, which is not in the graph"):
        cycles({"a": {"b"}})


@pytest.mark.parametrize("case, message", [
    ("missing_module", r"first\.py:5: no module fake\.absent"),
    ("missing_name", r"first\.py:5: absent is neither a module nor a name of fake"),
    ("garbled", r"first\.py: .* on line 5"),
    ("nothing", r"nothing/fake: not a package"),
])
def test_broken_package_fails(case, message):
    with pytest.raises(GraphError, match=message):
        import_graph(CASES / case / "fake")
