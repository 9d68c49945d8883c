import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "nilstar"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def own_imports(tree, name):
    """(module imported, inside a function) for every nilstar import of a module's tree."""
    found = []

    def visit(node, inside):
        for child in ast.iter_child_nodes(node):
            nested = inside or isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda))
            if isinstance(child, ast.Import):
                found.extend([(alias.name, nested) for alias in child.names if alias.name.startswith("nilstar")])
            elif isinstance(child, ast.ImportFrom) and child.level == 0 and (child.module or "").startswith("nilstar"):
                for alias in child.names:
                    target = f"{child.module}.{alias.name}"
                    found.append((target if target in MODULES else child.module, nested))
            visit(child, nested)

    visit(tree, False)
    return [(target, nested) for target, nested in found if target != name]


MODULES = {module_name(path): path for path in PACKAGE.rglob("*.py")}


def graph():
    return {name: {target for target, _ in own_imports(ast.parse(path.read_text()), name)}
            for name, path in MODULES.items()}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def walk(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = walk(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = walk(node, [node])
            if found:
                return found
    return None


def test_no_module_imports_one_that_imports_it_back():
    assert cycle(graph()) is None


@pytest.mark.parametrize("name", sorted(MODULES))
def test_no_own_import_inside_a_function(name):
    inside = [target for target, nested in own_imports(ast.parse(MODULES[name].read_text()), name) if nested]
    assert inside == []


def test_a_circle_is_found_in_both_orders():
    assert cycle({"a": {"b"}, "b": {"a"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert cycle({"b": {"a"}, "a": {"b"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_an_import_inside_a_function_is_seen():
    tree = ast.parse("def f():\n    from nilstar import headroom\n")
    assert own_imports(tree, "nilstar.impedance") == [("nilstar.headroom", True)]
