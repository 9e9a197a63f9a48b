"""Kappa, supply and replica figures of the sizing netlists from ngspice at tt, 27 C."""

import pytest

from hohgrid.sizing import budgets, kappa, operating
from hohgrid.sizing.simulate import SimulationError, variant_files


@pytest.fixture(scope="module")
def variant_a():
    return variant_files("A")


@pytest.fixture(scope="module")
def kappas(variant_a):
    cell, netlist = variant_a
    point = kappa.operating_point(cell, netlist)
    return kappa.kappa_from_op(point, 27), kappa.kappa_from_slope(cell, point)


def test_kappa_from_op_agrees_with_log_slope(kappas):
    from_op, from_slope = kappas
    assert 0.5 < from_op < 1
    assert kappa.agree(from_op, from_slope)
    assert kappa.agree(from_slope, from_op)


def test_doubled_kappa_fails_the_comparison(kappas):
    from_op, from_slope = kappas
    assert not kappa.agree(min(1, 2 * from_op), from_slope)
    assert not kappa.agree(from_slope / 2, from_op)


@pytest.mark.parametrize("first, second, agrees", [
    (0.70, 0.70 * 0.971, True), (0.70 * 0.971, 0.70, True),
    (0.70, 0.70 * 0.969, False), (0.70 * 0.969, 0.70, False)])
def test_agreement_limit_in_both_orders(first, second, agrees):
    assert kappa.agree(first, second) is agrees


@pytest.mark.parametrize("value", ["abc", float("nan"), 0, -0.7, 1.5, None])
def test_garbled_kappa_is_refused(value):
    with pytest.raises(ValueError):
        kappa.agree(value, 0.7)


@pytest.mark.parametrize("variant", ["A", "B"])
@pytest.mark.parametrize("m", [1.25, 4])
def test_supply_and_replica_at_tt(variant, m):
    cell, netlist = variant_files(variant)
    figures = operating.point(cell, netlist, m=m)
    budget = budgets.supply_na(cell, operating.IB[m] * 1e9, operating.IX * 1e9).total_na

    # references fed from the VDD source, so the current is positive and counts both
    assert figures["supply_na"] > 0
    if m == 4:
        assert figures["supply_na"] == pytest.approx(budget, rel=0.05)
    assert abs(figures["nbh"] - figures["tail"]) < 3e-3


def test_vds_found_where_il_falls_to_the_level():
    vin = [-0.02, 0.0, 0.02, 0.04, 0.06]
    il = [8e-9, 9e-9, 6e-9, 2e-9, 0.5e-9]
    vds = [0.30, 0.28, 0.22, 0.16, 0.12]
    # 1.5 nA lies a third of the way from 2 nA to 0.5 nA
    assert operating.vds_at_folded(vin, il, vds, 1.5e-9) == pytest.approx(0.16 - 0.04 / 3)


def test_vds_without_a_fall_to_the_level_fails():
    with pytest.raises(SimulationError, match="never falls"):
        operating.vds_at_folded([0, 0.1], [9e-9, 8e-9], [0.3, 0.2], 1.5e-9)


@pytest.mark.parametrize("value, holds", [(123.6, True), (123.4, False)])
def test_headroom_check_limit(value, holds):
    assert operating.Check("VDS(MI1)", value, 123.5, "here").holds is holds
