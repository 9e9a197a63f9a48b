"""The tests folder holds pytest modules at the top and data only in cases/ and fixtures/."""

from fnmatch import fnmatch
from pathlib import Path

TESTS = Path(__file__).resolve().parent
IGNORED = {"__pycache__", ".pytest_cache"}
DATA_FOLDERS = {"cases", "fixtures"}


def is_pytest_file(name):
    return name == "conftest.py" or fnmatch(name, "test_*.py") or fnmatch(name, "*_test.py")


def stray_files(root):
    root = Path(root)
    stray = []
    for path in sorted(root.rglob("*")):
        relative = path.relative_to(root)
        if IGNORED & set(relative.parts) or path.is_dir():
            continue
        if len(relative.parts) == 1 and is_pytest_file(relative.name):
            continue
        if len(relative.parts) > 1 and relative.parts[0] in DATA_FOLDERS:
            continue
        stray.append(relative.as_posix())
    return stray


def plant(root, names):
    for name in names:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")


CLEAN = [
    "conftest.py",
    "test_mirror.py",
    "cases/mirror_n.gds",
    "fixtures/netlist/tap_p.spice",
    "__pycache__/test_mirror.cpython-311.pyc",
    "cases/__pycache__/helper.cpython-311.pyc",
    ".pytest_cache/v/cache/nodeids",
]


def test_tests_folder_is_clean():
    assert stray_files(TESTS) == []


def test_clean_tree_passes(tmp_path):
    plant(tmp_path, CLEAN)
    (tmp_path / "cases" / "empty").mkdir()
    assert stray_files(tmp_path) == []


def test_stray_files_are_flagged(tmp_path):
    planted = ["notes.txt", "helpers.py", "mirror_n.gds", "nested/test_deep.py", "out/gds/mirror_n.gds"]
    plant(tmp_path, CLEAN + planted)
    assert sorted(stray_files(tmp_path)) == sorted(planted)
