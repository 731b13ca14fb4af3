import ast
from pathlib import Path

STUDIES = Path(__file__).parents[1] / "aspen_bounce" / "studies"


def module_name(path):
    parts = path.relative_to(STUDIES.parent.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path):
    """Modules of aspen_bounce.studies that one file imports, relative imports resolved."""
    package = module_name(path).split(".")
    if path.name != "__init__.py":
        package = package[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = package[:len(package) - node.level + 1] if node.level else []
            source = ".".join(base + ([node.module] if node.module else []))
            for alias in node.names:
                found.add(f"{source}.{alias.name}")
                found.add(source)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


def graph():
    modules = {module_name(path): path for path in STUDIES.rglob("*.py")}
    return {name: sorted(other for other in imported(path) if other in modules and other != name)
            for name, path in modules.items()}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in edges.get(name, []):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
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


def test_the_studies_import_no_circle():
    assert cycle(graph()) is None


def test_a_circle_is_found_in_either_order():
    assert cycle({"a": ["b"], "b": ["a"]}) == ["a", "b", "a"]
    assert cycle({"b": ["a"], "a": ["b"]}) == ["a", "b", "a"]
    assert cycle({"a": ["b"], "b": ["c"], "c": []}) is None


def test_the_quiet_check_imports_the_bench_and_not_the_study():
    edges = graph()
    assert "aspen_bounce.studies.quiet.bench" in edges["aspen_bounce.studies.quiet.check"]
    assert "aspen_bounce.studies.quiet.study" not in edges["aspen_bounce.studies.quiet.check"]
