"""Parameter schemas refuse bad values before anything is written."""

import pydantic
import pytest

from hohgrid.build import draw

NFET = dict(device="nfet_01v8_lvt", w=1, l=1, output_units=[1])
PFET = dict(device="pfet_01v8_lvt", w=1, l=1, output_units=[1])
TAP = dict(kind="p")
RING = dict(kind="psub", width=0.96, height=0.96)
PAIR = dict(device="nfet_01v8_lvt", w=2, l=2)
CASCODE = dict(device="nfet_01v8_lvt", w=2, l=8, output_units=[1], cascode_w=8, cascode_l=2)
QUAD = dict(device="nfet_01v8_lvt", w=1, l=1)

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
