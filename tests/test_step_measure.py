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
