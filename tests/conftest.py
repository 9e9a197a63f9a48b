"""Helpers shared by the bench tests, which run signoff sim on a copy of the project."""

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]


def project_copy(tmp_path):
    for folder in ("signoff", "benches", "netlist"):
        shutil.copytree(ROOT / folder, tmp_path / folder)

    # post scripts run .venv/bin/python from the project's root
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    return tmp_path


def signoff_sim(project, bench, *options):
    """One bench on the schematic at tt; a hang fails through the time-out."""
    return subprocess.run(
        ["signoff", "sim", "signoff/primitives.toml", bench, "--corner", "tt", "--schematic",
         *options],
        cwd=project, capture_output=True, text=True, timeout=600)


def edit(path, pattern, replacement, count):
    text, made = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE)
    assert made == count, f"{pattern!r} matched {made} lines of {path.name}, expected {count}"
    path.write_text(text)


def edited(source, target, change):
    """Write target as source with change(layout, top cell) applied."""
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")


def wrdata_text(columns, names, digits=8):
    """A table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<{digits + 7}}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    return "\n".join(lines) + "\n"


def printed(out):
    """{name: value} of the figure lines that a post script printed, each name once."""
    found = {}
    for line in out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        found[match[1]] = float(match[2])
    return found
