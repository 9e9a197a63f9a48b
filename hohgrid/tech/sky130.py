"""SKY130 layers, drawing rules and the HOHGRID grids, in nanometres."""

import numpy as np

from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

KIT = "sky130"
DBU_UM = 0.001
MANUFACTURING_GRID = 5

# GDS layer and datatype of each (name, purpose)
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("nwell", "pin"): (64, 16),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("lvtn", "drawing"): (125, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "label"): (71, 5),
    ("met4", "pin"): (71, 16),
    ("via4", "drawing"): (71, 44),
    ("met5", "drawing"): (72, 20),
    ("met5", "label"): (72, 5),
    ("met5", "pin"): (72, 16),
    ("capm2", "drawing"): (97, 44),
    ("prBoundary", "drawing"): (235, 4),
}

# drawing rules (periphery), nm
RULES = {
    "diff_width": 150,
    "diff_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_diff_space": 75,
    "poly_endcap": 130,
    "diff_past_poly": 250,
    "licon": 170,
    "licon_space": 170,
    "licon_gate_space": 55,
    "diff_enc_licon": 40,
    "diff_enc_licon_one": 60,
    "tap_enc_licon": 120,
    "poly_enc_licon": 50,
    "poly_enc_licon_opposite": 80,
    "poly_licon_diff_space": 190,
    "npc_enc_licon": 100,
    "npc_diff_space": 90,
    "li_width": 170,
    "li_space": 170,
    "li_enc_licon_adjacent": 80,
    "mcon": 170,
    "mcon_space": 190,
    "met1_width": 140,
    "met1_space": 140,
    "met1_enc_mcon": 30,
    "met1_enc_mcon_adjacent": 60,
    "via": 150,
    "via_space": 170,
    "met1_enc_via": 55,
    "met1_enc_via_adjacent": 85,
    "met2_width": 140,
    "met2_space": 140,
    "met2_enc_via": 55,
    "met2_enc_via_adjacent": 85,
    "via2": 200,
    "via2_space": 200,
    "met2_enc_via2": 40,
    "met2_enc_via2_adjacent": 85,
    "met3_width": 300,
    "met3_space": 300,
    "met3_enc_via2": 65,
    "via3": 200,
    "via3_space": 200,
    "met3_enc_via3": 60,
    "met3_enc_via3_adjacent": 90,
    "met4_width": 300,
    "met4_space": 300,
    "met4_enc_via3": 65,
    "via4": 800,
    "via4_space": 800,
    "met4_enc_via4": 190,
    "met5_width": 1600,
    "met5_space": 1600,
    "met5_enc_via4": 310,
    "met5_area": 4_000_000,  # nm2
    "capm2_width": 1000,
    "capm2_space": 840,
    "capm2_aspect": 20,  # longer side over shorter, not in either DRC deck
    "met4_enc_capm2": 140,
    "capm2_enc_via4": 200,
    "capm2_via3_space": 140,  # Magic asks 80
    "capm2_met4_space": 1340,  # Magic, to met4 of another net; the KLayout deck asks 500
    "implant_enc_diff": 125,
    "implant_width": 380,
    "implant_space": 380,
    "lvtn_enc_gate": 180,
    "lvtn_width": 380,
    "lvtn_space": 380,
    "nwell_enc_pdiff": 180,
    "nwell_enc_ntap": 180,
    "nwell_ndiff_space": 340,
    "nwell_ptap_space": 130,
    "nwell_width": 840,
    "nwell_space": 1270,
}

# One lattice for placement and routing. 480 nm is the smallest gate pitch of
# our unit whose poly contact head (270 nm) keeps the 210 nm poly spacing.
PITCH = 480
TRACK_WIDTH = 260  # met1 and met2 wires: a via1 with its adjacent-edge enclosure fits
VIA_PAD = 320      # via1 landing along a wire, 150 + 2 x 85

# device flavours the library draws, with their kit limits
FLAVOURS = {
    "nfet_01v8_lvt": {
        "model": "sky130_fd_pr__nfet_01v8_lvt",
        "polarity": "n",
        "w_min": 420,
        "l_min": 150,
        "l_max": 20000,
        "placement_pitch": (PITCH, PITCH),
    },
    "pfet_01v8_lvt": {
        "model": "sky130_fd_pr__pfet_01v8_lvt",
        "polarity": "p",
        "w_min": 420,
        "l_min": 350,
        "l_max": 20000,
        "placement_pitch": (PITCH, PITCH),
    },
}


def snap_up(value, pitch):
    return int(-(-value // pitch) * pitch)


def on_grid(value):
    return int(value) % MANUFACTURING_GRID == 0


def um_to_nm(value):
    return int(round(value * 1000))


# laygo2 grids

def placement_grid(flavour="nfet_01v8_lvt"):
    px, py = FLAVOURS[flavour]["placement_pitch"]
    gx = OneDimGrid(name="gx", scope=[0, px], elements=[0])
    gy = OneDimGrid(name="gy", scope=[0, py], elements=[0])
    return PlacementGrid(name=f"placement_{flavour}", vgrid=gx, hgrid=gy)


VIA_LIBRARY = "hohgrid_vias"


def via_template(cellname):
    return NativeInstanceTemplate(libname=VIA_LIBRARY, cellname=cellname)


def routing_grid_m1m2():
    """met2 vertical tracks and met1 horizontal tracks, both on the centre of
    every lattice cell, with a via1 at each crossing."""
    half = PITCH // 2
    gv = OneDimGrid(name="m2_tracks", scope=[0, PITCH], elements=[half])
    gh = OneDimGrid(name="m1_tracks", scope=[0, PITCH], elements=[half])
    viamap = CircularMappingArray(
        elements=np.array([[via_template("via1_m1m2")]]), dtype=object
    )
    return RoutingGrid(
        name="routing_m1m2",
        vgrid=gv,
        hgrid=gh,
        vwidth=CircularMapping(np.array([TRACK_WIDTH])),
        hwidth=CircularMapping(np.array([TRACK_WIDTH])),
        vextension=CircularMapping(np.array([VIA_PAD // 2])),
        hextension=CircularMapping(np.array([VIA_PAD // 2])),
        vlayer=CircularMapping(np.array([["met2", "drawing"]]), dtype=object),
        hlayer=CircularMapping(np.array([["met1", "drawing"]]), dtype=object),
        pin_vlayer=CircularMapping(np.array([["met2", "pin"]]), dtype=object),
        pin_hlayer=CircularMapping(np.array([["met1", "pin"]]), dtype=object),
        viamap=viamap,
        primary_grid="horizontal",
    )
