# -----------------------------------------------------------------------------
# test_imports.py                Import graph of the millrace package
# -----------------------------------------------------------------------------

import ast
import importlib
import shutil

import pytest

from millrace import ROOT

PACKAGE = ROOT / "millrace"


def import_graph(folder):
    """Modules of a package folder and the package modules each imports, lazy imports included."""
    modules = {path.stem for path in folder.glob("*.py")}
    graph = {}
    for name in sorted(modules):
        tree = ast.parse((folder / f"{name}.py").read_text(), filename=f"{folder.name}/{name}.py")
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module is None:
                    targets |= {alias.name if alias.name in modules else "__init__" for alias in node.names}
                elif node.module.split(".")[0] in modules:
                    targets.add(node.module.split(".")[0])
                else:
                    raise AssertionError(f"{name} imports .{node.module}, which is not a module of {folder.name}")
            elif isinstance(node, ast.ImportFrom) and node.level > 1:
                raise AssertionError(f"{name} imports from outside {folder.name}")
        graph[name] = targets - {name}
    return graph


def circle(graph):
    """One import circle as a list of modules, first repeated last, or None."""
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        path.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def test_package_imports_have_no_circle():
    graph = import_graph(PACKAGE)
    # __main__ runs the command when imported
    for name in set(graph) - {"__main__"}:
        importlib.import_module("millrace" if name == "__init__" else f"millrace.{name}")
    assert {"gmid", "passives", "sweep", "tables", "tia", "core"} <= set(graph)
    assert circle(graph) is None, " imports ".join(circle(graph))


def test_tables_sit_between_their_shared_sweep_and_their_build():
    graph = import_graph(PACKAGE)
    assert "sweep" in graph["gmid"] and "sweep" in graph["passives"]
    assert {"gmid", "passives"} <= graph["tables"]
    assert not graph["gmid"] & {"passives", "tables"} and not graph["passives"] & {"gmid", "tables"}


def planted_copy(tmp_path, additions):
    planted = tmp_path / "millrace"
    shutil.copytree(PACKAGE, planted, ignore=shutil.ignore_patterns("__pycache__"))
    for module, text in additions.items():
        path = planted / f"{module}.py"
        path.write_text(path.read_text() + text)
    return planted


LAZY_PASSIVES = "\n\ndef planted():\n    from . import passives\n"


@pytest.mark.parametrize("additions, members", [
    ({"gmid": LAZY_PASSIVES, "passives": "from .gmid import deck\n"}, {"gmid", "passives"}),
    ({"gmid": "\n\ndef planted():\n    from . import tables\n"}, {"gmid", "tables"}),
    ({"sweep": "from .core import Tables\n"}, {"sweep", "core"}),
])
def test_planted_circle_is_found(tmp_path, additions, members):
    found = circle(import_graph(planted_copy(tmp_path, additions)))
    assert found is not None and members <= set(found) and found[0] == found[-1]


def test_planted_import_without_circle_passes(tmp_path):
    # the lazy import of the former circle alone, passives no longer importing gmid
    assert circle(import_graph(planted_copy(tmp_path, {"gmid": LAZY_PASSIVES}))) is None


def test_garbled_module_fails(tmp_path):
    with pytest.raises(SyntaxError):
        import_graph(planted_copy(tmp_path, {"sweep": "from . import (spice\n"}))


def test_import_of_a_missing_module_fails(tmp_path):
    with pytest.raises(AssertionError, match="nokit, which is not a module"):
        import_graph(planted_copy(tmp_path, {"tia": "from .nokit import deck\n"}))
