# Import layers: the model below the benches, and no circle among the benches

import ast
import subprocess
import sys

import pytest

from model import spice

ROOT = spice.ROOT
PROBES = ("benches.probe_frontend", "benches.probe_slicer", "benches.sampling", "benches.rig")


def imports(path, package):
    """Every module of benches and model that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join([package] + ([base] if base else []))
            found.add(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
    return {name for name in found if name.split(".")[0] in ("benches", "model") and module_path(name).exists()}


def module_path(name):
    return ROOT.joinpath(*name.split(".")).with_suffix(".py")


def graph():
    """The project's own import graph over benches/ and model/."""
    edges = {}
    for package in ("benches", "model"):
        for path in sorted((ROOT / package).glob("*.py")):
            if path.stem != "__init__":
                edges[f"{package}.{path.stem}"] = imports(path, package)
    return edges


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_circle_finder_finds_a_known_circle():
    print("layers: a three-module circle is found, a chain is not")
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_benches_and_model_import_no_circle():
    print("layers: benches/ and model/ import one another in no circle")
    edges = graph()
    assert "benches.lane" in edges and "benches.model" in edges["benches.lane"]
    assert circle(edges) is None


def test_model_imports_no_bench():
    print("layers: no module of model/ names a bench module, not even inside a function")
    for name, targets in graph().items():
        if name.startswith("model."):
            assert not [target for target in targets if target.startswith("benches")], name


def test_probes_stand_below_the_benches_that_run_them():
    print("layers: the probes and their helpers import neither the lane bench nor the model bench")
    edges = graph()
    for name in PROBES:
        assert not edges[name] & {"benches.lane", "benches.model", "benches.logic", "benches.train"}, name


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "model").glob("*.py")
                                        if path.stem != "__init__"))
def test_importing_a_model_module_loads_no_bench(name):
    print(f"layers: importing model.{name} loads no module of benches")
    code = f"import sys, model.{name}; print(sorted(m for m in sys.modules if m.split('.')[0] == 'benches'))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"
