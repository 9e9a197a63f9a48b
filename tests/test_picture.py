"""PNG pictures of drawn cells."""

import struct
import subprocess
import sys

import klayout.db as kdb
import pytest

from hohgrid.build import draw
from hohgrid.instances import INSTANCES


def picture(*args):
    return subprocess.run([sys.executable, "-m", "hohgrid.views.picture", *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture(scope="module")
def quad_n(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    draw("quad", "quad_n", INSTANCES["quad_n"][1], out)
    return out / "gds" / "quad_n.gds"


def test_picture_is_written_at_the_given_width(quad_n, tmp_path):
    png = tmp_path / "quad_n.png"
    result = picture(quad_n, png, "--width", 640, "--labels")
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 640

    # height follows the cell
    layout = kdb.Layout()
    layout.read(str(quad_n))
    box = layout.top_cell().dbbox()
    assert height == round(640 * box.height() / box.width())


def test_missing_gds_fails(tmp_path):
    result = picture(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n" * 20)
    result = picture(garbled, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    metal = layout.layer(68, 20)
    for name in ("left", "right"):
        layout.create_cell(name).shapes(metal).insert(kdb.Box(0, 0, 1000, 500))
    gds = tmp_path / "two_tops.gds"
    layout.write(str(gds))
    result = picture(gds, tmp_path / "two_tops.png")
    assert result.returncode != 0
    assert "top cells" in result.stderr
