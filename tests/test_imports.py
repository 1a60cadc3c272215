import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "src" / "mosaic_warden"
CASES = Path(__file__).parent / "cases" / "imports"


def modules(folder, name):
    """{dotted name: file} of every module of the package in folder."""
    if not (folder / "__init__.py").is_file():
        raise FileNotFoundError(f"{folder}: no package")
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = [name, *path.relative_to(folder).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imported(node, module, is_package, known):
    """The package modules one import statement names."""
    if isinstance(node, ast.Import):
        names = [alias.name for alias in node.names]
    else:
        base = node.module or ""
        if node.level:
            parts = module.split(".")
            drop = node.level - 1 if is_package else node.level
            if drop >= len(parts):
                raise ImportError(f"{module}: relative import beyond the package")
            base = ".".join(parts[:len(parts) - drop] + ([base] if base else []))
        # a name after "from X import" is either a submodule of X or something defined in X
        names = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
    root = module.split(".")[0]
    found = set()
    for name in names:
        if name != root and not name.startswith(root + "."):
            continue
        if name not in known:
            raise ImportError(f"{module}:{node.lineno}: no module {name} in the package")
        found.add(name)
    return found


def graph(folder, name):
    """{module: package modules it imports}, counting imports inside functions too."""
    known = modules(folder, name)
    edges = {}
    for module, path in known.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        edges[module] = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                edges[module] |= imported(node, module, path.name == "__init__.py", known)
    return edges


def cycle(edges):
    """The first import cycle found, as a list that starts and ends on the same module, else None."""
    done, path = set(), []

    def visit(module):
        if module in path:
            return path[path.index(module):] + [module]
        if module in done:
            return None
        path.append(module)
        for target in sorted(edges.get(module, ())):
            found = visit(target)
            if found:
                return found
        path.pop()
        done.add(module)
        return None

    for module in sorted(edges):
        found = visit(module)
        if found:
            return found
    return None


def test_the_package_has_no_import_cycle():
    edges = graph(PACKAGE, "mosaic_warden")
    assert "mosaic_warden.build" in edges["mosaic_warden.cli"]
    found = cycle(edges)
    assert found is None, "import cycle: " + " -> ".join(found)


def test_build_and_config_import_nothing_from_the_package():
    edges = graph(PACKAGE, "mosaic_warden")
    assert edges["mosaic_warden.build"] == set()
    assert edges["mosaic_warden.config"] <= {"mosaic_warden.build"}


def test_a_two_module_cycle_is_named():
    edges = graph(CASES / "loop", "loop")
    assert edges == {"loop": set(), "loop.first": {"loop.second"}, "loop.second": {"loop.first"},
                     "loop.third": {"loop.first"}}
    assert cycle(edges) == ["loop.first", "loop.second", "loop.first"]


def test_a_module_with_a_syntax_error_fails_to_read(tmp_path):
    (tmp_path / "__init__.py").write_text("")
    (tmp_path / "broken.py").write_text("from . import\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path, "broken_package")


def test_an_import_of_a_missing_module_fails(tmp_path):
    (tmp_path / "__init__.py").write_text("")
    (tmp_path / "lonely.py").write_text("from .gone import value\n")
    with pytest.raises(ImportError, match="no module gone_package.gone"):
        graph(tmp_path, "gone_package")


def test_a_folder_without_a_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no package"):
        graph(tmp_path, "empty")
