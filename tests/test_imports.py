import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "kotta_sizer"


def package_imports(tree: ast.Module) -> list[tuple[str, ast.AST]]:
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "kotta_sizer":
            if node.module == "kotta_sizer":
                found += [(alias.name, node) for alias in node.names]
            else:
                found.append((node.module.split(".")[1], node))
        elif isinstance(node, ast.Import):
            found += [(alias.name.split(".")[1], node) for alias in node.names
                      if alias.name.startswith("kotta_sizer.")]
    return found


def graph(folder: Path = PACKAGE) -> tuple[dict[str, set[str]], list[str]]:
    edges, hidden = {}, []
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text())
        top = set(tree.body)
        edges[path.stem] = set()
        for name, node in package_imports(tree):
            edges[path.stem].add(name)
            if node not in top:
                hidden.append(f"{path.stem} imports {name} at line {node.lineno}")
    return edges, hidden


def circle(edges: dict[str, set[str]]) -> list[str] | None:
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for after in sorted(edges.get(name, ())):
            # an open module lies on the trail
            if state.get(after) == "open":
                return trail[trail.index(after):] + [after]
            if after not in state:
                found = visit(after, trail + [after])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_package_imports_run_one_way():
    edges, _ = graph()
    assert circle(edges) is None


def test_no_package_import_inside_a_function():
    _, hidden = graph()
    assert hidden == []


def test_a_circle_and_a_hidden_import_are_found(tmp_path):
    (tmp_path / "first.py").write_text("from kotta_sizer import second\n")
    (tmp_path / "second.py").write_text("def late():\n    from kotta_sizer import first\n")
    edges, hidden = graph(tmp_path)
    assert circle(edges) == ["first", "second", "first"]
    assert hidden == ["second imports first at line 2"]


def test_imports_one_way_in_a_chain(tmp_path):
    (tmp_path / "first.py").write_text("from kotta_sizer import second\n")
    (tmp_path / "second.py").write_text("from kotta_sizer.third import value\n")
    (tmp_path / "third.py").write_text("value = 1\n")
    edges, hidden = graph(tmp_path)
    assert circle(edges) is None and hidden == []
