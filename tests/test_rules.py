import sys
from pathlib import Path

import klayout.db as db
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rule_latchup  # noqa: E402
import rule_wide_spacing  # noqa: E402


def write_gds(path, shapes):
    """shapes: (layer, datatype, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, left, bottom, right, top_edge in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02this is not a stream file")
    return str(path)


# LU.b

def nmos(x, y):
    return [(1, 0, x, y, x + 2, y + 1)]


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_latchup_clean_near_a_tie(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + nmos(10, 0))
    assert rule_latchup.main([gds]) == 0


def test_latchup_far_device_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + nmos(10, 0) + nmos(40, 0))
    assert rule_latchup.main([gds]) == 1
    assert "lu_b_violations = 1" in capsys.readouterr().out


def test_latchup_measures_the_diagonal(tmp_path):
    # 15 um across and 15 um up from the tie's corner is 21.2 um away, though each axis is within 20 um
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + [(1, 0, 16, 16, 17, 17)])
    assert rule_latchup.main([gds]) == 1
    near = write_gds(tmp_path / "b.gds", tie(0, 0) + [(1, 0, 13, 13, 14, 14)])
    assert rule_latchup.main([near]) == 0


def test_latchup_ignores_devices_in_a_well(tmp_path):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + nmos(40, 0) + [(31, 0, 38, -2, 45, 4)])
    assert rule_latchup.main([gds]) == 0


def test_latchup_without_any_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", nmos(0, 0))
    assert rule_latchup.main([gds]) == 1


def test_latchup_garbled_file_fails(tmp_path):
    assert rule_latchup.main([garbled(tmp_path / "a.gds")]) == 2
    assert rule_latchup.main([str(tmp_path / "absent.gds")]) == 2


# wide-line spacing

def pair(layer, width, gap, run, neighbour=0.2):
    """A wide line and a narrow neighbour side by side over run um."""
    return [(layer, 0, 0, 0, width, run), (layer, 0, width + gap, 0, width + gap + neighbour, run)]


def count(tmp_path, shapes, capsys):
    gds = write_gds(tmp_path / "w.gds", shapes)
    code = rule_wide_spacing.main([gds])
    out = capsys.readouterr().out
    return code, int(out.strip().splitlines()[-1].split("=")[1])


def test_metal1_beside_a_wide_line(tmp_path, capsys):
    assert count(tmp_path, pair(8, 1.0, 0.20, 2.0), capsys) == (1, 1)
    assert count(tmp_path, pair(8, 1.0, 0.23, 2.0), capsys) == (0, 0)


def test_metal1_narrow_lines_and_short_runs_pass(tmp_path, capsys):
    assert count(tmp_path, pair(8, 0.28, 0.20, 2.0), capsys) == (0, 0)
    assert count(tmp_path, pair(8, 1.0, 0.20, 0.8), capsys) == (0, 0)


def test_upper_metals_need_more(tmp_path, capsys):
    assert count(tmp_path, pair(10, 0.5, 0.23, 2.0), capsys) == (1, 1)
    assert count(tmp_path, pair(67, 0.5, 0.23, 2.0), capsys) == (1, 1)
    assert count(tmp_path, pair(30, 0.5, 0.25, 2.0), capsys) == (0, 0)


def test_very_wide_lines(tmp_path, capsys):
    assert count(tmp_path, pair(50, 12.0, 0.5, 20.0), capsys) == (1, 1)
    assert count(tmp_path, pair(50, 12.0, 0.65, 20.0), capsys) == (0, 0)
    # wide enough but a run under 10 um: only the 0.24 um space applies
    assert count(tmp_path, pair(50, 12.0, 0.5, 8.0), capsys) == (0, 0)


def test_top_metal2(tmp_path, capsys):
    assert count(tmp_path, pair(134, 6.0, 4.0, 60.0, neighbour=2.0), capsys) == (1, 1)
    assert count(tmp_path, pair(134, 6.0, 4.0, 40.0, neighbour=2.0), capsys) == (0, 0)
    assert count(tmp_path, pair(134, 6.0, 5.5, 60.0, neighbour=2.0), capsys) == (0, 0)


def test_wide_spacing_garbled_file_fails(tmp_path):
    assert rule_wide_spacing.main([garbled(tmp_path / "a.gds")]) == 2
