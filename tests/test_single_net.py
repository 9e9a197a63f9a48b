"""single_net.check on taps and rings, and on damaged copies."""

import klayout.db as kdb
import pydantic
import pytest

from hohgrid.build import draw
from hohgrid.checks.single_net import CheckError, check
from hohgrid.instances import INSTANCES
from hohgrid.tech.sky130 import LAYERS

from conftest import edited

CELLS = ["tap_p", "tap_n", "ring_psub", "ring_nwell", "mirror_n"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("single_net")
    for name in CELLS:
        primitive, params = INSTANCES[name]
        draw(primitive, name, params, out)
    return {name: out / "gds" / f"{name}.gds" for name in CELLS}


@pytest.mark.parametrize("name, port", [("tap_p", "VSS"), ("tap_n", "VDD"),
                                        ("ring_psub", "VSS"), ("ring_nwell", "VDD")])
def test_one_net(gds, name, port):
    assert check(gds[name], name, port) == port


def test_ring_cut_in_two_fails(gds, tmp_path):
    # cut a band across both sides at mid height, so the top half loses its label
    def cut(layout, top):
        box = top.bbox()
        middle = box.center().y
        band = kdb.Region(kdb.Box(box.left, middle - 240, box.right, middle + 240))
        for name in ("tap", "licon1", "li1", "mcon", "met1"):
            shapes = top.shapes(layout.find_layer(*LAYERS[(name, "drawing")]))
            remaining = kdb.Region(shapes) - band
            shapes.clear()
            shapes.insert(remaining)

    target = edited(gds["ring_psub"], tmp_path / "ring_cut.gds", cut)
    with pytest.raises(CheckError, match="2 nets"):
        check(target, "ring_psub", "VSS")


def test_wrong_port_fails(gds):
    with pytest.raises(CheckError, match="expected 'VDD'"):
        check(gds["tap_p"], "tap_p", "VDD")


def test_missing_label_fails(gds, tmp_path):
    def drop_labels(layout, top):
        top.shapes(layout.find_layer(*LAYERS[("met1", "label")])).clear()

    target = edited(gds["tap_p"], tmp_path / "tap_unlabelled.gds", drop_labels)
    with pytest.raises(CheckError):
        check(target, "tap_p", "VSS")


def test_cell_with_gates_fails(gds):
    with pytest.raises(CheckError, match="gate"):
        check(gds["mirror_n"], "mirror_n", "VSS")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds", "tap_p", "VSS")


def test_truncated_file_fails(gds, tmp_path):
    data = gds["tap_p"].read_bytes()
    target = tmp_path / "truncated.gds"
    target.write_bytes(data[: len(data) // 2])

    with pytest.raises(CheckError, match="unreadable"):
        check(target, "tap_p", "VSS")


def test_sparse_contacts_refused_or_one_net(tmp_path):
    params = {"kind": "psub", "width": 0.48, "height": 0.48, "contact_pitch": 0.96}
    try:
        draw("ring", "ring_sparse", params, tmp_path)
    except pydantic.ValidationError:
        return
    check(tmp_path / "gds" / "ring_sparse.gds", "ring_sparse", "VSS")
