"""Drawn areas against a hand count from the rules and against the written GDS."""

import klayout.db as kdb
import pytest

from hohgrid.build import draw
from hohgrid.cells import similarity
from hohgrid.instances import INSTANCES
from hohgrid.sizing import budgets
from hohgrid.sizing.netlist import CHOSEN, VARIANTS, load

PITCH = 480
BAND = 960


def bounding_box(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout.top_cell().bbox()


def test_mirror_n_area_matches_hand_count(tmp_path):
    primitive, params = INSTANCES["mirror_n"]
    draw(primitive, "mirror_n", params, tmp_path)
    box = bounding_box(tmp_path / "gds" / "mirror_n.gds")

    # unit width: end regions of 40 + 170 + 55 nm (diffusion past the licon, licon,
    # licon to gate) round the 8 um gate, and half the 270 nm diffusion spacing
    # each side, rounded up to the lattice
    diffusion = 2 * (40 + 170 + 55) + 8000
    unit_width = 19 * PITCH
    assert (unit_width - PITCH) < diffusion + 2 * 135 <= unit_width

    # unit height: W = 2 um of diffusion from 270 nm up
    diffusion_top = 270 + 2000

    # The gate contact's li1 pad must clear the source li1 strips. The top licon
    # sits 60 nm under the diffusion top, li1 runs 80 past it, then come 170 of li1
    # spacing, the pad's 80 below its licon and half the 170 nm licon.
    gate_centre = diffusion_top - 60 + 80 + 170 + 80 + 85

    # track k lies at (k + 1/2) pitches, so the gate takes track 5 (2640 nm)
    gate_track = 5
    assert (gate_track - 1) * PITCH + PITCH // 2 < gate_centre <= gate_track * PITCH + PITCH // 2

    # D, O1 and O2 take tracks 1 to 3 over the diffusion, under the gate track, so
    # the unit ends half a pitch above the gate track
    unit_height = gate_track * PITCH + PITCH

    # dummies at both ends, the reference and outputs of 1 and 2 units, in the ring
    units = 2 + 1 + 1 + 2
    width = units * unit_width + 2 * BAND
    height = unit_height + 2 * BAND
    assert (box.width(), box.height()) == (width, height)
    assert box.width() * box.height() == 271_872_000


def test_drawn_area_matches_the_gds_bounding_box(tmp_path):
    gds, _, _ = similarity.write(tmp_path)
    box = bounding_box(gds)
    measured = box.width() * box.height() / 1e6
    drawn = budgets.drawn_area_um2(load(VARIANTS[CHOSEN]))

    # one ring band along a side is over 1 % of the cell and the smallest row about
    # 8 %, so 0.1 % catches either one
    assert drawn.total_um2 == pytest.approx(measured, rel=1e-3)
    assert drawn.parts_um2 == pytest.approx(measured, rel=1e-3)
    assert (drawn.width_um, drawn.height_um) == pytest.approx(
        (box.width() / 1000, box.height() / 1000), rel=1e-3)
