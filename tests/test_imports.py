"""Import cycles in the package"""

import ast
from pathlib import Path

import farad_window

PACKAGE = Path(farad_window.__file__).parent


def module_name(path: Path, root: Path) -> str:
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(root: Path) -> dict:
    """Return each module of the package at root with the package's modules that it imports, at module
    level or inside functions."""
    files = {module_name(path, root): path for path in sorted(root.rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                # Resolve a relative import against the package that holds the module
                if node.level:
                    parts = package[:len(package) - node.level + 1]
                    source = ".".join(parts + [node.module] if node.module else parts)
                else:
                    source = node.module
                targets.add(source)
                targets.update(f"{source}.{alias.name}" for alias in node.names)
        graph[name] = sorted(target for target in targets if target in files)
    return graph


def find_cycle(graph: dict) -> list:
    """Return the first import cycle as module names from a module back to itself, or [] if none."""
    done, path = set(), []

    def visit(name):
        path.append(name)
        for target in graph[name]:
            if target in path:
                return path[path.index(target):] + [target]
            if target not in done:
                cycle = visit(target)
                if cycle:
                    return cycle
        path.pop()
        done.add(name)
        return []

    for name in sorted(graph):
        if name not in done:
            cycle = visit(name)
            if cycle:
                return cycle
    return []


def write_package(root: Path, files: dict) -> Path:
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "fake"


def test_package_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    edges = sum(len(targets) for targets in graph.values())
    print(f"farad_window: {len(graph)} modules, {edges} imports inside the package")

    # Check that imports inside functions are read
    assert "farad_window.extraction.label" in graph["farad_window.study"]
    assert "farad_window.extraction.report" in graph["farad_window.extraction.metrics"]

    cycle = find_cycle(graph)
    assert not cycle, f"import cycle: {' -> '.join(cycle)}"


def test_two_modules_importing_each_other_are_a_cycle(tmp_path):
    root = write_package(tmp_path, {"fake/__init__.py": "",
                                    "fake/first.py": "from .second import VALUE\n",
                                    "fake/second.py": "import fake.first\n\nVALUE = 1\n"})
    graph = import_graph(root)
    cycle = find_cycle(graph)
    print(f"fake package: {graph}, cycle {' -> '.join(cycle)}")
    assert cycle == ["fake.first", "fake.second", "fake.first"]


def test_import_of_a_sibling_package_inside_a_function_counts(tmp_path):
    files = {"fake/__init__.py": "",
             "fake/steps/__init__.py": "",
             "fake/steps/flow.py": "from ..files.store import keep\n",
             "fake/files/__init__.py": "",
             "fake/files/store.py": "def keep():\n    from ..steps import flow\n\n    return flow\n"}
    graph = import_graph(write_package(tmp_path / "lazy", files))
    cycle = find_cycle(graph)
    print(f"lazy import: cycle {' -> '.join(cycle)}")
    assert cycle == ["fake.files.store", "fake.steps.flow", "fake.files.store"]

    # Drop the import inside the function and the cycle must go
    files["fake/files/store.py"] = "def keep():\n    return None\n"
    graph = import_graph(write_package(tmp_path / "eager", files))
    print(f"without it: {graph}")
    assert find_cycle(graph) == []
