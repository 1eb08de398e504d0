# Package import structure

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "wittaper"

# Modules that may import nothing of the package but those listed
FLOORS = {"kit": set(), "tomlfile": set(), "description": {"kit", "tomlfile"}, "draw": {"kit"}, "smallsignal": set()}


def imports(path):
    """Modules of the package that one file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("wittaper"):
            parts = node.module.split(".")
            found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
    return found - {"__main__"}


def graph(folder=PACKAGE):
    return {path.stem: imports(path) for path in sorted(folder.glob("*.py")) if path.stem != "__init__"}


def order(edges):
    """Modules from the bottom up, or ValueError naming a circle."""
    placed, done, visiting = [], set(), []

    def visit(name):
        if name in done:
            return
        if name in visiting:
            circle = visiting[visiting.index(name):] + [name]
            raise ValueError(f"import circle: {' -> '.join(circle)}")
        visiting.append(name)
        for other in sorted(edges.get(name, ())):
            visit(other)
        visiting.pop()
        done.add(name)
        placed.append(name)

    for name in sorted(edges):
        visit(name)
    return placed


def test_package_has_no_import_circle():
    edges = graph()
    print("imports, bottom up: " + ", ".join(order(edges)))


@pytest.mark.parametrize("name", sorted(FLOORS))
def test_floor_modules_import_only_below(name):
    found = graph()[name]
    print(f"{name} imports {sorted(found) or 'nothing of the package'}")
    assert found <= FLOORS[name]


def test_a_circle_is_found(tmp_path):
    (tmp_path / "first.py").write_text("from . import second\n")
    (tmp_path / "second.py").write_text("def late():\n    from .first import name\n")
    with pytest.raises(ValueError, match="first -> second -> first"):
        order(graph(tmp_path))
