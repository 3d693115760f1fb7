"""Tests of the substrate ties' reach"""

import gdstk
import pytest

from seacap import tiereach


def rectangle(corner, opposite, layer):
    return gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1):
    return [rectangle((x0, y0), (x1, y1), tiereach.ACTIV), rectangle((x0 - 0.03, y0 - 0.03), (x1 + 0.03, y1 + 0.03), tiereach.PSD)]


def write(path, *shapes, name="block"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for shape in shapes:
        cell.add(*(shape if isinstance(shape, list) else [shape]))
    library.write_gds(str(path))
    return path


def strip(x0, x1, y=0.0):
    return rectangle((x0, y), (x1, y + 0.5), tiereach.ACTIV)


def reach_of(path):
    _, found = tiereach.layers(path)
    return tiereach.tie_reach(*tiereach.parts(*found))


def test_tie_at_the_left_end_reaches_the_right_end(tmp_path):
    reach, ((x0, _), (x1, _)) = reach_of(write(tmp_path / "a.gds", strip(0, 40), tie(-2, 0, -1, 0.5)))
    assert reach == pytest.approx(41.0, abs=0.02)
    assert x0 > 39.9 and x1 == pytest.approx(40.0)


def test_tie_at_the_right_end_reaches_the_left_end(tmp_path):
    reach, ((x0, _), (x1, _)) = reach_of(write(tmp_path / "a.gds", strip(0, 40), tie(41, 0, 42, 0.5)))
    assert reach == pytest.approx(41.0, abs=0.02)
    assert x0 == pytest.approx(0.0) and x1 < 0.1


def test_ties_at_both_ends_leave_the_middle_farthest(tmp_path):
    reach, ((x0, _), (x1, _)) = reach_of(write(tmp_path / "a.gds", strip(0, 42), tie(-2, 0, -1, 0.5), tie(43, 0, 44, 0.5)))
    assert reach == pytest.approx(22.0, abs=0.02)
    assert (x0 + x1) / 2 == pytest.approx(21.0, abs=0.05)


def test_distance_is_euclidean(tmp_path):
    reach, _ = reach_of(write(tmp_path / "a.gds", strip(0, 0.5), tie(3, 4, 4, 5)))
    assert reach == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_the_farther_strip_decides_in_either_order(tmp_path, first, second):
    strips = [strip(0, 10, y=0.0), strip(0, 30, y=2.0)]
    reach, ((_, y0), _) = reach_of(write(tmp_path / "a.gds", strips[first], strips[second], tie(-2, 0, -1, 2.5)))
    assert reach == pytest.approx(31.0, abs=0.02)
    assert y0 == pytest.approx(2.0)


def test_activ_in_an_nwell_and_under_psd_is_no_n_activ(tmp_path):
    well = rectangle((90, -1), (150, 2), tiereach.NWELL)
    covered = tie(200, 0, 240, 0.5)
    reach, _ = reach_of(write(tmp_path / "a.gds", strip(0, 10), tie(-2, 0, -1, 0.5), strip(100, 140), well, covered))
    assert reach == pytest.approx(11.0, abs=0.02)


def test_ties_in_placed_cells_count(tmp_path):
    library = gdstk.Library()
    tap = library.new_cell("tap")
    tap.add(*tie(0, 0, 1, 0.5))
    block = library.new_cell("block")
    block.add(strip(0, 40), gdstk.Reference(tap, (41, 0)), gdstk.Reference(tap, (-2, 0)))
    library.write_gds(str(tmp_path / "a.gds"))
    reach, _ = reach_of(tmp_path / "a.gds")
    assert reach == pytest.approx(21.0, abs=0.02)


def test_command_fails_over_the_limit(tmp_path, capsys):
    path = write(tmp_path / "a.gds", strip(0, 40), tie(-2, 0, -1, 0.5))
    assert tiereach.main([str(path), "--max", "20"]) == 1
    assert "tie_reach_um = 41.0" in capsys.readouterr().out
    assert tiereach.main([str(path), "--max", "42"]) == 0


def test_missing_file_fails(tmp_path):
    assert tiereach.main([str(tmp_path / "none.gds"), "--max", "20"]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert tiereach.main([str(path), "--max", "20"]) == 2


def test_layout_without_ties_fails(tmp_path):
    assert tiereach.main([str(write(tmp_path / "a.gds", strip(0, 40))), "--max", "20"]) == 2


def test_layout_without_n_activ_fails(tmp_path):
    assert tiereach.main([str(write(tmp_path / "a.gds", tie(0, 0, 1, 1))), "--max", "20"]) == 2


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    library.new_cell("one").add(strip(0, 10), *tie(-2, 0, -1, 0.5))
    library.new_cell("two").add(strip(0, 10))
    library.write_gds(str(tmp_path / "a.gds"))
    assert tiereach.main([str(tmp_path / "a.gds"), "--max", "20"]) == 2
