import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).parent
CASE = TESTS / "cases" / "tolerance" / "default_approx.txt"
PYTEST_MODULES = ("pytest", "_pytest")


def from_pytest(module):
    return module is not None and module.split(".")[0] in PYTEST_MODULES


def root_name(node):
    while isinstance(node, ast.Attribute):
        node = node.value
    return node.id if isinstance(node, ast.Name) else None


def default_approx(name, text):
    """name:line of every use of pytest.approx and every import of approx from pytest.

    A text that does not parse raises SyntaxError, so it can never pass as clean.
    """
    tree = ast.parse(text, filename=name)
    bound = {alias.asname or alias.name.split(".")[0]
             for node in ast.walk(tree) if isinstance(node, ast.Import)
             for alias in node.names if from_pytest(alias.name)}
    lines = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and from_pytest(node.module):
            if any(alias.name in ("approx", "*") for alias in node.names):
                lines.add(node.lineno)
        elif isinstance(node, ast.Attribute) and node.attr == "approx" and root_name(node) in bound:
            lines.add(node.lineno)
    return [f"{name}:{line}" for line in sorted(lines)]


def test_no_test_file_uses_pytest_approx():
    files = sorted(path for path in TESTS.glob("*.py") if path.name != "tolerance.py")
    assert TESTS / "test_tolerance.py" in files and TESTS / "test_spice.py" in files
    found = [entry for path in files
             for entry in default_approx(f"tests/{path.name}", path.read_text())]
    assert not found, ("pytest.approx keeps an absolute tolerance of 1e-12 unless given abs; "
                       "use tolerance.close instead at " + ", ".join(found))


def test_case_of_default_approx_is_caught():
    text = CASE.read_text()
    marked = [number for number, line in enumerate(text.splitlines(), 1) if line.endswith("# caught")]
    assert len(marked) == 8
    assert default_approx("default_approx.txt", text) == [f"default_approx.txt:{number}" for number in marked]


def test_garbled_file_fails():
    with pytest.raises(SyntaxError):
        default_approx("garbled.py", "assert 1e-13 == pytest.approx(2e-13\n")
