"""Area of mirror_n against a count from the rule pitches."""

import math

import klayout.db as kdb

from hohgrid.build import draw
from hohgrid.instances import INSTANCES

PITCH_UM = 0.48


def test_mirror_n_area_matches_hand_count(tmp_path):
    primitive, params = INSTANCES["mirror_n"]
    draw(primitive, "mirror_n", params, tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "mirror_n.gds"))
    box = layout.top_cell().dbbox()
    measured = box.width() * box.height()

    # unit width
    unit_width = (
        2 * 0.135    # half the 0.27 um diffusion spacing, each side
        + 2 * 0.265  # end contact region, 0.04 enclosure + 0.17 licon + 0.055 licon to gate
        + 8.0        # gate length
    )
    unit_width = math.ceil(unit_width / PITCH_UM) * PITCH_UM

    # unit height
    diffusion_top = 0.48 + 2.0  # diffusion of W = 2 um starting one pitch up
    gate_track = math.ceil((diffusion_top + 0.355 - PITCH_UM / 2) / PITCH_UM)
    last_drain_track = gate_track + 3  # one drain track each for D, O1 and O2
    unit_height = (
        PITCH_UM / 2                 # source track centre
        + last_drain_track * PITCH_UM
        + PITCH_UM / 2               # half a pitch above the last drain track
    )

    # row of six units inside the ring
    units = 2 + 1 + 1 + 2  # dummies, reference, outputs of 1 and 2 units
    width = units * unit_width + 2 * 0.96
    height = unit_height + 2 * 0.96
    assert abs(measured - width * height) < 1e-6
