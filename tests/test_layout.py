import ast
import builtins
import importlib
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "snapccs"


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path: Path) -> list[tuple[str, int, bool]]:
    """(imported snapccs module, line, inside a function) of every import of the package in one file."""
    tree = ast.parse(path.read_text())
    package = module_name(path) if path.name == "__init__.py" else module_name(path).rsplit(".", 1)[0]
    inside = {id(node) for fn in ast.walk(tree) if isinstance(fn, (ast.FunctionDef, ast.AsyncFunctionDef))
              for node in ast.walk(fn)}
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = package.rsplit(".", node.level - 1)[0] if node.level > 1 else package
            target = f"{base}.{node.module}" if node.module else base
            names = [f"{target}.{alias.name}" for alias in node.names] if not node.module else [target]
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("snapccs"):
            names = [node.module]
        elif isinstance(node, ast.Import):
            names = [alias.name for alias in node.names if alias.name.startswith("snapccs")]
        else:
            continue
        for name in names:
            found.append((name, node.lineno, id(node) in inside))
    return found


def graph() -> dict[str, set[str]]:
    modules = {module_name(p): p for p in PACKAGE.rglob("*.py")}
    edges = {}
    for name, path in modules.items():
        targets = set()
        for target, _, _ in imports(path):
            while target not in modules and "." in target:
                target = target.rsplit(".", 1)[0]
            if target in modules and target != name:
                targets.add(target)
        edges[name] = targets
    return edges


def cycle(edges: dict[str, set[str]]) -> list[str]:
    """One import circle of the graph, or [] when there is none."""
    state, stack = {}, []

    def visit(node):
        state[node] = "open"
        stack.append(node)
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return stack[stack.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[node] = "done"
        stack.pop()
        return []

    for node in sorted(edges):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return []


@pytest.mark.parametrize("edges, circle", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"c": {"b"}, "b": {"a"}, "a": {"c"}}, ["a", "c", "b", "a"]),
    ({"a": {"a2"}, "a2": set(), "b": {"a", "c"}, "c": {"b"}}, ["b", "c", "b"]),
])
def test_cycle_finds_a_circle_in_either_order(edges, circle):
    assert cycle(edges) == circle


def test_the_package_has_no_import_circle():
    assert cycle(graph()) == []


def test_nothing_imports_the_command_line():
    assert [name for name, targets in graph().items() if "snapccs.cli" in targets] == []


def test_every_import_inside_a_function_gives_its_reason():
    # A reason is a comment on the line before the import or at its end.
    unexplained = []
    for path in PACKAGE.rglob("*.py"):
        lines = path.read_text().splitlines()
        for target, line, inside in imports(path):
            if inside and "#" not in lines[line - 1] and not lines[line - 2].strip().startswith("#"):
                unexplained.append(f"{path.name}:{line} {target}")
    assert unexplained == []


def test_make_bench_lives_beside_the_bench_package_not_in_it():
    # A bench.py beside bench/ could not be imported; signoff's bench commands own the name.
    assert not (PACKAGE / "bench.py").exists()
    assert importlib.import_module("snapccs.bench").__path__ == [str(PACKAGE / "bench")]
    assert callable(importlib.import_module("snapccs.perf").main)


def assigned_twice(tree: ast.Module) -> list[str]:
    """Module-level names that more than one plain assignment binds."""
    names = [target.id for node in tree.body if isinstance(node, ast.Assign)
             for target in node.targets if isinstance(target, ast.Name)]
    return sorted({name for name in names if names.count(name) > 1})


def test_no_module_constant_is_bound_twice():
    # A second binding hides the first: GRID_NOTE bound twice left SUBGRID_NOTE undefined in cli.py.
    found = {path.name: assigned_twice(ast.parse(path.read_text())) for path in PACKAGE.rglob("*.py")}
    assert {name: twice for name, twice in found.items() if twice} == {}


def test_assigned_twice_finds_a_rebound_constant():
    assert assigned_twice(ast.parse("A = 1\nB = 2\nA = 3\n")) == ["A"]
    assert assigned_twice(ast.parse("A = 1\nB = 2\n")) == []


def unbound_constants(tree: ast.Module) -> list[str]:
    """Upper-case names read in a module that nothing in it binds, imports or defines."""
    bound = set(dir(builtins))
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            bound.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            bound.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
        elif isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store):
            bound.add(node.id)
    read = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name) and isinstance(node.ctx, ast.Load)}
    return sorted(name for name in read - bound if name.isupper())


def test_no_module_reads_a_constant_it_never_binds():
    found = {path.name: unbound_constants(ast.parse(path.read_text())) for path in PACKAGE.rglob("*.py")}
    assert {name: unbound for name, unbound in found.items() if unbound} == {}


def test_unbound_constants_finds_a_lost_note():
    assert unbound_constants(ast.parse("GRID_NOTE = 'a'\ndef f():\n    return SUBGRID_NOTE + GRID_NOTE\n")) == ["SUBGRID_NOTE"]
    assert unbound_constants(ast.parse("from x import TD\nimport os\nPT = os.sep\nprint(TD, PT, ValueError)\n")) == []


def test_every_note_of_the_command_line_is_defined():
    from snapccs import cli
    assert "sub-grid" in cli.SUBGRID_NOTE and "widening" in cli.GRID_NOTE and "snapccs waveform" in cli.WAVEFORM_NOTE
