"""Test instances of the primitives, each signed off on its own."""

from hohgrid.primitives.mirror import MirrorParams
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
    "tap_p": ("tap", TapParams(kind="p", nx=2, ny=2)),
    "tap_p_long": ("tap", TapParams(kind="p", nx=3, ny=5)),
    "tap_n": ("tap", TapParams(kind="n", nx=2, ny=2)),
    "ring_psub": ("ring", RingParams(kind="psub", width=2.88, height=1.92)),
    "ring_nwell": ("ring", RingParams(kind="nwell", width=2.88, height=1.92)),
}
