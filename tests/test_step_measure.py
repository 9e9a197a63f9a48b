"""Overshoot, settling and the Ib glitch of the stability bench, on written step tables."""

import math

import pytest

from hohgrid.measure import MeasureError, main, read_wrdata, step_figures

NAMES = ("time", "io", "ib", "ix", "vin")
DT = 2e-6
FINAL = 10e-9


def second_order(t, zeta, wn=2 * math.pi * 10e3):
    """Unit step response of a second-order loop."""
    if t <= 0:
        return 0.0
    wd = wn * math.sqrt(1 - zeta * zeta)
    phase = math.acos(zeta)
    return 1 - math.exp(-zeta * wn * t) * math.sin(wd * t + phase) / math.sqrt(1 - zeta * zeta)


def run(io_of, drives, end=3e-3):
    """Rows of time, io and the drives. drives maps a name to [(time, value)] steps."""
    rows = []
    steps = int(round(end / DT))
    for index in range(steps + 1):
        t = index * DT
        row = [t, io_of(t)]
        for name in ("ib", "ix", "vin"):
            value = drives[name][0][1]
            for start, level in drives[name]:
                if t >= start:
                    value = level
            row.append(value)
        rows.append(row)
    return rows


def write(path, rows, names=NAMES):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ix_step(tmp_path, response, start=0.5e-3, before=FINAL, after=1.2 * FINAL, end=3e-3):
    def io(t):
        return before + (after - before) * response(t - start)

    drives = {"ib": [(0, 40e-9)], "ix": [(0, 10e-9), (start, 12e-9)], "vin": [(0, 13e-3)]}
    return read_wrdata(write(tmp_path / "step.txt", run(io, drives, end)))


def figures(sweep, shortest=1.5e-3):
    return {name: values for name, values in step_figures(sweep, shortest).items()}


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_of_a_second_order_step_against_the_textbook(tmp_path, zeta):
    found = figures(ix_step(tmp_path, lambda t: second_order(t, zeta)))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert found["overshoot_pct"][0] == pytest.approx(expected, abs=0.05)


def test_settling_of_a_second_order_step_against_its_envelope(tmp_path):
    # the 1 % band of the final value, with a step of a fifth of it, is 5 % of the step
    zeta, wn = 0.5, 2 * math.pi * 10e3
    found = figures(ix_step(tmp_path, lambda t: second_order(t, zeta, wn)))
    envelope = -math.log(0.05 * math.sqrt(1 - zeta * zeta)) / (zeta * wn)
    assert 0.8 * envelope < found["settling_ms"][0] * 1e-3 <= envelope


def test_falling_step_reads_the_undershoot(tmp_path):
    found = figures(ix_step(tmp_path, lambda t: second_order(t, 0.5), before=1.2 * FINAL,
                            after=FINAL))
    assert found["overshoot_pct"][0] == pytest.approx(16.3, abs=0.05)


def test_no_overshoot_reads_zero(tmp_path):
    found = figures(ix_step(tmp_path, lambda t: 1 - math.exp(-t / 20e-6) if t > 0 else 0))
    assert found["overshoot_pct"] == [0.0]


def bumps(first, second):
    """Two excursions above the final value, at 0.1 ms and 0.3 ms after the step."""
    def response(t):
        if t <= 0:
            return 0.0
        value = 1.0
        value += first * math.exp(-((t - 100e-6) / 10e-6) ** 2)
        value += second * math.exp(-((t - 300e-6) / 10e-6) ** 2)
        return value
    return response


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_overshoot_takes_the_larger_excursion_in_either_order(tmp_path, first, second):
    found = figures(ix_step(tmp_path, bumps(first, second)))
    assert found["overshoot_pct"][0] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_settling_ends_after_the_last_excursion_in_either_order(tmp_path, first, second):
    # both bumps leave the 1 % band, so the later one sets the settling time
    found = figures(ix_step(tmp_path, bumps(first, second)))
    assert 0.3 < found["settling_ms"][0] < 0.35


@pytest.mark.parametrize("height, counted", [(0.059, False), (0.061, True)])
def test_settling_band_is_one_percent_of_the_final_value(tmp_path, height, counted):
    # the step is a sixth of the final value, so a late bump of 0.059 or 0.061 of the
    # step stays just inside or goes just outside the 1 % band
    def response(t):
        if t <= 0:
            return 0.0
        late = height * math.exp(-((t - 1e-3) / 20e-6) ** 2)
        return 1 - math.exp(-t / 5e-6) + late

    found = figures(ix_step(tmp_path, response))
    assert (found["settling_ms"][0] > 0.9) == counted


@pytest.mark.parametrize("after, fails", [(1.052 * FINAL, True), (1.0535 * FINAL, False)])
def test_a_step_must_move_io_by_five_percent(tmp_path, after, fails):
    sweep = ix_step(tmp_path, lambda t: 1.0 if t > 0 else 0.0, after=after)
    if fails:
        with pytest.raises(MeasureError, match="less than 5 %"):
            step_figures(sweep)
    else:
        assert step_figures(sweep)["overshoot_pct"] == [0.0]


@pytest.mark.parametrize("end, fails", [(1.996e-3, True), (2.004e-3, False)])
def test_a_step_needs_enough_time_after_it(tmp_path, end, fails):
    sweep = ix_step(tmp_path, lambda t: second_order(t, 0.5), end=end)
    if fails:
        with pytest.raises(MeasureError, match="shorter than 1.5 ms"):
            step_figures(sweep)
    else:
        assert len(step_figures(sweep)["settling_ms"]) == 1


def test_ib_step_at_zero_input_is_a_hold_with_its_glitch(tmp_path):
    # Io dips by 3 nA and comes back to 10 nA: a glitch of 30 %, no overshoot
    def io(t):
        return FINAL - 3e-9 * math.exp(-((t - 0.55e-3) / 10e-6) ** 2)

    drives = {"ib": [(0, 12.5e-9), (0.5e-3, 40e-9)], "ix": [(0, 10e-9)], "vin": [(0, 0.0)]}
    sweep = read_wrdata(write(tmp_path / "step.txt", run(io, drives)))
    found = figures(sweep)
    assert found["glitch_pct"][0] == pytest.approx(30, abs=0.01)
    assert "overshoot_pct" not in found
    # the dip is back inside 1 % of 10 nA where exp(-x^2) = 1/30
    assert found["settling_ms"][0] == pytest.approx(0.05 + 0.01 * math.sqrt(math.log(30)),
                                                    abs=0.003)


def test_a_vin_step_only_ends_the_window_before_it(tmp_path):
    drives = {"ib": [(0, 12.5e-9), (0.5e-3, 40e-9)], "ix": [(0, 10e-9)],
              "vin": [(0, 0.0), (2.5e-3, 13e-3)]}
    sweep = read_wrdata(write(tmp_path / "step.txt", run(lambda t: FINAL, drives, 4.5e-3)))
    found = figures(sweep)
    assert found["settling_ms"] == [0.0] and found["glitch_pct"] == [0.0]


def test_two_drives_stepping_together_fail(tmp_path):
    drives = {"ib": [(0, 12.5e-9), (1e-3, 40e-9)], "ix": [(0, 10e-9), (1e-3, 12e-9)],
              "vin": [(0, 0.0)]}
    sweep = read_wrdata(write(tmp_path / "step.txt", run(lambda t: FINAL, drives)))
    with pytest.raises(MeasureError, match="ib and ix step together"):
        step_figures(sweep)


def test_a_run_without_a_step_fails(tmp_path):
    drives = {"ib": [(0, 12.5e-9)], "ix": [(0, 10e-9)], "vin": [(0, 0.0)]}
    sweep = read_wrdata(write(tmp_path / "step.txt", run(lambda t: FINAL, drives)))
    with pytest.raises(MeasureError, match="neither Ib nor Ix steps"):
        step_figures(sweep)


def test_io_ending_at_zero_fails(tmp_path):
    sweep = ix_step(tmp_path, lambda t: 1.0 if t > 0 else 0.0, before=FINAL, after=0.0)
    with pytest.raises(MeasureError, match="not positive"):
        step_figures(sweep)


def test_command_prints_the_figures(tmp_path, capsys):
    ix_step(tmp_path, lambda t: second_order(t, 0.5))
    assert main(["step", str(tmp_path / "step.txt")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("settling_ms = ") and out[1].startswith("overshoot_pct = 16.3")


def test_command_fails_on_a_missing_or_garbled_table(tmp_path, capsys):
    assert main(["step", str(tmp_path / "missing.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
    garbled = write(tmp_path / "garbled.txt", [[0, 1e-8, 1e-8, 1e-8, 0], [1e-6, 1e-8, 1e-8]])
    assert main(["step", str(garbled)]) == 1
    assert "columns" in capsys.readouterr().err


def test_command_fails_on_a_table_with_another_scale(tmp_path, capsys):
    rows = [[index * 1e-3, 1e-8, 1e-8, 1e-8, 0.0] for index in range(5)]
    write(tmp_path / "dc.txt", rows, names=("v-sweep",) + NAMES[1:])
    assert main(["step", str(tmp_path / "dc.txt")]) == 1
    assert "expected 'time'" in capsys.readouterr().err


# the larger of the excursion past the final value and the one past the start

def dip_and_bump(dip, bump):
    """Io first goes the wrong way by dip, then rises at 0.3 ms and passes its final
    value by bump at 0.6 ms, each as a fraction of the step."""
    def response(t):
        if t <= 0:
            return 0.0
        value = -dip * math.exp(-((t - 50e-6) / 10e-6) ** 2)
        if t > 300e-6:
            value += 1 - math.exp(-(t - 300e-6) / 20e-6)
        value += bump * math.exp(-((t - 600e-6) / 10e-6) ** 2)
        return value
    return response


@pytest.mark.parametrize("before, after", [(FINAL, 1.2 * FINAL), (1.2 * FINAL, FINAL)])
def test_wrong_way_excursion_counts_as_overshoot(tmp_path, before, after):
    found = figures(ix_step(tmp_path, dip_and_bump(0.25, 0.0), before=before, after=after))
    assert found["overshoot_pct"][0] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("before, after", [(FINAL, 1.2 * FINAL), (1.2 * FINAL, FINAL)])
@pytest.mark.parametrize("dip, bump", [(0.3, 0.1), (0.1, 0.3)])
def test_overshoot_takes_the_larger_of_wrong_way_and_past_final(tmp_path, before, after,
                                                                 dip, bump):
    found = figures(ix_step(tmp_path, dip_and_bump(dip, bump), before=before, after=after))
    assert found["overshoot_pct"][0] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("spacing, fails", [(750, False), (749, True)])
def test_windows_of_exactly_the_shortest_length_pass(tmp_path, spacing, fails):
    # twelve Ix steps every 1.5 ms (750 samples), where text rounding leaves some windows
    # a few ulps short of 1.5 ms; the changes fall half a sample after the edges
    edges = [(250 + spacing * index - 0.5) * DT for index in range(12)]
    levels = [(0, 10e-9)] + [(edge, 12e-9 if index % 2 == 0 else 10e-9)
                             for index, edge in enumerate(edges)]

    def io(t):
        value = levels[0][1]
        for start, level in levels[1:]:
            if t >= start:
                value = level
        return value

    drives = {"ib": [(0, 40e-9)], "ix": levels, "vin": [(0, 13e-3)]}
    sweep = read_wrdata(write(tmp_path / "step.txt", run(io, drives, edges[-1] + spacing * DT)))
    if fails:
        with pytest.raises(MeasureError, match="shorter than 1.5 ms"):
            step_figures(sweep)
    else:
        assert step_figures(sweep)["overshoot_pct"] == [0.0] * 12


# the half-maximum point from the deck's dc sweep at m = 4

KAPPA = 0.7
VT = 0.02585
VIN = [index * 1e-3 for index in range(-24, 25)]


def ideal(vin, ib=40e-9, ix=FINAL):
    # the correlator cuts off where m tanh reaches one
    return max(ix * (1 - (ib / ix * math.tanh(KAPPA * vin / (2 * VT))) ** 2), 0.0)


# the right crossing of the ideal curve, 13.195 mV, by bisection
def _ideal_point():
    low, high = 0.0, 0.024
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ideal(middle) > ideal(0) / 2 else (low, middle)
    return low


POINT = _ideal_point()


def write_half(path, io=None):
    io = io or [ideal(vin) for vin in VIN]
    return write(path, [[vin, vin, value] for vin, value in zip(VIN, io)],
                 names=("v-sweep", "vin", "io"))


def sequence(tmp_path, point):
    """An Ib hold at Vin = 0, Vin to point at 2.5 ms, then an Ix step at 3.5 ms."""
    def io(t):
        return FINAL if t < 3.5e-3 else FINAL * (1.2 - 0.2 * math.exp(-(t - 3.5e-3) / 20e-6))

    drives = {"ib": [(0, 12.5e-9), (0.5e-3, 40e-9)], "ix": [(0, 10e-9), (3.5e-3, 12e-9)],
              "vin": [(0, 0.0), (2.5e-3, point)]}
    return write(tmp_path / "step.txt", run(io, drives, 5.5e-3))


def test_ideal_point_matches_the_deck_grid():
    # linear interpolation on the 1 mV grid lands within 10 uV of the exact point
    from hohgrid.measure import half_max_crossing
    assert half_max_crossing(VIN, [ideal(vin) for vin in VIN], "right") == \
        pytest.approx(POINT, abs=10e-6)


@pytest.mark.parametrize("offset, fails", [(0.099e-3, False), (0.101e-3, True),
                                           (-0.099e-3, False), (-0.101e-3, True)])
def test_vin_must_sit_within_tolerance_of_the_point(tmp_path, capsys, offset, fails):
    # the table's own crossing, not the exact one, is the reference
    from hohgrid.measure import half_max_crossing
    found = half_max_crossing(VIN, [ideal(vin) for vin in VIN], "right")
    sequence(tmp_path, found + offset)
    write_half(tmp_path / "half.txt")
    code = main(["step", str(tmp_path / "step.txt"), "--half-max", str(tmp_path / "half.txt")])
    captured = capsys.readouterr()
    if fails:
        assert code == 1 and "more than 0.1 mV" in captured.err
    else:
        assert code == 0
        assert f"half_max_mv = {1e3 * found:.4f}" in captured.out.splitlines()


def test_a_run_that_never_reaches_the_point_fails(tmp_path, capsys):
    # a deck that lost the point leaves Vin at 0 throughout
    sequence(tmp_path, 0.0)
    write_half(tmp_path / "half.txt")
    assert main(["step", str(tmp_path / "step.txt"), "--half-max",
                 str(tmp_path / "half.txt")]) == 1
    assert "no step of Ib or Ix runs at the half-maximum point" in capsys.readouterr().err


def test_a_sweep_without_a_crossing_above_the_peak_fails(tmp_path, capsys):
    # Io never falls below half on the right, as if the sweep stopped short
    io = [ideal(vin) if vin <= 0 else ideal(0) for vin in VIN]
    sequence(tmp_path, POINT)
    write_half(tmp_path / "half.txt", io)
    assert main(["step", str(tmp_path / "step.txt"), "--half-max",
                 str(tmp_path / "half.txt")]) == 1
    assert "no half-maximum crossing on the right" in capsys.readouterr().err


def test_a_sweep_without_the_left_crossing_still_gives_the_point(tmp_path, capsys):
    io = [ideal(vin) if vin >= 0 else ideal(0) for vin in VIN]
    sequence(tmp_path, POINT)
    write_half(tmp_path / "half.txt", io)
    assert main(["step", str(tmp_path / "step.txt"), "--half-max",
                 str(tmp_path / "half.txt")]) == 0


def test_a_missing_or_garbled_half_table_fails(tmp_path, capsys):
    sequence(tmp_path, POINT)
    step = str(tmp_path / "step.txt")
    assert main(["step", step, "--half-max", str(tmp_path / "missing.txt")]) == 1
    assert "no such file" in capsys.readouterr().err

    half = write_half(tmp_path / "half.txt")
    lines = half.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    half.write_text("\n".join(lines) + "\n")
    assert main(["step", step, "--half-max", str(half)]) == 1
    assert "is not a number" in capsys.readouterr().err

    write(half, [[vin, value] for vin, value in zip(VIN, map(ideal, VIN))],
          names=("v-sweep", "io"))
    assert main(["step", step, "--half-max", str(half)]) == 1
    assert "no column 'vin'" in capsys.readouterr().err

    half.write_text(half.read_text()[:-40])
    assert main(["step", step, "--half-max", str(half)]) == 1
    assert "incomplete" in capsys.readouterr().err
