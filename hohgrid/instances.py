"""Test instances of the primitives, each signed off on its own."""

from hohgrid.primitives.cascode_mirror import CascodeMirrorParams
from hohgrid.primitives.mimcap import MimcapParams
from hohgrid.primitives.mirror import MirrorParams
from hohgrid.primitives.pair import PairParams
from hohgrid.primitives.quad import QuadParams
from hohgrid.primitives.ring import RingParams
from hohgrid.primitives.tap import TapParams

INSTANCES = {
    "mirror_n": ("mirror", MirrorParams(
        device="nfet_01v8_lvt", w=2, l=8, reference_units=1, output_units=[1, 2], dummies=1)),
    "mirror_p": ("mirror", MirrorParams(
        device="pfet_01v8_lvt", w=1, l=20, segments=2, reference_units=1, output_units=[1, 2],
        dummies=1)),
    "mirror_n_short": ("mirror", MirrorParams(
        device="nfet_01v8_lvt", w=0.42, l=0.15, output_units=[1])),
    "mirror_n_fingers": ("mirror", MirrorParams(
        device="nfet_01v8_lvt", w=4, l=1, fingers=4, output_units=[2, 2, 1])),
    "mirror_n_stack": ("mirror", MirrorParams(
        device="nfet_01v8_lvt", w=1.5, l=3, fingers=3, segments=3, reference_units=2,
        output_units=[1])),
    "mirror_p_short": ("mirror", MirrorParams(
        device="pfet_01v8_lvt", w=0.42, l=0.35, output_units=[1])),
    "mirror_p_fingers": ("mirror", MirrorParams(
        device="pfet_01v8_lvt", w=5, l=0.5, fingers=5, output_units=[1, 1], dummies=2)),
    "cascode_n": ("cascode_mirror", CascodeMirrorParams(
        device="nfet_01v8_lvt", w=2, l=8, output_units=[1, 2], cascode_w=8, cascode_l=1)),
    "cascode_n_pin": ("cascode_mirror", CascodeMirrorParams(
        device="nfet_01v8_lvt", w=1, l=4, segments=2, output_units=[1], cascode_w=1, cascode_l=1,
        cascode_bias="pin")),
    "cascode_p": ("cascode_mirror", CascodeMirrorParams(
        device="pfet_01v8_lvt", w=1, l=20, segments=2, output_units=[1, 2], cascode_w=4,
        cascode_l=0.5, cascode_fingers=2)),
    "cascode_n_stacked": ("cascode_mirror", CascodeMirrorParams(
        device="nfet_01v8_lvt", w=2, l=8, reference_units=2, output_units=[1, 2],
        output_widths=[2, 2.2], cascode_w=2, cascode_l=8, cascode_bias="stacked")),
    "pair_n": ("pair", PairParams(device="nfet_01v8_lvt", w=2, l=2, units_a=4, units_b=4)),
    "pair_n_fine": ("pair", PairParams(
        device="nfet_01v8_lvt", w=1, l=0.5, fingers=2, units_a=4, units_b=4, dummies=2,
        pattern="ABBAABBA")),
    "pair_p": ("pair", PairParams(device="pfet_01v8_lvt", w=2, l=1, units_a=2, units_b=2)),
    "quad_n": ("quad", QuadParams(device="nfet_01v8_lvt", w=4, l=8, a=2)),
    "quad_n_wide": ("quad", QuadParams(device="nfet_01v8_lvt", w=1, l=1, a=4, dummies=2)),
    "tap_p": ("tap", TapParams(kind="p", nx=2, ny=2)),
    "tap_p_long": ("tap", TapParams(kind="p", nx=3, ny=5)),
    "tap_n": ("tap", TapParams(kind="n", nx=2, ny=2)),
    "ring_psub": ("ring", RingParams(kind="psub", width=2.88, height=1.92)),
    "ring_nwell": ("ring", RingParams(kind="nwell", width=2.88, height=1.92)),
    "mimcap": ("mimcap", MimcapParams(w=20, l=20)),
    "mimcap_min": ("mimcap", MimcapParams(w=1.2, l=1.2)),
    "mimcap_max": ("mimcap", MimcapParams(w=30, l=30)),
}
