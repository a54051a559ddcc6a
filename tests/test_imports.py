"""Layers of gisel's imports"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# lowest first: a module may import its own layer and the layers below it, never one above
LAYERS = (("gisel.tech", "gisel.template", "gisel.device"),
          ("gisel.logic", "gisel.figures", "gisel.grid", "gisel.corners"),
          ("gisel.cells",),
          ("gisel.views",),
          ("gisel.characterise",))

# modules that must not reach the characteriser at all, and the layout that must not reach its plan
BELOW_CHARACTERISER = ("gisel.cells", "gisel.views", "gisel.logic", "gisel.figures", "gisel.grid", "gisel.corners")
FORBIDDEN = {"gisel.cells.carry2_layout": "gisel.cells.carry2"}


def within(name: str, prefix: str) -> bool:
    return name == prefix or name.startswith(prefix + ".")


def layer_of(name: str) -> int:
    """The layer of a gisel module; the entry points outside every layer (build, cli, datasheet) sit on top."""
    for index, prefixes in enumerate(LAYERS):
        if any(within(name, prefix) for prefix in prefixes):
            return index
    return len(LAYERS)


def module_name(path: str) -> tuple[str, bool]:
    """Dotted name of the module at `path`, such as gisel/views/lef.py, and whether it is a package."""
    parts = list(Path(path).with_suffix("").parts)
    if parts[-1] == "__init__":
        return ".".join(parts[:-1]), True
    return ".".join(parts), False


def imported(tree: ast.Module, name: str, package: bool) -> list[tuple[ast.stmt, set[str]]]:
    """Every import statement anywhere in the tree, with the names it may import: `from A import b` gives A and A.b."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.append((node, {alias.name for alias in node.names}))
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = name.split(".") if package else name.split(".")[:-1]
                parts = parts[:len(parts) - (node.level - 1)]
                base = ".".join(parts + ([node.module] if node.module else []))
            found.append((node, {base} | {f"{base}.{alias.name}" for alias in node.names}))
    return found


def outermost(names: set[str]) -> str:
    return ", ".join(sorted(n for n in names if not any(within(n, other) for other in names if other != n)))


def violations(sources: dict[str, str]) -> list[str]:
    """Imports that break the layers, for module texts by path; a text that does not parse raises SyntaxError."""
    found = []
    for path, text in sorted(sources.items()):
        name, package = module_name(path)
        tree = ast.parse(text, filename=path)
        for node, names in imported(tree, name, package):
            targets = {n for n in names if within(n, "gisel") and n != "gisel" and not within(n, name)}
            where = f"{path}:{node.lineno}: {ast.unparse(node)}"
            reached = {n for n in targets if within(n, "gisel.characterise")}
            if reached and any(within(name, prefix) for prefix in BELOW_CHARACTERISER):
                found.append(f"{where} reaches {outermost(reached)}, the characteriser, from below it")
            reached = {n for n in targets if name in FORBIDDEN and within(n, FORBIDDEN[name])}
            if reached:
                found.append(f"{where} reaches {outermost(reached)}, which imports it")
            reached = {n for n in targets if layer_of(n) > layer_of(name)}
            if reached:
                found.append(f"{where} reaches {outermost(reached)}, a layer above its own")
    return found


def package_sources() -> dict[str, str]:
    return {path.relative_to(ROOT).as_posix(): path.read_text() for path in sorted((ROOT / "gisel").rglob("*.py"))}


def test_package_keeps_its_layers():
    sources = package_sources()
    print(f"checking the imports of {len(sources)} modules under gisel/")
    found = violations(sources)
    for line in found:
        print(f"  {line}")
    assert not found


def test_garbled_module_refused():
    print("checking a module that does not parse")
    with pytest.raises(SyntaxError):
        violations({"gisel/views/garbled.py": "def broken(:\n    return\n"})


@pytest.mark.parametrize("path, text", [
    ("gisel/views/probe.py", "from gisel.characterise import flow\n"),
    ("gisel/views/probe.py", "def late():\n    from ..characterise import flow\n"),
    ("gisel/figures.py", "import gisel.characterise.parse\n"),
    ("gisel/cells/carry2_layout.py", "from gisel.cells import carry2\n"),
    ("gisel/logic.py", "from gisel.cells.plan import Device\n"),
    ("gisel/cells/probe.py", "from gisel.views import lef\n"),
    ("gisel/tech.py", "from gisel import build\n"),
])
def test_import_past_the_limit_reported(path, text):
    print(f"checking {path} with {text.strip()!r}")
    found = violations({path: text})
    print(f"  {found}")
    assert found and all(line.startswith(f"{path}:") for line in found)


def test_imports_within_the_limit_pass():
    sources = {"gisel/characterise/probe.py": "from gisel import corners, logic\nfrom gisel.views import liberty\n",
               "gisel/cells/carry2.py": "from gisel.cells import carry2_layout\n",
               "gisel/datasheet.py": "from gisel.characterise import clocked\n",
               "gisel/views/probe.py": "from . import lef\nfrom gisel.figures import Table\n"}
    print(f"checking {len(sources)} modules whose imports stay within their layers")
    assert violations(sources) == []
