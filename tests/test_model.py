import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import bench  # noqa: E402
import datasheet_table  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(path, header, rows):
    lines = [" " + "  ".join(header)] + [" " + "  ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def first_order(folder, name, pole):
    frequencies = [10 * 10 ** (index / 20) for index in range(141)]
    return write(folder / name, ["frequency", "gate"],
                 [(f, 2e-3 / math.sqrt(1 + (f / pole) ** 2)) for f in frequencies])


# gate poles

def test_pole_of_a_first_order_response(tmp_path):
    first_order(tmp_path, "gate_0", 2.5e3)
    first_order(tmp_path, "gate_1", 5.6e5)
    assert bench.pole_hz(tmp_path, 0) == pytest.approx(2.5e3, rel=0.01)
    assert bench.pole_hz(tmp_path, 1) == pytest.approx(5.6e5, rel=0.01)


def test_pole_outside_the_sweep_fails(tmp_path):
    first_order(tmp_path, "gate_0", 1e9)
    with pytest.raises(MeasureError):
        bench.pole_hz(tmp_path, 0)


def test_missing_gate_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.pole_hz(tmp_path, 0)


# pin current and output resistance

def test_pin_point(tmp_path):
    volts = [1.0 + 0.1 * index for index in range(21)]
    write(tmp_path / "pin_1", ["v-sweep", "ipin"], [(v, 7.9e-3 + (v - 2.0) / 0.8e6) for v in volts])
    current, resistance = bench.pin_point(tmp_path, 1)
    assert current == pytest.approx(7.9e-3, rel=1e-6)
    assert resistance == pytest.approx(0.8e6, rel=1e-3)


def test_pin_current_falling_with_the_pin_fails(tmp_path):
    volts = [1.0 + 0.1 * index for index in range(21)]
    write(tmp_path / "pin_1", ["v-sweep", "ipin"], [(v, 7.9e-3 - (v - 2.0) / 0.8e6) for v in volts])
    with pytest.raises(MeasureError):
        bench.pin_point(tmp_path, 1)


def test_pin_sweep_short_of_the_span_fails(tmp_path):
    write(tmp_path / "pin_1", ["v-sweep", "ipin"], [(v, 7.9e-3 + v * 1e-6) for v in (1.9, 2.0, 2.1)])
    with pytest.raises(MeasureError):
        bench.pin_point(tmp_path, 1)


def test_groups_in_bit_order(tmp_path):
    write(tmp_path / "groups_01", ["vdd", "group0", "group1", "group2", "group3", "group4"],
          [(1.2, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6)])
    assert bench.groups(tmp_path, 0, 1) == [1e-6, 2e-6, 4e-6, 8e-6, 16e-6]


# records

def test_inl_of_a_straight_line_is_zero():
    assert records.inl_lsb([2.56e-4 * code for code in range(32)]) == pytest.approx(0.0, abs=1e-9)


def test_inl_finds_one_bent_code_in_either_direction():
    for bend in (0.3, -0.3):
        currents = [2.56e-4 * code for code in range(32)]
        currents[16] += bend * 2.56e-4
        assert records.inl_lsb(currents) == pytest.approx(abs(bend), rel=1e-6)


def test_inl_of_falling_codes_fails():
    with pytest.raises(MeasureError):
        records.inl_lsb([1.0 - 0.01 * code for code in range(32)])


def test_tone_of_a_sine():
    step = 5e-9
    currents = [1e-3 + 1e-5 * math.sin(2 * math.pi * 5e6 * index * step) for index in range(4000)]
    assert records.tone_dbc(currents, step, 5e6, 1e-3) == pytest.approx(-40.0, abs=0.1)
    assert records.tone_dbc(currents, step, 10e6, 1e-3) < -100


def test_tone_without_samples_fails():
    with pytest.raises(MeasureError):
        records.tone_dbc([1e-3], 5e-9, 5e6, 1e-3)


# datasheet table

def test_row_points_follow_its_at():
    row = {"at": {"high_range": 1}}
    assert datasheet_table.applies(row, "tt high_range=1.0")
    assert not datasheet_table.applies(row, "tt high_range=0.0")
    assert datasheet_table.applies({}, "ss_hot sample 3")


def test_table_takes_least_and_greatest_in_either_order(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "fs"\nabout = "Full scale"\nfigure = "fs.i_ma"\nmin = 1\nunit = "mA"\n')
    for values in ((7.9, 7.8, 8.0), (8.0, 7.8, 7.9)):
        found = {"fs": [(corner, corner, value) for corner, value in zip(("tt", "ss_hot", "ff_hot"), values)]}
        (entry,) = datasheet_table.entries_for(limits, found, lambda bench: "extracted array")
        assert entry[1:4] == ("7.8", "7.9" if values[0] == 7.9 else "8", "8")


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nfs,tt,abc,mA,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")
