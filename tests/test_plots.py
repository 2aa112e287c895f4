import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402
from measure import MeasureError, dnl_lsb  # noqa: E402


# step DNL

def staircase(lsb=256e-6):
    return [lsb * code for code in range(32)]


def test_step_dnl_of_a_known_error():
    currents = staircase()
    currents[5] += 0.5 * 256e-6
    steps = plots.step_dnl(currents)
    assert len(steps) == 31
    # the step into code 5 is 1.5 LSB and the next one 0.5 LSB
    assert steps[4] == pytest.approx(0.5)
    assert steps[5] == pytest.approx(-0.5)
    assert all(abs(step) < 1e-9 for number, step in enumerate(steps) if number not in (4, 5))


def test_step_dnl_of_a_double_step():
    currents = staircase()
    for code in range(20, 32):
        currents[code] += 256e-6
    # 32 LSB of the ideal scale over 31 steps, so the ramp's own LSB is 32/31 of it
    lsb = 32 / 31
    steps = plots.step_dnl(currents)
    assert steps[19] == pytest.approx(2 / lsb - 1)
    assert steps[0] == pytest.approx(1 / lsb - 1)


def test_step_dnl_agrees_with_the_bench_figure():
    currents = staircase()
    currents[9] -= 0.2 * 256e-6
    currents[17] += 0.3 * 256e-6
    assert max(abs(step) for step in plots.step_dnl(currents)) == pytest.approx(dnl_lsb(currents))


def test_step_dnl_needs_a_rising_ramp():
    with pytest.raises(MeasureError):
        plots.step_dnl(staircase()[::-1])
    with pytest.raises(MeasureError):
        plots.step_dnl([0.0, 1.0])


def test_spread_in_both_orders():
    first, second = [0.1, -0.3, 0.0], [-0.2, 0.05, 0.4]
    for samples in ([first, second], [second, first]):
        least, greatest, worst = plots.spread(samples)
        assert least == [-0.2, -0.3, 0.0]
        assert greatest == [0.1, 0.05, 0.4]
        assert worst == 0.4
    assert plots.spread([[0.1, -0.45], [0.2, 0.3]])[2] == 0.45
    with pytest.raises(MeasureError):
        plots.spread([])
    with pytest.raises(MeasureError):
        plots.spread([[0.1], [0.1, 0.2]])


# compliance and noise

def test_deviation_of_a_known_slope():
    volts = [1.1 + 0.1 * step for step in range(20)]
    amps = [8e-3 * (1 + 0.001 * (volt - 2.0)) for volt in volts]
    deviation = plots.deviation_pct(volts, amps)
    assert deviation[0] == pytest.approx(-0.09)
    assert deviation[-1] == pytest.approx(0.1)


def test_deviation_needs_a_sink():
    with pytest.raises(MeasureError):
        plots.deviation_pct([1.0, 3.0], [-1e-3, -1e-3])


def test_spectrum_between_points_on_log_scales():
    assert plots.log_interpolate([1e3, 1e5], [1e-9, 1e-11], 1e4) == pytest.approx(1e-10)
    assert plots.log_interpolate([1e3, 1e5], [1e-11, 1e-9], 1e4) == pytest.approx(1e-10)
    with pytest.raises(MeasureError):
        plots.log_interpolate([1e3, 1e5], [1e-9, 1e-11], 1e6)
    with pytest.raises(MeasureError):
        plots.log_interpolate([1e3, 1e5], [0.0, 1e-11], 1e4)


# run folders

CELLS = """* The cells of bench noise
* penrill_array, extracted by Magic
.subckt penrill_array d g s
X0 d g s s sg13_lv_nmos w=1u l=0.13u
Cw0 d g 1e-15
.ends
* penrill_filter
.subckt penrill_filter a b
C1 a b 1p
.ends
"""


def run(tmp_path, name, cells=CELLS):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    return folder


def test_views_from_the_cell_headings(tmp_path):
    found = plots.views(run(tmp_path, "a"))
    assert found["penrill_array"] == {"extracted": True, "capacitors": 1}
    assert found["penrill_filter"] == {"extracted": False, "capacitors": 0}
    assert plots.view_label([run(tmp_path, "b")]) == "penrill_array extracted with C, other blocks schematic"


def test_runs_on_different_views_are_not_drawn_together(tmp_path):
    schematic = CELLS.replace(", extracted by Magic", "")
    assert plots.view_label([run(tmp_path, "s", schematic)]) == "all blocks schematic"
    with pytest.raises(MeasureError):
        plots.view_label([run(tmp_path, "a"), run(tmp_path, "b", schematic)])


def test_missing_netlist_or_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.views(tmp_path)
    with pytest.raises(MeasureError):
        plots.corner_vdd(tmp_path)
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd = high\n")
    with pytest.raises(MeasureError):
        plots.corner_vdd(tmp_path)
    (tmp_path / "run.sp").write_text("* run at tt\n.param vdd=1.08\n")
    assert plots.corner_vdd(tmp_path) == 1.08


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.run_folder(tmp_path, "noise", "tt")
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError):
        plots.noise_data({"tt": tmp_path})
    (folder / "noise_spectrum.txt").write_text(" frequency onoise_spectrum\n")
    with pytest.raises(MeasureError):
        plots.noise_data({"tt": tmp_path})
    (folder / "noise_spectrum.txt").write_text(" frequency onoise_spectrum\n 1e6 3e-11\n 1e4 1e-9\n 1e7 1e-12\n")
    with pytest.raises(MeasureError):
        plots.noise_data({"tt": tmp_path})


def test_noise_read_at_both_frequencies(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "noise_spectrum.txt").write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 1e4 1.5e-9\n 1e6 3.5e-11\n 1e7 1e-11\n")
    data = plots.noise_data({"tt": tmp_path})["tt"]
    assert data["at_1mhz"] == pytest.approx(3.5e-11)
    assert data["at_10khz"] == pytest.approx(1.5e-9)


def test_dnl_needs_every_sample(tmp_path):
    for name in ("tt_high_range_0.0", "tt_high_range_0.0_sample_10", "tt_high_range_0.0_sample_2",
                 "tt_high_range_1.0_sample_3"):
        (tmp_path / "spec" / "dnl" / name).mkdir(parents=True)
    assert [path.name for path in plots.sample_folders(tmp_path, "dnl", "tt", 0)] == [
        "tt_high_range_0.0_sample_2", "tt_high_range_0.0_sample_10"]
    with pytest.raises(MeasureError):
        plots.dnl_data(tmp_path, {0: tmp_path}, samples=30)
    # the right count with no tables in the folders fails as well
    with pytest.raises(MeasureError):
        plots.dnl_data(tmp_path, {0: tmp_path}, samples=2)
