"""Every drawn cell starts at the origin and fills whole lattice pitches."""

import klayout.db as kdb
import pytest

from hohgrid.build import PRIMITIVES, SCHEMAS, draw
from hohgrid.tech.sky130 import LAYERS, PITCH

NFET = dict(device="nfet_01v8_lvt")
PFET = dict(device="pfet_01v8_lvt")

CELLS = [
    pytest.param("mirror", {**NFET, "w": 2, "l": 8, "output_units": [1, 2]}, id="nfet-ring"),
    pytest.param("mirror", {**NFET, "w": 1.5, "l": 0.5, "fingers": 3, "output_units": [2, 3, 1],
                            "dummies": 2, "guard_ring": False}, id="nfet-fingers-bare"),
    pytest.param("mirror", {**NFET, "w": 0.84, "l": 1, "fingers": 2, "segments": 2,
                            "reference_units": 2, "output_units": [4], "dummies": 0},
                 id="nfet-segments-no-dummy"),
    pytest.param("mirror", {**PFET, "w": 1, "l": 20, "segments": 2, "output_units": [1, 2]},
                 id="pfet-segments-ring"),
    pytest.param("mirror", {**PFET, "w": 3, "l": 0.35, "fingers": 3, "reference_units": 3,
                            "output_units": [1], "guard_ring": False}, id="pfet-fingers-bare"),
    pytest.param("mirror", {**PFET, "w": 0.42, "l": 2, "output_units": [2, 2], "dummies": 3},
                 id="pfet-dummies-ring"),
    pytest.param("tap", {"kind": "p", "nx": 2, "ny": 2}, id="tap-p-2x2"),
    pytest.param("tap", {"kind": "p", "nx": 5, "ny": 3}, id="tap-p-5x3"),
    pytest.param("tap", {"kind": "n", "nx": 3, "ny": 2}, id="tap-n-3x2"),
    pytest.param("tap", {"kind": "n", "nx": 2, "ny": 6}, id="tap-n-2x6"),
    pytest.param("ring", {"kind": "psub", "width": 2.88, "height": 1.92}, id="ring-psub"),
    pytest.param("ring", {"kind": "psub", "width": 0.48, "height": 0.48}, id="ring-psub-small"),
    pytest.param("ring", {"kind": "nwell", "width": 9.6, "height": 4.8, "band": 1.44,
                          "contact_pitch": 0.72}, id="ring-nwell-wide-band"),
    pytest.param("ring", {"kind": "nwell", "width": 0.96, "height": 3.84}, id="ring-nwell-tall"),
    pytest.param("pair", {**NFET, "w": 2, "l": 2}, id="pair-nfet-abba"),
    pytest.param("pair", {**NFET, "w": 0.84, "l": 0.15, "fingers": 2, "units_a": 8, "units_b": 8,
                          "pattern": "ABBAABBA", "dummies": 2}, id="pair-nfet-short-fine"),
    pytest.param("pair", {**PFET, "w": 3, "l": 0.35, "units_a": 2, "units_b": 6},
                 id="pair-pfet-unequal"),
    pytest.param("cascode_mirror", {**NFET, "w": 2, "l": 8, "output_units": [1, 2],
                                    "cascode_w": 8, "cascode_l": 1}, id="cascode-nfet-self"),
    pytest.param("cascode_mirror", {**NFET, "w": 0.42, "l": 0.15, "output_units": [3],
                                    "cascode_w": 0.42, "cascode_l": 0.15, "cascode_bias": "pin",
                                    "guard_ring": False}, id="cascode-nfet-pin-bare"),
    pytest.param("cascode_mirror", {**PFET, "w": 1, "l": 10, "reference_units": 2,
                                    "output_units": [1], "cascode_w": 2, "cascode_l": 1,
                                    "cascode_fingers": 2, "dummies": 2},
                 id="cascode-pfet-self"),
    pytest.param("cascode_mirror", {**NFET, "w": 2, "l": 8, "reference_units": 2,
                                    "output_units": [1, 2], "output_widths": [2, 1.1],
                                    "cascode_w": 2, "cascode_l": 8, "cascode_bias": "stacked"},
                 id="cascode-nfet-stacked"),
    pytest.param("cascode_mirror", {**NFET, "w": 0.84, "l": 1, "fingers": 2,
                                    "output_units": [2, 1], "output_widths": [1.68, 0.84],
                                    "cascoded": [True, False], "cascode_w": 0.84,
                                    "cascode_l": 0.5, "cascode_fingers": 2,
                                    "cascode_bias": "stacked", "dummies": 2,
                                    "guard_ring": False}, id="cascode-nfet-stacked-bare"),
    pytest.param("cascode_mirror", {**PFET, "w": 1, "l": 10, "reference_units": 2,
                                    "output_units": [1, 3], "output_widths": [1, 2],
                                    "cascoded": [False, True], "cascode_w": 1, "cascode_l": 2,
                                    "cascode_bias": "stacked"}, id="cascode-pfet-stacked"),
    pytest.param("cascode_mirror", {**NFET, "w": 2, "l": 8, "output_units": [1, 2],
                                    "output_widths": [2, 1], "cascode_w": 8, "cascode_l": 1},
                 id="cascode-nfet-self-widths"),
    pytest.param("quad", {**NFET, "w": 4, "l": 8}, id="quad-a2"),
    pytest.param("quad", {**NFET, "w": 0.42, "l": 0.15, "a": 6}, id="quad-small-a6"),
    pytest.param("quad", {**NFET, "w": 2, "l": 1, "fingers": 2, "segments": 2, "dummies": 3},
                 id="quad-fingers-segments"),
    pytest.param("mimcap", {"w": 1.2, "l": 1.2}, id="mimcap-min"),
    pytest.param("mimcap", {"w": 20, "l": 7.005}, id="mimcap-off-lattice"),
]

# mirrors with a net whose drain pads sit in one lattice column
ONE_COLUMN = [
    pytest.param("mirror", {**NFET, "w": 1, "l": 0.15, "output_units": [1]}, id="nfet-short"),
    pytest.param("mirror", {**NFET, "w": 0.84, "l": 1, "fingers": 2, "output_units": [1]},
                 id="nfet-two-fingers"),
    pytest.param("mirror", {**PFET, "w": 2, "l": 0.5, "fingers": 2, "output_units": [1]},
                 id="pfet-two-fingers"),
]


def check_on_lattice(tmp_path, primitive, params):
    cellname = f"grid_{primitive}"
    draw(primitive, cellname, params, tmp_path)
    boundary = PRIMITIVES[primitive].generate(SCHEMAS[primitive](**params), cellname).boundary

    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"{cellname}.gds"))
    top = layout.top_cell()
    box = top.bbox()
    outline = top.bbox(layout.find_layer(*LAYERS[("prBoundary", "drawing")]))

    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % PITCH == 0 and box.height() % PITCH == 0
    assert (box.left, box.bottom, box.right, box.top) == tuple(boundary)
    assert outline == box


@pytest.mark.parametrize("primitive, params", CELLS)
def test_cell_fills_whole_pitches(tmp_path, primitive, params):
    check_on_lattice(tmp_path, primitive, params)


@pytest.mark.parametrize("primitive, params", ONE_COLUMN)
def test_mirror_with_one_column_net(tmp_path, primitive, params):
    check_on_lattice(tmp_path, primitive, params)
