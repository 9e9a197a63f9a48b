"""Supply, offset and area budgets of both variants, from their parameter sets."""

import math

import pytest

from hohgrid.sizing import budgets, report
from hohgrid.sizing.netlist import VARIANTS, SizingError, load

CELLS = {variant: load(path) for variant, path in VARIANTS.items()}


def variant_file(tmp_path, base, body, name="cell.toml"):
    """A parameter set that takes the committed variant as its base."""
    (tmp_path / base.name).write_text(base.read_text())
    if base == VARIANTS["B"]:
        (tmp_path / VARIANTS["A"].name).write_text(VARIANTS["A"].read_text())
    path = tmp_path / name
    path.write_text(f'cell = "edited"\nvariant = "{"A" if base == VARIANTS["A"] else "B"}"\n'
                    f'base = "{base.name}"\n{body}')
    return load(path)


# supply

@pytest.mark.parametrize("variant, total", [("A", 125.0), ("B", 135.0)])
def test_supply_at_m_4(variant, total):
    supply = budgets.supply_na(CELLS[variant], budgets.IB_NA[4], budgets.IX_NA)
    assert supply.total_na == pytest.approx(total)
    assert supply.branches["top sources"] == pytest.approx(50.0)
    assert ("loop branches" in supply.branches) == (variant == "B")


def test_supply_at_the_widest_setting():
    # 12.5 + 10 + 11.25 + 22.5, and 10 more for the loop
    assert budgets.supply_na(CELLS["A"], 12.5, 10).total_na == pytest.approx(56.25)
    assert budgets.supply_na(CELLS["B"], 12.5, 10).total_na == pytest.approx(66.25)


@pytest.mark.parametrize("variant, device, purpose", [
    ("A", "MPD", "PREF branch"), ("A", "MBD", "IB reference"), ("B", "MPB", "top sources"),
    ("B", "MPS", "loop branches")])
def test_supply_fails_without_a_device_it_counts(tmp_path, variant, device, purpose):
    cell = variant_file(tmp_path, VARIANTS[variant], f'drop = ["{device}"]\n')
    with pytest.raises(SizingError, match=f"no device {device}.*{purpose}"):
        budgets.supply_na(cell, 40, 10)


@pytest.mark.parametrize("ib, ix", [(-40, 10), (40, 0), ("abc", 10), (40, float("nan"))])
def test_supply_refuses_bad_currents(ib, ix):
    with pytest.raises(ValueError):
        budgets.supply_na(CELLS["A"], ib, ix)


# midpoint factor

@pytest.mark.parametrize("m, factor", [(1.25, 1.47), (1.1, 1.70), (4, 1.03)])
def test_midpoint_factor(m, factor):
    assert budgets.midpoint_factor(m) == pytest.approx(factor, abs=0.005)


@pytest.mark.parametrize("m", [1 / math.sqrt(2), 0.7, 0.0, -2.0, float("nan"), "abc"])
def test_midpoint_factor_refuses_m_at_or_below_its_limit(m):
    with pytest.raises(ValueError, match="^m = "):
        budgets.midpoint_factor(m)


def test_midpoint_factor_just_above_its_limit():
    assert budgets.midpoint_factor(1 / math.sqrt(2) * 1.001) > 100


# offset

def test_offset_budget_by_hand_at_m_4():
    # per device Avt/sqrt(W L units), a pair sqrt 2 of that
    # input pair   5.5 / sqrt(2 x 4 x 4) x sqrt 2 = 1.375 mV
    # top sources  10.9 / sqrt(2 x 20) x sqrt 2 = 2.4373 mV, x 1.25 x 32/31 = 3.1449 mV
    # correlator   5.5 / sqrt(4 x 8) x sqrt 2 = 1.375 mV, / 4 x 32/31 = 0.3548 mV
    # sigma        sqrt(1.375^2 + 3.1449^2 + 0.3548^2) = 3.4507 mV, 3 sigma 10.35 mV
    offset = budgets.offset_budget_mv(CELLS["A"], 4)
    assert offset.groups["input pair"] == pytest.approx(1.375, abs=1e-4)
    assert offset.groups["top sources"] == pytest.approx(3.1449, abs=1e-4)
    assert offset.groups["correlator"] == pytest.approx(0.3548, abs=1e-4)
    assert offset.sigma_mv == pytest.approx(3.4507, abs=1e-4)
    assert offset.mean_3sigma_mv == pytest.approx(10.35, abs=0.01)


def test_midpoint_factor_shows_in_the_offset_at_m_1_25():
    # without the factor 1/0.68 the top sources give 2.4373 x 1.8 = 4.3872 mV
    offset = budgets.offset_budget_mv(CELLS["A"], 1.25)
    assert offset.midpoint_factor == pytest.approx(1 / 0.68)
    assert offset.groups["top sources"] == pytest.approx(4.3872 / 0.68, abs=1e-3)
    assert offset.groups["correlator"] == pytest.approx(1.375 / 1.25 / 0.68, abs=1e-3)
    assert offset.groups["input pair"] == pytest.approx(1.375, abs=1e-4)
    assert offset.mean_3sigma_mv == pytest.approx(20.38, abs=0.01)


def test_offset_budget_follows_the_kappa_ratio():
    base = budgets.offset_budget_mv(CELLS["A"], 2)
    faster = budgets.offset_budget_mv(CELLS["A"], 2, kappa_n=0.6, kappa_p=0.8)
    assert faster.groups["top sources"] == pytest.approx(base.groups["top sources"] * 0.8 / 0.6)
    assert faster.groups["input pair"] == pytest.approx(base.groups["input pair"])


@pytest.mark.parametrize("options", [{"kappa_n": "abc"}, {"kappa_p": 0.0}, {"kappa_n": 1.5},
                                     {"kappa_p": float("nan")}, {"avt_n": -5.5},
                                     {"avt_p": "abc"}])
def test_offset_budget_refuses_garbled_options(options):
    with pytest.raises(ValueError):
        budgets.offset_budget_mv(CELLS["A"], 1.25, **options)


def test_offset_budget_fails_without_the_top_sources(tmp_path):
    cell = variant_file(tmp_path, VARIANTS["A"], 'drop = ["MPA"]\n')
    with pytest.raises(SizingError, match="no device MPA"):
        budgets.offset_budget_mv(cell, 1.25)


# device area at the rule pitches

def test_area_of_single_devices_by_hand():
    area = budgets.device_area_um2(CELLS["A"])
    assert area.devices["MI1"] == pytest.approx(4 * (4 + 0.28) * (2 + 0.78))
    assert area.devices["MPD"] == pytest.approx((20 + 0.28) * (2 + 0.78))
    assert area.devices["MC1"] == pytest.approx(2 * (8 + 0.28) * (4 + 0.78))


def test_segmented_device_counts_every_segment(tmp_path):
    body = ('drop = ["MPD"]\n\n[[device]]\nname = "MPD"\nrole = "diode at PREF"\n'
            'model = "pfet_01v8_lvt"\nw = 2\nl = 40\nunits = 1\nsegments = 2\n'
            'nets = {d = "PREF", g = "PREF", s = "VDD", b = "VDD"}\n')
    cell = variant_file(tmp_path, VARIANTS["A"], body)
    area = budgets.device_area_um2(cell)
    assert area.devices["MPD"] == pytest.approx(2 * (20 + 0.28) * (2 + 0.78))
    assert area.total_um2 - budgets.device_area_um2(CELLS["A"]).total_um2 == pytest.approx(
        (20 + 0.28) * (2 + 0.78))


def test_area_total_of_a_by_hand():
    units = (13 * (8 + 0.28) * (2 + 0.78)     # 2/8 nfet: MBD, MT, MBH, MXD, MXC, MXH, MXHC, MCO
             + 12 * (4 + 0.28) * (2 + 0.78)   # 2/4 nfet: MIR, MI1, MI2
             + 3 * (20 + 0.28) * (2 + 0.78)   # 2/20 pfet: MPD, MPA, MPB
             + 2 * (4 + 0.28) * (1.5 + 0.78)  # 1.5/4 pfet: MFA, MFB
             + 10 * (8 + 0.28) * (4 + 0.78))  # 4/8 nfet: M3, M4, MC1 to MC4
    area = budgets.device_area_um2(CELLS["A"])
    assert area.total_um2 == pytest.approx(units)
    assert area.total_um2 == pytest.approx(sum(area.devices.values()))


@pytest.mark.parametrize("variant", ["A", "B"])
def test_area_totals_beside_the_architecture(variant):
    # the architecture's 1750 um2 for variant A also holds dummies, rings, taps and
    # routing, so the device sum is only printed beside it
    total = budgets.device_area_um2(CELLS[variant]).total_um2
    assert 0 < total < 1750
    print(f"variant {variant}: {total:.0f} um2 of devices, about 1750 um2 drawn for variant A")


def test_area_of_b_is_a_plus_its_loop_devices():
    a, b = (budgets.device_area_um2(CELLS[variant]) for variant in "AB")
    # MXH and MXHC move from PREF to PX, and MBD, MT and MBH to the stacked IB input,
    # each at the same size
    loop = (2 * (20 + 0.28) * (2 + 0.78)      # MPX, MPS
            + 4 * (8 + 0.28) * (4 + 0.78)     # MS3, MS4, two 4/8 segments each
            + (8 + 0.28) * (2 + 0.78)         # ML
            + (8 + 0.28) * (2.2 + 0.78)       # MLX, one 2.2/8 unit
            + (8 + 0.28) * (0.5 + 0.78)       # MLB
            + (9 + 0.28) * (1 + 0.78)         # MRZ, one 1/9 unit
            + (2 + 0.28) * (2 + 0.78)         # MBC, one 2/2 unit
            + (4 + 0.28) * (1 + 0.78))        # MR, one 1/4 unit
    assert b.total_um2 - a.total_um2 == pytest.approx(loop)
    assert b.devices["MLX"] == pytest.approx(24.6744)
    assert b.devices["MR"] == pytest.approx(7.6184)
    # the MIM lies over the rows, so it is no device area
    assert "CC" not in b.devices


# drawn area

@pytest.fixture(scope="module")
def drawn():
    return budgets.drawn_area_um2(CELLS["B"])


def mbc_units(tmp_path, units):
    body = ('drop = ["MBC"]\n\n[[device]]\nname = "MBC"\nrole = "upper IB diode"\n'
            f'model = "nfet_01v8_lvt"\nw = 2\nl = 2\nunits = {units}\n'
            'nets = {d = "IB", g = "IB", s = "NB", b = "VSS"}\n')
    return variant_file(tmp_path, VARIANTS["B"], body)


def test_drawn_area_is_its_rows_rings_and_gap(drawn):
    parts = sum(row.area_um2 for row in drawn.rows) + drawn.rings_um2 + drawn.gap_um2
    assert parts == pytest.approx(drawn.total_um2, rel=1e-9)
    assert drawn.total_um2 == pytest.approx(drawn.width_um * drawn.height_um)

    # the block inside the outer bands of 0.96 um is the widest row by the rows and
    # the gap of two more bands
    width = max(row.width_um for row in drawn.rows)
    height = sum(row.height_um for row in drawn.rows) + 2 * 0.96
    assert (drawn.width_um, drawn.height_um) == pytest.approx((width + 2 * 0.96,
                                                               height + 2 * 0.96))
    assert drawn.gap_um2 == pytest.approx(width * 2 * 0.96)
    assert drawn.rings_um2 == pytest.approx((width + 2 * 0.96) * (height + 2 * 0.96)
                                            - width * height)


def test_every_row_fits_the_widest(drawn):
    assert all(row.empty_um2 >= 0 for row in drawn.rows)
    assert min(row.empty_um2 for row in drawn.rows) == 0
    for row in drawn.rows:
        assert row.box_um2 == pytest.approx(row.width_um * row.height_um)
        assert 0 < row.gate_um2 < row.box_um2


def test_drawn_rows_hold_every_gate_of_the_parameter_set(drawn):
    gates = sum(device.w * device.l * device.units for device in CELLS["B"].devices)
    assert sum(row.gate_um2 for row in drawn.rows) == pytest.approx(gates)
    # the top sources and their diode at 2/20 on the bottom row
    assert drawn.rows[0].devices == ("MPA", "MPD", "MPB")
    assert drawn.rows[0].gate_um2 == pytest.approx(3 * 2 * 20)


def test_variant_a_has_no_drawn_area():
    with pytest.raises(budgets.NoLayout, match="variant A has no layout"):
        budgets.drawn_area_um2(CELLS["A"])
    assert report.area_rows("A", CELLS["A"])[1][1] == "no layout"


def test_drawn_area_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(SizingError, match="missing.toml"):
        budgets.drawn_area_um2(load(tmp_path / "missing.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('cell = "similarity_b"\nvariant = "B"\n[[device]\nname = "MBC"\n')
    with pytest.raises(SizingError, match="garbled.toml"):
        budgets.drawn_area_um2(load(garbled))


def test_drawn_area_fails_without_a_device_the_rows_need(tmp_path):
    cell = variant_file(tmp_path, VARIANTS["B"], 'drop = ["MR"]\n')
    with pytest.raises(SizingError, match="no device MR"):
        budgets.drawn_area_um2(cell)


@pytest.mark.parametrize("units", [2, 3])
def test_drawn_area_fails_when_the_rows_do_not_take_every_unit(tmp_path, units):
    # the rows hold exactly one MBC unit
    with pytest.raises(SizingError, match="MBC"):
        budgets.drawn_area_um2(mbc_units(tmp_path, units))


def test_drawn_area_follows_an_edited_set_the_rows_take(tmp_path, drawn):
    assert budgets.drawn_area_um2(mbc_units(tmp_path, 1)).total_um2 == pytest.approx(
        drawn.total_um2)
