"""Guard-ring and dummy check on drawn cells, edited copies and hand-placed units."""

import klayout.db as kdb
import pytest

from hohgrid.build import draw
from hohgrid.checks.layout import CheckError, check, inspect, main
from hohgrid.instances import INSTANCES
from hohgrid.primitives import ring
from hohgrid.tech.mos import plan, shapes, track_y
from hohgrid.tech.sky130 import LAYERS, TRACK_WIDTH

from conftest import edited

NFET = {"flavour": "nfet_01v8_lvt", "w": 840, "l": 500}
PFET = {"flavour": "pfet_01v8_lvt", "w": 840, "l": 500}
BAND = ring.MIN_BAND


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    for name, (primitive, params) in INSTANCES.items():
        draw(primitive, name, params, out)
    return {name: out / "gds" / f"{name}.gds" for name in INSTANCES}


# sketched cells

class Sketch:
    def __init__(self, name="sketch"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        index = self.layout.layer(*LAYERS[(layer, purpose)])
        self.cell.shapes(index).insert(kdb.Box(x0, y0, x1, y1))

    def row(self, roles, device=NFET, x=0, y=0, join_gates=False):
        """Units left to right, "dummy" or any other role; returns the row's box."""
        geo = plan(**device)
        for index, role in enumerate(roles):
            _, rects, _ = shapes(**device, dummy=role == "dummy")
            for layer, purpose, x0, y0, x1, y1 in rects:
                left = x + index * geo.width
                self.box(layer, left + x0, y + y0, left + x1, y + y1, purpose)
        width = len(roles) * geo.width
        if join_gates:
            middle = y + track_y(geo.gate_track)
            self.box("met1", x, middle - TRACK_WIDTH // 2, x + width, middle + TRACK_WIDTH // 2)
        return x, y, x + width, y + geo.height

    def ring(self, kind, box):
        x0, y0, x1, y1 = box
        params = ring.RingParams(kind=kind, width=(x1 - x0) / 1000, height=(y1 - y0) / 1000)
        rects, _ = ring.shapes(params, origin=(x0 - BAND, y0 - BAND))
        for layer, *corners in rects:
            self.box(layer, *corners)

    def write(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def ringed_row(roles, device=NFET, kind="psub", join_gates=False):
    sketch = Sketch()
    box = sketch.row(roles, device, x=BAND, y=BAND, join_gates=join_gates)
    sketch.ring(kind, box)
    return sketch


def cut(layout, top, names, box):
    for name in names:
        shapes = top.shapes(layout.find_layer(*LAYERS[(name, "drawing")]))
        remaining = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(remaining)


def reasons(findings):
    return " / ".join(finding.reason for finding in findings)


# every drawn instance

@pytest.mark.parametrize("name", list(INSTANCES))
def test_drawn_instance_passes(drawn, name):
    assert check(drawn[name]) == []


def test_command_line_passes_drawn_cells(drawn, capsys):
    assert main([str(path) for path in drawn.values()]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(INSTANCES)
    verdicts = {line.split()[1].rstrip(":"): line.split()[0] for line in lines}
    for name, (primitive, _) in INSTANCES.items():
        assert verdicts[name] == ("N/A" if primitive == "mimcap" else "PASS"), name


# guard rings

def test_ring_with_gap_fails(drawn, tmp_path):
    source = drawn["ring_psub"]
    layout = kdb.Layout()
    layout.read(str(source))
    box = layout.top_cell().bbox()
    middle = box.center().y
    gap = kdb.Box(box.left, middle - 200, box.left + BAND, middle + 200)

    target = edited(source, tmp_path / "ring_gap.gds",
                    lambda layout, top: cut(layout, top, ["tap", "licon1"], gap))
    findings = check(target)
    assert len(findings) == 1
    assert "open" in findings[0].reason
    assert findings[0].cell == "ring_psub"
    assert findings[0].x == pytest.approx(BAND / 2000, abs=0.2)
    assert findings[0].y == pytest.approx(middle / 1000, abs=0.2)


def test_ring_gap_leaves_mirror_unringed(drawn, tmp_path):
    source = drawn["mirror_n"]
    layout = kdb.Layout()
    layout.read(str(source))
    box = layout.top_cell().bbox()
    middle = box.center().x
    gap = kdb.Box(middle - 200, box.top - BAND, middle + 200, box.top)

    target = edited(source, tmp_path / "mirror_gap.gds",
                    lambda layout, top: cut(layout, top, ["tap"], gap))
    text = reasons(check(target))
    assert "open" in text
    assert "NMOS is not inside a closed p+ tap ring" in text


def test_ring_without_contacts_fails(drawn, tmp_path):
    def strip(layout, top):
        tap = kdb.Region(top.shapes(layout.find_layer(*LAYERS[("tap", "drawing")])))
        shapes = top.shapes(layout.find_layer(*LAYERS[("licon1", "drawing")]))
        remaining = kdb.Region(shapes) - tap
        shapes.clear()
        shapes.insert(remaining)

    target = edited(drawn["mirror_n"], tmp_path / "mirror_bare_ring.gds", strip)
    findings = check(target)
    assert len(findings) == 1
    assert "p+ tap ring" in findings[0].reason
    assert "no licon1" in findings[0].reason
    corner = (BAND // 2 - ring.TAP_WIDTH // 2) / 1000
    assert (findings[0].x, findings[0].y) == pytest.approx((corner, corner), abs=0.001)


def test_n_ring_without_contacts_is_named(drawn, tmp_path):
    def strip(layout, top):
        top.shapes(layout.find_layer(*LAYERS[("licon1", "drawing")])).clear()

    target = edited(drawn["ring_nwell"], tmp_path / "ring_bare.gds", strip)
    (finding,) = check(target)
    assert "n+ tap ring" in finding.reason and "no licon1" in finding.reason


def test_rectangular_tap_passes_and_l_shaped_tap_fails(tmp_path):
    plain = Sketch("plain")
    plain.box("tap", 0, 0, 960, 480)
    plain.box("psdm", -125, -125, 1085, 605)
    plain.box("licon1", 100, 150, 270, 320)
    assert check(plain.write(tmp_path)) == []

    bent = Sketch("bent")
    bent.box("tap", 0, 0, 960, 480)
    bent.box("tap", 0, 480, 480, 960)
    bent.box("psdm", -125, -125, 1085, 1085)
    bent.box("licon1", 100, 150, 270, 320)
    (finding,) = check(bent.write(tmp_path))
    assert "open" in finding.reason


def test_pmos_in_p_ring_fails(tmp_path):
    sketch = ringed_row(["dummy", "A", "A", "dummy"], PFET, kind="psub", join_gates=True)
    findings = check(sketch.write(tmp_path))
    assert len(findings) == 4
    for finding in findings:
        assert finding.reason == ("PMOS is not inside a closed n+ tap ring "
                                  "(it is in a p+ tap ring)")


def test_pmos_in_n_ring_passes(tmp_path):
    sketch = ringed_row(["dummy", "A", "A", "dummy"], PFET, kind="nwell", join_gates=True)
    assert check(sketch.write(tmp_path)) == []


def test_nmos_in_n_ring_fails(tmp_path):
    # the ring's n-well covers the row, so its gates read as PMOS on n+ diffusion
    sketch = ringed_row(["dummy", "A", "A", "dummy"], NFET, kind="nwell", join_gates=True)
    text = reasons(check(sketch.write(tmp_path)))
    assert "PMOS diffusion is not covered by psdm" in text


def test_nmos_beside_p_ring_fails(tmp_path):
    sketch = Sketch()
    box = sketch.row(["dummy", "A", "A", "dummy"], x=BAND, y=BAND, join_gates=True)
    sketch.ring("psub", box)
    sketch.row(["dummy", "A", "A", "dummy"], x=BAND, y=box[3] + 2 * BAND, join_gates=True)
    findings = check(sketch.write(tmp_path))
    assert len(findings) == 4
    assert all(finding.y > box[3] / 1000 for finding in findings)


def frame(sketch, inner, thickness=290):
    x0, y0, x1, y1 = inner
    t = thickness
    for box in ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)):
        sketch.box("tap", *box)
    sketch.box("psdm", x0 - t - 125, y0 - t - 125, x1 + t + 125, y1 + t + 125)
    sketch.box("licon1", x0 - 230, y0 + 100, x0 - 60, y0 + 270)


@pytest.mark.parametrize("step, passes", [(5, True), (-5, False)])
def test_ring_hole_edge(tmp_path, step, passes):
    # the hole's left edge sits 5 nm clear of the diffusion, or 5 nm over it
    sketch = Sketch()
    _, y0, x1, y1 = sketch.row(["dummy", "A", "A", "dummy"], join_gates=True)
    left = plan(**NFET).diff[0]
    frame(sketch, (left - step, y0 - 500, x1 + 500, y1 + 500))
    findings = check(sketch.write(tmp_path))
    assert (findings == []) == passes
    if not passes:
        assert "NMOS is not inside" in reasons(findings)


def test_gate_over_diffusion_end_fails(tmp_path):
    # the poly covers the right end of the diffusion, so the gate has one side only
    sketch = Sketch()
    sketch.box("diff", 1400, 1400, 2400, 2400)
    sketch.box("nsdm", 1200, 1200, 2600, 2600)
    sketch.box("poly", 1900, 1200, 2600, 2600)
    sketch.ring("psub", (BAND, BAND, BAND + 1920, BAND + 1920))
    (finding,) = check(sketch.write(tmp_path))
    assert finding.reason.startswith("extraction: ")
    assert (finding.x, finding.y) == pytest.approx((1.9, 1.4))


# two device groups, one ring

def two_groups(ringed):
    sketch = Sketch()
    boxes = []
    for index in range(2):
        x = BAND + index * 12000
        boxes.append(sketch.row(["dummy", "A", "A", "dummy"], x=x, y=BAND, join_gates=True))
    sketch.ring("psub", boxes[ringed])
    return sketch, boxes


@pytest.mark.parametrize("ringed", [0, 1])
def test_only_one_group_ringed_fails(tmp_path, ringed):
    sketch, boxes = two_groups(ringed)
    findings = check(sketch.write(tmp_path))
    assert findings
    bare = boxes[1 - ringed]
    for finding in findings:
        assert "NMOS is not inside a closed p+ tap ring" in finding.reason
        assert bare[0] / 1000 <= finding.x <= bare[2] / 1000


# pair rows

def test_pair_row_with_dummies_passes(tmp_path):
    sketch = ringed_row(["dummy", "A", "B", "B", "A", "dummy"])
    report = inspect(sketch.write(tmp_path))
    assert report.findings == []
    assert report.pair_rows == 1


@pytest.mark.parametrize("roles, end", [
    (["A", "B", "B", "A", "dummy"], "left"),
    (["dummy", "A", "B", "B", "A"], "right"),
])
def test_pair_row_without_end_dummy_fails(tmp_path, roles, end):
    sketch = ringed_row(roles)
    findings = check(sketch.write(tmp_path))
    assert len(findings) == 1
    assert f"no dummy at its {end} end" in findings[0].reason

    geo = plan(**NFET)
    column = 0 if end == "left" else len(roles) - 1
    left = (BAND + column * geo.width) / 1000
    assert left < findings[0].x < left + geo.width / 1000


def test_pair_row_without_any_dummy_fails_twice(tmp_path):
    sketch = ringed_row(["A", "B", "B", "A"])
    text = reasons(check(sketch.write(tmp_path)))
    assert "left end" in text and "right end" in text


def test_mirror_row_without_dummies_is_not_a_pair_row(tmp_path):
    sketch = ringed_row(["A", "A", "A", "A"], join_gates=True)
    report = inspect(sketch.write(tmp_path))
    assert report.findings == []
    assert report.pair_rows == 0


def test_same_row_with_split_gates_is_a_pair_row(tmp_path):
    # the mirror above with its gates left apart
    sketch = ringed_row(["A", "A", "A", "A"], join_gates=False)
    assert "no dummy" in reasons(check(sketch.write(tmp_path)))


def test_segmented_dummies_count_as_dummies(tmp_path):
    device = dict(NFET, l=1000, segments=2)
    sketch = ringed_row(["dummy", "A", "B", "B", "A", "dummy"], device)
    report = inspect(sketch.write(tmp_path))
    assert report.findings == []
    assert report.pair_rows == 1


def test_segmented_pair_row_without_end_dummy_fails(tmp_path):
    device = dict(NFET, l=1000, segments=2)
    sketch = ringed_row(["dummy", "A", "B", "B", "A"], device)
    assert "no dummy at its right end" in reasons(check(sketch.write(tmp_path)))


def test_devices_without_a_shared_source_are_not_a_pair_row(tmp_path):
    # two lone units in one ring, their source tracks 0.48 um apart
    sketch = Sketch()
    width = plan(**NFET).width
    sketch.row(["A"], x=BAND, y=BAND)
    _, _, right, top = sketch.row(["B"], x=BAND + width + 480, y=BAND)
    sketch.ring("psub", (BAND, BAND, right, top))
    report = inspect(sketch.write(tmp_path))
    assert report.findings == []
    assert report.pair_rows == 0


# inputs that cannot be checked

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_truncated_file_fails(drawn, tmp_path):
    data = drawn["mirror_n"].read_bytes()
    target = tmp_path / "truncated.gds"
    target.write_bytes(data[: len(data) - 4])
    with pytest.raises(CheckError, match="unreadable"):
        check(target)


def test_garbled_file_fails(tmp_path):
    target = tmp_path / "garbled.gds"
    target.write_bytes(b"")
    with pytest.raises(CheckError, match="unreadable"):
        check(target)


def test_two_top_cells_fail(tmp_path):
    sketch = Sketch("first")
    sketch.box("tap", 0, 0, 960, 960)
    sketch.layout.create_cell("second")
    with pytest.raises(CheckError, match="2 top cells"):
        check(sketch.write(tmp_path))


def test_cell_with_nothing_to_check_fails(tmp_path):
    sketch = Sketch("metal_only")
    sketch.box("met1", 0, 0, 960, 260)
    (finding,) = check(sketch.write(tmp_path))
    assert "nothing to check" in finding.reason


# MIM capacitors

def test_mim_alone_is_reported_not_judged(drawn):
    report = inspect(drawn["mimcap"])
    assert report.findings == []
    assert report.mims == 1
    assert not report.judged
    assert "no ring or dummy to judge" in report.summary()


def test_mim_beside_an_unringed_device_fails(tmp_path):
    sketch = Sketch()
    sketch.row(["A"], x=BAND, y=BAND)
    sketch.box("met4", 4000, 0, 6280, 2280)
    sketch.box("capm2", 4140, 140, 6140, 2140)
    (finding,) = check(sketch.write(tmp_path))
    assert "NMOS is not inside a closed p+ tap ring" in finding.reason


def test_met4_without_capm2_has_nothing_to_check(tmp_path):
    sketch = Sketch("plate_only")
    sketch.box("met4", 0, 0, 2280, 2280)
    (finding,) = check(sketch.write(tmp_path))
    assert "nothing to check" in finding.reason


@pytest.mark.parametrize("order", [0, 1])
def test_command_line_with_a_mim_fails_if_any_file_fails(drawn, tmp_path, capsys, order):
    files = [str(drawn["mimcap"]), str(tmp_path / "absent.gds")]
    if order:
        files.reverse()
    assert main(files) == 1
    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.split()[0] for line in lines) == ["FAIL", "N/A"]


@pytest.mark.parametrize("order", [0, 1])
def test_command_line_fails_if_any_file_fails(drawn, tmp_path, capsys, order):
    files = [str(drawn["tap_p"]), str(tmp_path / "absent.gds")]
    if order:
        files.reverse()
    assert main(files) == 1
    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.split()[0] for line in lines) == ["FAIL", "PASS"]


def test_command_line_prints_place(tmp_path, capsys):
    path = ringed_row(["A", "B", "B", "A", "dummy"]).write(tmp_path)
    assert main([str(path)]) == 1
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith("FAIL sketch: ")
    assert line.endswith(" um")


# The quad's rows hold devices of two gate nets but no shared source (MC1 and
# MC3 sit on N1 and N2), so the pair-row rule does not reach them and a quad
# that loses an end dummy passes. Kept as a listed miss.
@pytest.mark.xfail(strict=True, reason="quad rows are not pair rows, so a lost end dummy passes")
def test_quad_row_without_left_dummy_fails(drawn, tmp_path):
    params = INSTANCES["quad_n"][1]
    geo = plan(**params.unit(source_rail=False, min_columns=3))
    dummy = kdb.Box(BAND, BAND, BAND + geo.width, BAND + geo.height)
    target = edited(drawn["quad_n"], tmp_path / "quad_n.gds",
                    lambda layout, top: cut(layout, top, ["diff", "poly", "licon1"], dummy))
    assert "no dummy at its left end" in reasons(check(target))
