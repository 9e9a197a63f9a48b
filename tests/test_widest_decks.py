import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("widest_decks",
                                              ROOT / "benches/study/widest/decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)


def source_tree(tmp_path):
    (tmp_path / "benches").mkdir()
    for name in ("dc.sp", "mc.sp"):
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches" / name)
    return tmp_path


def pwl(text):
    # index and Vin pairs of the Bin source
    body = text[text.index("pwl(v(idx),") + len("pwl(v(idx),"):]
    body = body[:body.index(")")].replace("\n+", " ")
    numbers = [float(value) for value in re.findall(r"[-+]?\d*\.?\d+", body)]
    return dict(zip(numbers[0::2], numbers[1::2]))


def test_widest_setting_and_grids(tmp_path):
    folder = decks.write("11", root=source_tree(tmp_path), out=tmp_path / "out")
    dc = (folder / "dc.sp").read_text()
    mc = (folder / "mc.sp").read_text()
    assert dc.splitlines()[0].startswith("* similarity cell, dc transfer at m = 1.1, 2 and 4")
    assert mc.splitlines()[0].startswith("* similarity cell over mismatch, dc transfer at "
                                         "m = 1.1 and 4")
    assert "12.5n" not in dc and "12.5n" not in mc
    assert dc.count("11n") == 3 and mc.count("11n") == 1

    # 2 mV steps over +-70 mV (dc) and +-80 mV (mc), ending where the sweeps end
    dc_points, mc_points = pwl(dc), pwl(mc)
    assert dc_points[7] == -0.07 and dc_points[77] == 0.07 and dc_points[83] == 0.23
    assert (0.07 - -0.07) / (77 - 7) == pytest.approx(0.002)
    assert "dc vidx 0 83 1" in dc
    assert mc_points[5] == -0.08 and mc_points[85] == 0.08 and mc_points[90] == 0.23
    assert "dc vidx 0 90 1" in mc

    # the operating point of the mc deck stays at Vin = 0
    assert -0.08 + (45 - 5) * 0.002 == pytest.approx(0)
    assert "alter vidx dc = 45\n" in mc


def test_the_other_settings_are_untouched(tmp_path):
    folder = decks.write("12", root=source_tree(tmp_path), out=tmp_path / "out")
    for name in ("dc", "mc"):
        original = (ROOT / "benches" / f"{name}.sp").read_text()
        written = (folder / f"{name}.sp").read_text()
        assert written.count("40n") == original.count("40n")
        assert written.count("20n") == original.count("20n")
        assert written.count("400,-0.236") == original.count("400,-0.236") == 1


@pytest.mark.parametrize("value", ["0", "-5", "40", "45"])
def test_a_setting_outside_the_range_fails(tmp_path, value):
    with pytest.raises(decks.DeckError, match="between 0 and the narrowest"):
        decks.write(value, root=source_tree(tmp_path), out=tmp_path / "out")


@pytest.mark.parametrize("name, old, new, message", [
    ("mc.sp", "12.5n", "12n", "mc deck: '12.5n' found 0 times"),
    ("dc.sp", "55,0.07,", "55,0.072,", "dc deck"),
])
def test_a_deck_that_lost_its_setting_or_grid_fails(tmp_path, name, old, new, message):
    root = source_tree(tmp_path)
    deck = root / "benches" / name
    deck.write_text(deck.read_text().replace(old, new))
    with pytest.raises(decks.DeckError, match=message):
        decks.write("11", root=root, out=tmp_path / "out")


def test_command_fails_on_a_garbled_or_missing_setting(capsys):
    assert decks.main(["eleven"]) == 1
    assert "decks:" in capsys.readouterr().err
    assert decks.main([]) == 2
