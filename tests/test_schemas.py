"""Parameter schemas refuse bad values before anything is written."""

import pydantic
import pytest

from hohgrid.build import draw
from hohgrid.primitives.cascode_mirror import CascodeMirrorParams, rows

NFET = dict(device="nfet_01v8_lvt", w=1, l=1, output_units=[1])
PFET = dict(device="pfet_01v8_lvt", w=1, l=1, output_units=[1])
TAP = dict(kind="p")
RING = dict(kind="psub", width=0.96, height=0.96)
PAIR = dict(device="nfet_01v8_lvt", w=2, l=2)
CASCODE = dict(device="nfet_01v8_lvt", w=2, l=8, output_units=[1], cascode_w=8, cascode_l=2)
QUAD = dict(device="nfet_01v8_lvt", w=1, l=1)
STACKED = dict(device="nfet_01v8_lvt", w=2, l=8, reference_units=2, output_units=[1, 2],
               output_widths=[2, 1.1], cascode_w=2, cascode_l=8, cascode_bias="stacked")

REFUSED = [
    pytest.param("mirror", {**NFET, "w": 0.415}, "w", id="nfet-w-below-min"),
    pytest.param("mirror", {**PFET, "l": 0.345}, "l", id="pfet-l-below-min"),
    pytest.param("mirror", {**NFET, "l": 8.001}, "l", id="l-off-grid"),
    pytest.param("mirror", {**NFET, "reference_units": 0}, "reference_units", id="zero-reference"),
    pytest.param("mirror", {**NFET, "reference_units": -1}, "reference_units",
                 id="negative-reference"),
    pytest.param("mirror", {**NFET, "output_units": [0]}, "output_units", id="zero-output"),
    pytest.param("mirror", {**NFET, "output_units": [-2]}, "output_units", id="negative-output"),
    pytest.param("mirror", {**NFET, "output_units": []}, "output_units", id="no-outputs"),
    pytest.param("mirror", {**NFET, "kit": "nokit"}, "kit", id="mirror-kit"),
    pytest.param("tap", {**TAP, "kit": "nokit"}, "kit", id="tap-kit"),
    pytest.param("ring", {**RING, "kit": "nokit"}, "kit", id="ring-kit"),
    pytest.param("mirror", {**NFET, "w": 0.8, "fingers": 2}, "w", id="fingers-too-narrow"),
    pytest.param("mirror", {**NFET, "l": 30, "segments": 1}, "l", id="segment-past-bins"),
    pytest.param("ring", {**RING, "width": 1.0}, "width", id="ring-width-off-lattice"),
    pytest.param("tap", {**TAP, "nx": 1}, "nx", id="tap-too-small"),
    pytest.param("ring", {**RING, "contact_pitch": 0.355}, "contact_pitch",
                 id="contact-pitch-below-min"),
    pytest.param("pair", {**PAIR, "units_a": 3}, "units_a", id="pair-odd-units-a"),
    pytest.param("pair", {**PAIR, "units_b": 5}, "units_b", id="pair-odd-units-b"),
    pytest.param("pair", {**PAIR, "units_a": 0}, "units_a", id="pair-zero-units"),
    pytest.param("pair", {**PAIR, "dummies": 0}, "dummies", id="pair-zero-dummies"),
    pytest.param("pair", {**PAIR, "pattern": "ABAB"}, "pattern", id="pair-unknown-pattern"),
    pytest.param("pair", {**PAIR, "pattern": "ABBAABBA", "units_a": 6}, "units_a",
                 id="pair-units-off-pattern"),
    pytest.param("pair", {**PAIR, "kit": "nokit"}, "kit", id="pair-kit"),
    pytest.param("cascode_mirror", {**CASCODE, "cascode_l": 2.001}, "cascode_l",
                 id="cascode-l-off-grid"),
    pytest.param("cascode_mirror", {**CASCODE, "cascode_w": 0.41}, "cascode_w",
                 id="cascode-w-below-min"),
    pytest.param("cascode_mirror", {**CASCODE, "cascode_w": 7.995}, "cascode_w",
                 id="cascode-self-bias-ratio-below-16"),
    pytest.param("cascode_mirror", {**CASCODE, "cascode_bias": "diode"}, "cascode_bias",
                 id="cascode-unknown-bias"),
    pytest.param("cascode_mirror", {**CASCODE, "kit": "nokit"}, "kit", id="cascode-kit"),
    pytest.param("cascode_mirror", {**STACKED, "output_widths": [2, 1.101]}, "output_widths",
                 id="stacked-width-off-grid"),
    pytest.param("cascode_mirror", {**STACKED, "output_widths": [2, 0.41]}, "output_widths",
                 id="stacked-width-below-min"),
    pytest.param("cascode_mirror", {**STACKED, "output_widths": [2]}, "output_widths",
                 id="stacked-too-few-widths"),
    pytest.param("cascode_mirror", {**STACKED, "output_widths": [2, 1.1, 1.1]}, "output_widths",
                 id="stacked-too-many-widths"),
    pytest.param("cascode_mirror", {**STACKED, "output_widths": ["wide", 1.1]}, "output_widths",
                 id="stacked-width-garbled"),
    pytest.param("cascode_mirror", {**STACKED, "cascoded": [True]}, "cascoded",
                 id="stacked-too-few-flags"),
    pytest.param("cascode_mirror", {**STACKED, "cascoded": [True, False, True]}, "cascoded",
                 id="stacked-too-many-flags"),
    pytest.param("cascode_mirror", {**STACKED, "cascoded": [True, "maybe"]}, "cascoded",
                 id="stacked-flag-garbled"),
    pytest.param("cascode_mirror", {**STACKED, "fingers": 2, "w": 2, "cascode_fingers": 2,
                                    "output_widths": [2, 0.63]}, "output_widths",
                 id="stacked-width-fingers-too-narrow"),
    pytest.param("cascode_mirror", {**CASCODE, "w": 3, "cascode_w": 1, "cascode_bias": "pin",
                                    "output_widths": [1]}, "output_widths",
                 id="cascode-of-output-off-grid"),
    pytest.param("cascode_mirror", {**CASCODE, "cascode_w": 0.42, "cascode_bias": "pin",
                                    "output_widths": [1]}, "output_widths",
                 id="cascode-of-output-below-min"),
    pytest.param("quad", {**QUAD, "a": 3}, "a", id="quad-odd-a"),
    pytest.param("quad", {**QUAD, "a": 0}, "a", id="quad-zero-a"),
    pytest.param("quad", {**QUAD, "dummies": 0}, "dummies", id="quad-zero-dummies"),
    pytest.param("quad", {**QUAD, "kit": "nokit"}, "kit", id="quad-kit"),
]

ACCEPTED = [
    pytest.param("mirror", {**NFET, "w": 0.42}, id="nfet-w-at-min"),
    pytest.param("mirror", {**PFET, "l": 0.35}, id="pfet-l-at-min"),
    pytest.param("mirror", {**NFET, "l": 20, "segments": 1}, id="one-segment-at-max"),
    pytest.param("mirror", {**NFET, "l": 40, "segments": 2}, id="two-segments-at-max"),
    pytest.param("mirror", {**NFET, "w": 0.84, "fingers": 2}, id="fingers-at-min"),
    pytest.param("tap", {**TAP, "nx": 2}, id="tap-at-min"),
    pytest.param("ring", {**RING, "contact_pitch": 0.36}, id="contact-pitch-at-min"),
    pytest.param("pair", {**PAIR, "units_a": 2, "units_b": 2}, id="pair-two-units"),
    pytest.param("pair", {**PAIR, "dummies": 1}, id="pair-one-dummy"),
    pytest.param("cascode_mirror", CASCODE, id="cascode-self-bias-ratio-at-16"),
    pytest.param("cascode_mirror", {**CASCODE, "cascode_w": 1, "cascode_bias": "pin"},
                 id="cascode-pin-any-ratio"),
    pytest.param("cascode_mirror", STACKED, id="stacked-no-ratio-rule"),
    pytest.param("cascode_mirror", {**STACKED, "output_widths": [2, 0.42]},
                 id="stacked-width-at-min"),
    pytest.param("cascode_mirror", {**STACKED, "cascoded": [True, False]},
                 id="stacked-one-uncascoded"),
    pytest.param("cascode_mirror", {**CASCODE, "output_widths": [2]}, id="self-widths-given"),
    pytest.param("quad", {**QUAD, "a": 2}, id="quad-a-at-min"),
]


def names_field(error, field):
    # model-level checks carry no location, so their message must lead with the field
    for item in error.errors():
        if field in item["loc"]:
            return True
        message = item["msg"].removeprefix("Value error, ")
        if message.startswith((f"{field} ", f"{field}:")):
            return True
    return False


@pytest.mark.parametrize("primitive, params, field", REFUSED)
def test_bad_value_is_refused(tmp_path, primitive, params, field):
    out = tmp_path / "out"
    with pytest.raises(pydantic.ValidationError) as caught:
        draw(primitive, "refused", params, out)

    assert field in str(caught.value)
    assert names_field(caught.value, field), caught.value.errors()
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("primitive, params", ACCEPTED)
def test_value_at_limit_is_drawn(tmp_path, primitive, params):
    out = tmp_path / "out"
    draw(primitive, "accepted", params, out)

    assert (out / "gds" / "accepted.gds").is_file()
    assert (out / "netlist" / "accepted.spice").is_file()


def devices(tmp_path, params):
    """Subcircuit lines of a drawn cascode mirror as name: (drain, gate, source, W)."""
    draw("cascode_mirror", "netlisted", params, tmp_path)
    lines = (tmp_path / "netlist" / "netlisted.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    out = {}
    for line in lines:
        if line.startswith("X"):
            name, drain, gate, source, _, _, width, _ = line.split()
            out[name.split("_")[0]] = (drain, gate, source, width)
    return header.split()[2:], out


def test_stacked_gates_are_on_x_and_d(tmp_path):
    ports, found = devices(tmp_path, STACKED)
    lower = {name: value for name, value in found.items()
             if not name.startswith(("XC", "XDUM"))}
    upper = {name: value for name, value in found.items()
             if name.startswith("XC") and not name.startswith("XCDUM")}

    assert ports == ["D", "X", "O1", "O2", "VSS"]
    assert len(lower) == len(upper) == 5
    assert {gate for _, gate, _, _ in lower.values()} == {"X"}
    assert {gate for _, gate, _, _ in upper.values()} == {"D"}
    assert {value[:3] for name, value in lower.items() if name.startswith("XD")} == {
        ("X", "X", "VSS")}
    assert {value[:3] for name, value in upper.items() if name.startswith("XCD")} == {
        ("D", "D", "X")}
    assert {value[3] for name, value in found.items() if "O2" in name} == {"W=1.1"}


def test_uncascoded_output_is_the_lower_drain(tmp_path):
    ports, found = devices(tmp_path, {**STACKED, "cascoded": [True, False]})

    assert ports == ["D", "X", "O1", "O2", "VSS"]
    narrow = [value for name, value in found.items() if name.startswith("XO2")]
    assert narrow == [("O2", "X", "VSS", "W=1.1")] * 2
    assert not any(name.startswith("XCO2") for name in found)
    # a dummy of the cascode's size holds each place in the upper row
    holders = [value for name, value in found.items()
               if name.startswith("XCDUM") and value[3] == "W=1.1"]
    assert holders == [("VSS", "VSS", "VSS", "W=1.1")] * 2


def test_rows_rename_nets_and_prefix_slots():
    params = CascodeMirrorParams(**STACKED, cascoded=[True, False])
    nets = {"D": "IX", "X": "NXD", "O1": "PX", "O2": "NLL"}
    lower, upper = rows(params, nets, prefix="IX_")

    assert all(slot.name.startswith("IX_") for slot in lower.slots + upper.slots)
    used = {net for slot in lower.slots + upper.slots
            for net in (slot.drain, slot.gate, slot.source) if net}
    assert used == {"IX", "NXD", "PX", "NLL", "IX_Y1", "VSS"}
    assert lower.rail == "VSS" and upper.rail is None


def test_rows_refuse_an_unknown_net():
    params = CascodeMirrorParams(**STACKED)
    with pytest.raises(ValueError, match="nets"):
        rows(params, {"D": "IX", "Q": "NQ"})
