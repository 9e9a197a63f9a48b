"""MIM capacitor: refused parameters, the drawn layers, the subcircuit and the bench's tt figure."""

import re

import klayout.db as kdb
import pydantic
import pytest
from laygo2.object.database import Design

from hohgrid.build import draw
from hohgrid.primitives import mimcap
from hohgrid.tech.sky130 import LAYERS, RULES

from conftest import edit, project_copy, signoff_sim

PLATE = dict(w=20, l=20)

REFUSED = [
    pytest.param({**PLATE, "w": 1.195}, "w", id="w-below-min"),
    pytest.param({**PLATE, "l": 1.195}, "l", id="l-below-min"),
    pytest.param({**PLATE, "w": 20.001}, "w", id="w-off-grid"),
    pytest.param({**PLATE, "l": 20.0025}, "l", id="l-off-grid"),
    pytest.param({**PLATE, "w": 30.005}, "w", id="w-above-max"),
    pytest.param({**PLATE, "l": 30.005}, "l", id="l-above-max"),
    pytest.param({"w": 24.005, "l": 1.2}, "w", id="w-past-aspect"),
    pytest.param({"w": 1.2, "l": 24.005}, "l", id="l-past-aspect"),
    pytest.param({**PLATE, "w": "wide"}, "w", id="w-garbled"),
    pytest.param({**PLATE, "top": "NS", "bottom": "NS"}, "bottom", id="same-net"),
    pytest.param({**PLATE, "top": "ns", "bottom": "NS"}, "bottom", id="same-net-other-case"),
    pytest.param({**PLATE, "top": "1NS"}, "top", id="top-not-a-name"),
    pytest.param({**PLATE, "bottom": ""}, "bottom", id="bottom-empty"),
    pytest.param({**PLATE, "bottom": "VSS VDD"}, "bottom", id="bottom-two-words"),
    pytest.param({**PLATE, "kit": "nokit"}, "kit", id="kit"),
]

ACCEPTED = [
    pytest.param({"w": 1.2, "l": 1.2}, id="at-min"),
    pytest.param({"w": 30, "l": 30}, id="at-max"),
    pytest.param({"w": 24, "l": 1.2}, id="w-at-aspect"),
    pytest.param({"w": 1.2, "l": 24}, id="l-at-aspect"),
    pytest.param({"w": 20.005, "l": 7.5, "top": "NS", "bottom": "VSS"}, id="on-grid-own-nets"),
]


def names_field(error, field):
    for item in error.errors():
        if field in item["loc"]:
            return True
        if item["msg"].removeprefix("Value error, ").startswith((f"{field} ", f"{field}:")):
            return True
    return False


@pytest.mark.parametrize("params, field", REFUSED)
def test_bad_value_is_refused(tmp_path, params, field):
    out = tmp_path / "out"
    with pytest.raises(pydantic.ValidationError) as caught:
        draw("mimcap", "refused", params, out)

    assert names_field(caught.value, field), caught.value.errors()
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("params", ACCEPTED)
def test_value_at_limit_is_drawn(tmp_path, params):
    draw("mimcap", "accepted", params, tmp_path)
    assert (tmp_path / "gds" / "accepted.gds").is_file()


# read-back of the GDS

def read(tmp_path, params, name="plate"):
    draw("mimcap", name, params, tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    top = layout.top_cell()

    def region(layer, purpose="drawing"):
        return kdb.Region(top.shapes(layout.find_layer(*LAYERS[(layer, purpose)])))

    def labels(layer):
        shapes = top.shapes(layout.find_layer(*LAYERS[(layer, "label")]))
        return {shape.text_string: shape.text.position() for shape in shapes.each()}

    return region, labels


@pytest.mark.parametrize("params", [PLATE, {"w": 1.2, "l": 1.2}, {"w": 4.005, "l": 13}],
                         ids=["20x20", "min", "odd"])
def test_layers_and_enclosures(tmp_path, params):
    region, _ = read(tmp_path, params)
    capm2, via4, met4, met5 = (region(name) for name in ("capm2", "via4", "met4", "met5"))

    assert capm2.count() == met4.count() == met5.count() == 1
    assert not via4.is_empty()
    plate = capm2.bbox()
    assert (plate.width(), plate.height()) == (round(params["w"] * 1000),
                                              round(params["l"] * 1000))
    assert (via4 - capm2.sized(-RULES["capm2_enc_via4"])).is_empty()
    assert (via4 - met5.sized(-RULES["met5_enc_via4"])).is_empty()
    assert (capm2 - met4.sized(-RULES["met4_enc_capm2"])).is_empty()
    assert met5.bbox().width() >= RULES["met5_width"]
    assert met5.bbox().height() >= RULES["met5_width"]


def test_via4_array_of_the_20um_plate(tmp_path):
    region, _ = read(tmp_path, PLATE)
    cuts = list(region("via4").each())
    # 20 um holds 12 cuts of 0.8 um at a 1.6 um pitch with the enclosures
    assert len(cuts) == 144
    assert {(cut.bbox().width(), cut.bbox().height()) for cut in cuts} == {(800, 800)}


def spot(point):
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


@pytest.mark.parametrize("params", [PLATE, {"w": 5, "l": 2, "top": "NS", "bottom": "VSS"}],
                         ids=["default-nets", "own-nets"])
def test_plates_are_labelled_on_their_metal(tmp_path, params):
    region, labels = read(tmp_path, params)
    top = params.get("top", "TOP")
    bottom = params.get("bottom", "BOT")

    assert set(labels("met5")) == {top}
    assert set(labels("met4")) == {bottom}
    assert not region("met5").interacting(spot(labels("met5")[top])).is_empty()
    # the bottom plate's label sits on met4 outside the capm2, where Magic sees bare metal4
    assert not region("met4").interacting(spot(labels("met4")[bottom])).is_empty()
    assert region("capm2").interacting(spot(labels("met4")[bottom])).is_empty()
    assert not region("met5", "pin").is_empty()
    assert not region("met4", "pin").is_empty()


# add_to, for a cell that places the plate itself

def test_add_to_returns_landing_boxes_clear_of_the_plate():
    params = mimcap.MimcapParams(**PLATE)
    design = Design(name="host", libname="hohgrid")
    plates = mimcap.add_to(design, params, origin=(4800, 960))
    x0, y0, x1, y1 = plates.capm2

    assert (x0, y0) == (4800 + mimcap.STRIP, 960 + RULES["met4_enc_capm2"])
    assert (x1 - x0, y1 - y0) == (20000, 20000)
    # a via3 under the bottom plate keeps its space to the capm2 and fits with its enclosure
    bx0, by0, bx1, by1 = plates.bottom
    assert x0 - bx1 >= RULES["capm2_via3_space"]
    assert bx1 - bx0 >= RULES["via3"] + 2 * RULES["met4_enc_via3"]
    assert by1 - by0 >= y1 - y0
    # a met4 pad of the host's under the top plate's tab keeps Magic's space to the capm2
    tx0, ty0, tx1, ty1 = plates.top
    assert tx0 - x1 >= RULES["capm2_met4_space"]
    assert tx1 - tx0 >= RULES["via4"] + 2 * RULES["met5_enc_via4"]
    assert ty1 - ty0 >= y1 - y0
    assert plates.boundary[:2] == (4800, 960)


def test_add_to_refuses_an_origin_off_grid():
    params = mimcap.MimcapParams(**PLATE)
    with pytest.raises(ValueError, match="origin"):
        mimcap.add_to(Design(name="host", libname="hohgrid"), params, origin=(4802, 0))


# subcircuit

def subckt_lines(tmp_path, params):
    draw("mimcap", "netlisted", params, tmp_path)
    return (tmp_path / "netlist" / "netlisted.spice").read_text().splitlines()


def test_spice_line_has_the_top_plate_first(tmp_path):
    lines = subckt_lines(tmp_path, {"w": 7.5, "l": 3, "top": "NS", "bottom": "VSS"})
    assert ".subckt netlisted NS VSS" in lines
    (device,) = [line for line in lines if line.startswith("X")]
    assert device.split() == ["XC0", "NS", "VSS", "sky130_fd_pr__cap_mim_m3_2", "W=7.5", "L=3"]


def test_spice_sizes_are_the_drawn_plate(tmp_path):
    params = {"w": 13.005, "l": 4.2}
    (device,) = [line for line in subckt_lines(tmp_path, params) if line.startswith("X")]
    region, _ = read(tmp_path / "gds_copy", params)
    plate = region("capm2").bbox()
    assert f"W={plate.width() / 1000:g}" in device.split()
    assert f"L={plate.height() / 1000:g}" in device.split()


# the bench's tt figure on the schematic

FIGURE = re.compile(r"^cap_ff = (\S+)$", re.MULTILINE)


def hand_ff(w, l, area=2.00, dw=0.15):
    return area * (w + dw) * (l + dw)


def run_bench(project):
    result = signoff_sim(project, "mimcap")
    values = []
    for log in sorted((project / "build").rglob("run.log")):
        values += [float(value) for value in FIGURE.findall(log.read_text())]
    return result, values


def close(value, hand):
    return abs(value / hand - 1) < 0.005


def test_tt_figure_matches_hand_calculation(tmp_path):
    result, values = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    (value,) = values
    assert close(value, hand_ff(20, 20))

    # the band catches a missing dw and a factor of 2
    assert not close(hand_ff(20, 20, dw=0), hand_ff(20, 20))
    assert not close(value, hand_ff(20, 20, dw=0))
    assert not close(value, 2 * hand_ff(20, 20))
    assert not close(value, hand_ff(20, 20) / 2)


def test_bench_follows_the_netlist(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "netlist" / "primitives" / "mimcap.spice", r"W=20 L=20", "W=10 L=20", count=1)
    result, values = run_bench(project)
    (value,) = values
    assert close(value, hand_ff(10, 20))
    # half the plate also misses the row
    assert result.returncode == 1
    assert "row mim_capacitance, missed" in result.stdout


def test_unknown_model_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "netlist" / "primitives" / "mimcap.spice", r"cap_mim_m3_2", "cap_mim_m3_9",
         count=1)
    result, values = run_bench(project)
    assert result.returncode != 0
    assert values == []
