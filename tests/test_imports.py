"""One-way imports of the package."""

import ast
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "ward_stack"
MODULES = sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem not in ("__init__", "__main__"))
# stages in the order a build runs them; a stage may import an earlier one, never a later one
STAGES = ("netlists", "discover", "sis", "leakage", "maxload", "mis", "sweep", "confirm", "fit", "bench", "liberty", "reff",
          "fit_report",
          "report")
TOP = ("cli", "__main__")


def imports(module: str) -> set[str]:
    """The package modules that a module imports, at its top or inside a function."""
    tree = ast.parse((PACKAGE / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("ward_stack"):
            found |= {node.module.split(".")[1]} if "." in node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("ward_stack.")}
    return found


def graph(modules=MODULES + ["__main__"]) -> dict:
    return {module: imports(module) for module in modules}


def circle(edges: dict) -> list:
    """One import circle as a list of modules, or [] where there is none."""
    state, path = {}, []

    def visit(module):
        state[module] = "open"
        path.append(module)
        for other in sorted(edges.get(module, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state and (found := visit(other)):
                return found
        state[module] = "done"
        path.pop()
        return []

    for module in sorted(edges):
        if module not in state and (found := visit(module)):
            return found
    return []


def import_alone(module: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-c", f"import ward_stack.{module}"], capture_output=True, text=True,
                          env={"PYTHONPATH": str(PACKAGE.parent), "PATH": "/usr/bin:/bin"})


@pytest.fixture(scope="module")
def imported():
    """{module: the finished import of that module alone in a fresh interpreter}, two interpreters at a time."""
    with ThreadPoolExecutor(2) as pool:
        done = dict(zip(MODULES, pool.map(import_alone, MODULES)))
    print(f"\n{len(done)} modules imported, each alone in an interpreter of its own")
    return done


@pytest.mark.parametrize("module", MODULES)
def test_each_module_imports_alone(module, imported):
    done = imported[module]
    assert done.returncode == 0, done.stderr[-2000:]


def test_the_package_has_no_import_circle():
    edges = graph()
    print("\nimports:", {module: sorted(names) for module, names in edges.items() if names})
    assert circle(edges) == []


def test_no_stage_imports_a_later_stage_or_the_front():
    for module, names in graph().items():
        for name in names:
            assert module in TOP or name not in TOP, f"{module} imports {name}"
            if module in STAGES and name in STAGES:
                assert STAGES.index(name) < STAGES.index(module), f"stage {module} imports the later stage {name}"
            if module not in TOP:
                assert name != "report", f"{module} imports the reports"


def test_the_circle_finder_finds_a_circle_and_its_absence():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []
    assert circle({"a": {"a"}}) == ["a", "a"]
