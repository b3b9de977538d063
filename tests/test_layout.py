# ------------------------------------------------------------------------------
# test_layout.py             imports go down the four parts
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from clampcap.method import kit

PACKAGE = kit.ROOT / "clampcap"
PARTS   = ("method", "liberty", "proofs", "verdict")     # bottom to top
READER  = "clampcap.liberty.reader"
POOL    = "clampcap.method.runner"


# ---- imports -----------------------------------------------------------------

def module_name(path):
    parts = path.relative_to(kit.ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path):
    """Every module a source file imports, by its full name."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found |= {f"{node.module}.{alias.name}" for alias in node.names}
    return found


def own_imports(path):
    """Modules of the package a file imports, without the parts themselves."""
    return {name for name in imports(path)
            if name.startswith("clampcap.") and name.count(".") >= 2}


def part(name):
    return name.split(".")[1]


def layout_problems(sources):
    """Imports that climb a part, or that break the layout's own rules."""
    problems = []
    for name, path in sources.items():
        own = own_imports(path)
        if name == READER and own:
            problems.append(f"{name} imports {', '.join(sorted(own))}")
        for target in sorted(own):
            if target == READER:
                continue
            if PARTS.index(part(target)) > PARTS.index(part(name)):
                problems.append(f"{name} climbs to {target}")
            if target == "clampcap.method.characterise":
                problems.append(f"{name} imports characterise")
    return problems


def package_sources():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))
            if path.parent != PACKAGE}


# ---- the package -------------------------------------------------------------

def test_every_module_lies_in_a_part():
    outside = [path.name for path in PACKAGE.glob("*.py") if path.name != "__init__.py"]
    assert outside == []
    assert {path.parent.name for path in PACKAGE.rglob("*.py")} == {"clampcap", *PARTS}


def test_imports_go_down_the_parts():
    assert layout_problems(package_sources()) == []


def test_the_benchmark_takes_nothing_of_characterise():
    script = kit.ROOT / "scripts" / "benchmark.py"
    assert "clampcap.method.characterise" not in imports(script)
    assert not any(name.endswith(".characterise") for name in own_imports(script))


def test_one_module_reads_liberty():
    readers = [name for name, path in package_sources().items()
               if any(target == "liberty" or target.startswith("liberty.")
                      for target in imports(path))]
    assert readers == [READER]


def test_one_module_holds_a_thread_pool():
    pools = [name for name, path in package_sources().items()
             if "concurrent.futures" in imports(path)]
    assert pools == [POOL]
    script = kit.ROOT / "scripts" / "benchmark.py"
    assert "concurrent.futures" not in imports(script)


# ---- the checker itself ------------------------------------------------------

@pytest.mark.parametrize("source, found", [
    ("from clampcap.verdict import gates\n", ["clampcap.proofs.kit_median climbs to "
                                              "clampcap.verdict.gates"]),
    ("from clampcap.method import characterise\n",
     ["clampcap.proofs.kit_median imports characterise"]),
    ("from clampcap.liberty import reader\nfrom clampcap.method import kit\n", []),
])
def test_a_climbing_import_is_found(tmp_path, source, found):
    path = tmp_path / "kit_median.py"
    path.write_text(source)
    assert layout_problems({"clampcap.proofs.kit_median": path}) == found


def test_a_reader_that_imports_the_package_is_found(tmp_path):
    path = tmp_path / "reader.py"
    path.write_text("from clampcap.method import kit\n")
    assert layout_problems({READER: path}) == [f"{READER} imports clampcap.method.kit"]


def test_a_method_module_may_read_liberty_through_the_reader(tmp_path):
    path = tmp_path / "sweep.py"
    path.write_text("from clampcap.liberty import reader\n")
    assert layout_problems({"clampcap.method.sweep": path}) == []
