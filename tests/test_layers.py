import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "aubsize"

# FLOORS
# A module imports from its own floor and those below. The model imports nothing of the tool.
FLOORS = {
    "__init__": 0, "design": 0, "kit": 0, "spice": 0, "tables": 0, "model": 0,
    "circuits": 1,
    "sizing": 2,
    "layout": 3, "benches": 3,
    "compare": 4, "plots": 4, "cli": 4, "__main__": 4,
}
STANDALONE = {"model"}


def _name(path, package):
    parts = path.relative_to(package.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts), parts[-1] == "__init__"


def _part(dotted):
    parts = dotted.split(".")
    return parts[1] if len(parts) > 1 else "__init__"


def _targets(node, name, is_package):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if node.level == 0:
        base = node.module
    else:
        parts = name.split(".")
        up = node.level - 1 if is_package else node.level
        base = ".".join(parts[:len(parts) - up] if up else parts)
        base = ".".join(filter(None, [base, node.module]))
    if base == "aubsize":
        return [f"aubsize.{alias.name}" for alias in node.names]
    return [base]


def upward(package):
    """Each import of the package's modules that runs from a floor to a higher one."""
    paths = sorted(Path(package).rglob("*.py"))
    if not paths:
        raise FileNotFoundError(f"{package} holds no module")
    found = []
    for path in paths:
        name, is_package = _name(path, Path(package))
        own = _part(name)
        if own not in FLOORS:
            found.append(f"{name} stands on no floor")
            continue
        tree = ast.parse(path.read_text(), filename=str(path))
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target in _targets(node, name, is_package):
                if not target.startswith("aubsize.") and target != "aubsize":
                    continue
                part = _part(target)
                if part not in FLOORS:
                    found.append(f"{name} imports {target}, which stands on no floor")
                elif FLOORS[part] > FLOORS[own]:
                    found.append(f"{name} imports {target}, a floor up")
                elif own in STANDALONE and part != own:
                    found.append(f"{name} imports {target}, outside the standalone {own}")
    return found


# THE TOOL
def test_every_arrow_runs_down():
    assert upward(PACKAGE) == []


# PLANTED TREES
def plant(root, files):
    for relative, text in files.items():
        path = root / "aubsize" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "aubsize"


TREE = {
    "__init__.py": "",
    "kit.py": "import math\n",
    "sizing/__init__.py": "",
    "sizing/size.py": "from .. import kit\nfrom . import pair\n",
    "sizing/pair.py": "from ..circuits import comparator\n",
    "circuits/__init__.py": "",
    "circuits/comparator.py": "from .. import kit\nfrom . import Mos\n",
    "cli.py": "from .sizing import size\n\n\ndef main():\n    from .benches import decision\n",
    "benches/__init__.py": "from ..tables import read_table\n",
}


def test_downward_tree_passes(tmp_path):
    assert upward(plant(tmp_path, TREE)) == []


@pytest.mark.parametrize("relative, text, expected", [
    ("kit.py", "from .sizing import size\n", "aubsize.kit imports aubsize.sizing, a floor up"),
    ("sizing/pair.py", "import aubsize.compare.offset\n", "aubsize.sizing.pair imports aubsize.compare.offset, a floor up"),
    ("circuits/comparator.py", "def netlist():\n    from ..benches import decision\n",
     "aubsize.circuits.comparator imports aubsize.benches, a floor up"),
    ("model/__init__.py", "from .. import kit\n", "aubsize.model imports aubsize.kit, outside the standalone model"),
    ("extra.py", "", "aubsize.extra stands on no floor"),
])
def test_planted_upward_import_fails(tmp_path, relative, text, expected):
    assert upward(plant(tmp_path, dict(TREE, **{relative: text}))) == [expected]


def test_garbled_module_fails(tmp_path):
    package = plant(tmp_path, dict(TREE, **{"sizing/size.py": "from .. import (kit\n"}))
    with pytest.raises(SyntaxError):
        upward(package)


def test_empty_tree_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        upward(tmp_path)
