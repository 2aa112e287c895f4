import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def ramp(start, stop, count):
    return [start + (stop - start) * index / (count - 1) for index in range(count)]


# tables

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    table = measure.read_table(write(tmp_path / "t.txt", " v(pin) ipin\n 1.0 2e-3\n 2.0 3e-3\n"))
    assert table["v(pin)"] == [1.0, 2.0]
    assert table["ipin"] == [2e-3, 3e-3]


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "t.txt", "a b\n1.0 x\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "t.txt", "a b\n1.0\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "t.txt", "a b\n1.0 nan\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "t.txt", "a b\n"))


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"a": [1.0]}, "b")


# compliance

def test_compliance_of_a_known_slope():
    volts = ramp(1.0, 3.2, 23)
    amps = [8e-3 * (1 + 0.001 * (volt - 2.0)) for volt in volts]
    # 1.9 V of pin at 0.1% a volt, over the current at 2.0 V
    assert measure.compliance_pct(volts, amps) == pytest.approx(0.19, rel=1e-6)


def test_compliance_sign_and_order_do_not_matter():
    volts = ramp(1.1, 3.0, 20)
    falling = [8e-3 * (1 - 0.002 * volt) for volt in volts]
    rising = [8e-3 * (1 + 0.002 * volt) for volt in volts]
    assert measure.compliance_pct(volts, falling) == pytest.approx(measure.compliance_pct(volts, rising), rel=0.01)
    dip = [8e-3] * 20
    dip[3] = 7.9e-3
    assert measure.compliance_pct(volts, dip) == pytest.approx(1.25, rel=1e-6)
    dip.reverse()
    assert measure.compliance_pct(volts, dip) == pytest.approx(1.25, rel=1e-6)


def test_compliance_needs_the_whole_span():
    with pytest.raises(measure.MeasureError):
        measure.compliance_pct(ramp(1.5, 3.0, 10), [1e-3] * 10)


def test_compliance_needs_a_sink():
    with pytest.raises(measure.MeasureError):
        measure.compliance_pct(ramp(1.1, 3.0, 10), [-1e-3] * 10)


# knee

def test_knee_of_a_known_curve():
    volts = ramp(0.0, 1.2, 121)
    amps = [64e-6 * min(1.0, volt / 0.4) for volt in volts]
    assert measure.knee(volts, amps) == pytest.approx(0.396, abs=1e-3)
    doubled = [64e-6 * min(1.0, volt / 0.8) for volt in volts]
    assert measure.knee(volts, doubled) == pytest.approx(0.792, abs=1e-3)


def test_knee_fails_without_current():
    with pytest.raises(measure.MeasureError):
        measure.knee([0.0, 1.0], [0.0, 0.0])


# full scale and DNL on dc solutions

def dnl_folder(tmp_path, rows, log="Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
               groups=None):
    """The dnl deck's table, with the bit groups binary in the pin current unless given."""
    lines = [" v-sweep v(close) ipin vc " + " ".join(f"group{bit}" for bit in range(5))]
    for close, amps, vc in rows:
        shares = groups or [amps * 2 ** bit / 31 for bit in range(5)]
        lines.append(f" {close} {close} {amps} {vc} " + " ".join(f"{share:.12g}" for share in shares))
    write(tmp_path / "dnl_groups.txt", "\n".join(lines) + "\n")
    write(tmp_path / "run.log", log)
    return tmp_path


def test_dnl_table_reads_the_open_switch(tmp_path):
    rows = [(1.0, 7.92e-3, 0.77), (0.5, 7.91e-3, 0.771), (0.0, 7.9e-3, 0.775)]
    figures = measure.dnl_figures(dnl_folder(tmp_path, rows))
    assert figures["i_fs_ma"] == pytest.approx(7.9, rel=1e-9)
    assert figures["vc"] == pytest.approx(0.775, rel=1e-9)


def test_dnl_table_needs_the_whole_sweep(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(dnl_folder(tmp_path, [(1.0, 7.92e-3, 0.77), (0.5, 7.91e-3, 0.771)]))
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(dnl_folder(tmp_path, [(0.0, 7.9e-3, 0.775), (1.0, 7.92e-3, 0.77)]))


def test_dnl_table_needs_a_sink(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(dnl_folder(tmp_path, [(1.0, -7.92e-3, 0.77), (0.0, -7.9e-3, 0.775)]))


def test_dnl_table_fails_on_a_garbled_or_missing_table(tmp_path):
    folder = dnl_folder(tmp_path, [(1.0, 7.92e-3, 0.77), (0.0, 7.9e-3, 0.775)])
    write(folder / "dnl_groups.txt", " v-sweep v(close) ipin vc\n 1.0 1.0 7.9e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(folder)
    (folder / "dnl_groups.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(folder)


@pytest.mark.parametrize("note", [
    "Note: Transient op started\nNote: Transient op finished successfully",
    "Error: The operating point could not be simulated successfully.",
    "doAnalyses: TRAN:  Timestep too small",
    "dc simulation(s) aborted",
])
def test_dnl_table_fails_on_a_transient_fallback_or_no_solution(tmp_path, note):
    rows = [(1.0, 7.92e-3, 0.77), (0.0, 7.9e-3, 0.775)]
    folder = dnl_folder(tmp_path, rows, log=f"Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n{note}\n")
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(folder)


def test_dnl_of_known_bit_groups(tmp_path):
    lsb = 256e-6
    # bit 4 a quarter LSB heavy: the carry from 15 to 16 is 1.25 LSB of the ideal LSB
    groups = [lsb, 2 * lsb, 4 * lsb, 8 * lsb, 16.25 * lsb]
    rows = [(1.0, 31.25 * lsb, 0.77), (0.0, 31.25 * lsb, 0.775)]
    figures = measure.dnl_figures(dnl_folder(tmp_path, rows, groups=groups))
    measured = 31.25 * lsb / 31
    assert figures["lsb_ua"] == pytest.approx(1e6 * measured, rel=1e-9)
    assert figures["dnl_lsb"] == pytest.approx((16.25 * lsb - 15 * lsb) / measured - 1, rel=1e-9)
    assert figures["groups_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # a light bit 0 makes every step from an odd code 1.5 LSB of a nominal LSB wide
    groups = [0.5 * lsb, 2 * lsb, 4 * lsb, 8 * lsb, 16 * lsb]
    figures = measure.dnl_figures(dnl_folder(tmp_path, rows, groups=groups))
    assert figures["dnl_lsb"] == pytest.approx(1.5 / (30.5 / 31) - 1, rel=1e-9)


def test_dnl_needs_every_group_as_a_sink(tmp_path):
    rows = [(1.0, 7.9e-3, 0.77), (0.0, 7.9e-3, 0.775)]
    groups = [256e-6, 512e-6, -1e-9, 2048e-6, 4096e-6]
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(dnl_folder(tmp_path, rows, groups=groups))


def test_code_currents_sum_the_steered_groups():
    currents = measure.code_currents([1.0, 2.0, 4.0, 8.0, 16.0])
    assert currents == [float(code) for code in range(32)]
    assert measure.code_currents([1.0, 0.0, 0.0, 0.0, 10.0])[17] == 11.0
    with pytest.raises(measure.MeasureError):
        measure.code_currents([1.0, 2.0, 4.0, 8.0])


def test_dnl_table_needs_the_log(tmp_path):
    folder = dnl_folder(tmp_path, [(1.0, 7.92e-3, 0.77), (0.0, 7.9e-3, 0.775)])
    (folder / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        measure.dnl_figures(folder)


# DNL

def test_dnl_of_an_ideal_staircase_is_zero():
    assert measure.dnl_lsb([64e-6 * code for code in range(32)]) == pytest.approx(0.0, abs=1e-12)


def test_dnl_of_a_known_error():
    currents = [64e-6 * code for code in range(32)]
    currents[16:] = [current + 32e-6 for current in currents[16:]]
    lsb = (currents[-1] - currents[0]) / 31
    assert measure.dnl_lsb(currents) == pytest.approx((64e-6 + 32e-6) / lsb - 1, rel=1e-9)


def test_dnl_picks_the_worst_in_either_order():
    small = [1.0 * code for code in range(8)]
    small[2] += 0.2
    small[5] -= 0.4
    other = [1.0 * code for code in range(8)]
    other[2] -= 0.4
    other[5] += 0.2
    assert measure.dnl_lsb(small) == pytest.approx(measure.dnl_lsb(other), rel=1e-9)
    assert measure.dnl_lsb(small) == pytest.approx(0.4, rel=1e-9)


def test_dnl_of_a_falling_staircase_fails():
    with pytest.raises(measure.MeasureError):
        measure.dnl_lsb([31.0 - code for code in range(32)])


# enable

def first_order(times, start, final, tau):
    import math
    return [0.0 if time < start else final * (1 - math.exp(-(time - start) / tau)) for time in times]


def test_settle_time_of_a_first_order_step():
    times = ramp(0.0, 20e-6, 20001)
    amps = first_order(times, 1e-6, 8e-3, 1e-6)
    # ln(100) time constants
    assert measure.settle_time(times, amps, 1e-6, 8e-3) == pytest.approx(4.605e-6, rel=2e-3)
    slower = first_order(times, 1e-6, 8e-3, 2e-6)
    assert measure.settle_time(times, slower, 1e-6, 8e-3) == pytest.approx(9.21e-6, rel=2e-3)


def test_settle_time_fails_when_never_settled():
    times = ramp(0.0, 2e-6, 201)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, first_order(times, 0.0, 8e-3, 5e-6), 0.0, 8e-3)


def test_overshoot_of_a_known_peak():
    times = ramp(0.0, 10e-6, 1001)
    amps = [8e-3] * 1001
    amps[500] = 8.16e-3
    assert measure.overshoot_pct(times, amps, 0.0, 8e-3) == pytest.approx(2.0, rel=1e-9)
    assert measure.overshoot_pct(times, [8e-3] * 1001, 0.0, 8e-3) == 0.0


def test_average_of_a_known_wave():
    times = ramp(0.0, 2e-6, 201)
    assert measure.average(times, [2.0 * time for time in times], 1e-6, 2e-6) == pytest.approx(3e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(times, times, 1e-6, 3e-6)


def test_rising_edge_is_not_a_falling_one():
    times = ramp(0.0, 4.0, 5)
    assert measure.rising_edge(times, [1.0, 0.0, 0.0, 1.0, 1.0], 0.5) == pytest.approx(2.5)


def steps(codes, currents, dwell=10, glitch_at=None):
    times, amps, bits = [], [], [[] for _ in range(5)]
    for code in codes:
        for _ in range(dwell):
            times.append(len(times) * 1e-9)
            amps.append(currents[code])
            for weight in range(5):
                bits[weight].append(1.2 * (code >> weight & 1))
        if glitch_at is not None and code == glitch_at:
            times.append(len(times) * 1e-9)
            amps.append(currents[code])
            for weight in range(5):
                bits[weight].append(0.0)
    return times, amps, bits


def test_staircase_reads_each_code():
    currents = [256e-6 * code for code in range(32)]
    currents[20] += 50e-6
    times, amps, bits = steps(range(32), currents)
    found = measure.staircase(times, amps, bits, 0.6)
    assert found == currents
    assert measure.dnl_lsb(found) == pytest.approx(50e-6 / ((currents[31] - currents[0]) / 31), rel=1e-6)


def test_staircase_reads_before_the_current_answers_an_edge():
    # the current moves on the last sample of each dwell, before the bits cross the threshold
    currents = [256e-6 * code for code in range(32)]
    times, amps, bits = steps(range(32), currents, dwell=20)
    for index in range(19, len(amps), 20):
        amps[index] -= 100e-6
    assert measure.staircase(times, amps, bits, 0.6) == pytest.approx(currents)


def test_staircase_ignores_a_passing_code():
    currents = [256e-6 * code for code in range(32)]
    times, amps, bits = steps(range(32), currents, glitch_at=15)
    assert measure.staircase(times, amps, bits, 0.6)[0] == 0.0


def test_staircase_with_a_missing_code_fails():
    currents = [256e-6 * code for code in range(32)]
    times, amps, bits = steps([code for code in range(32) if code != 7], currents)
    with pytest.raises(measure.MeasureError):
        measure.staircase(times, amps, bits, 0.6)


def test_command_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dnl"]) == 1
    assert "error:" in capsys.readouterr().out
    assert measure.main(["nothing"]) == 2


def test_logic_threshold_needs_the_corner_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.corner_vdd()
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert measure.corner_vdd() == pytest.approx(1.08)


# tail

def decay(times, start, final, step, tau):
    import math
    return [final * (1 + step * math.exp(-(time - start) / tau)) if time >= start else final for time in times]


def test_tail_of_a_known_decay():
    times = ramp(0.0, 300e-6, 30001)
    figures = measure.tail(times, decay(times, 10e-6, 8e-3, 0.002, 20e-6), 10e-6, 20e-6)
    assert figures["tail_pct"] == pytest.approx(0.2, rel=1e-3)
    assert figures["settled_ma"] == pytest.approx(8.0, rel=1e-6)
    doubled = measure.tail(times, decay(times, 10e-6, 8e-3, 0.004, 20e-6), 10e-6, 20e-6)
    assert doubled["tail_pct"] == pytest.approx(0.4, rel=1e-3)


def test_tail_drift_has_the_sign_of_the_change():
    times = ramp(0.0, 300e-6, 30001)
    falling = measure.tail(times, decay(times, 10e-6, 8e-3, 0.002, 100e-6), 10e-6, 20e-6)
    rising = measure.tail(times, decay(times, 10e-6, 8e-3, -0.002, 100e-6), 10e-6, 20e-6)
    # mean of 0.2% e^(-t/100us) over 240 to 260 us, less the mean over 260 to 280 us
    import math
    step = 0.2 * 100 / 20 * (math.exp(-2.5) - math.exp(-2.7)) * (1 - math.exp(-0.2))
    assert falling["drift_pct"] == pytest.approx(-step, rel=2e-2)
    assert rising["drift_pct"] == pytest.approx(step, rel=2e-2)
    assert rising["tail_pct"] == pytest.approx(0.0, abs=2e-3)


def test_tail_needs_two_windows_after_the_start():
    times = ramp(0.0, 50e-6, 501)
    with pytest.raises(measure.MeasureError):
        measure.tail(times, [8e-3] * 501, 20e-6, 20e-6)


def test_last_rising_edge_is_the_last():
    times = ramp(0.0, 6.0, 7)
    assert measure.last_rising_edge(times, [0.0, 1.0, 0.0, 1.0, 1.0, 0.0, 0.0], 0.5) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.last_rising_edge(times, [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0.5)


def test_tail_fails_when_the_clock_stops_before_ready(tmp_path, monkeypatch):
    times = ramp(0.0, 300e-6, 3001)
    clock = [1.2 if 1e-6 < time < 2e-6 else 0.0 for time in times]
    ready = [1.2 if time > 8e-6 else 0.0 for time in times]
    rows = ["time ipin v(clk) v(ready) v(xdut.xcore.ga)"]
    rows += [f"{time:.9e} 8e-3 {c} {r} 0.87" for time, c, r in zip(times, clock, ready)]
    write(tmp_path / "tail_wave.txt", "\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(measure.MeasureError):
        measure.tail_figures(tmp_path)


# sequencer estimate

ESTIMATE = """# written by flow/power.sh
source = report_power on the routed sequencer
activity = read_vcd, 902 pins annotated
supply_v = 1.2
hold_power_uw = 36
hold_current_ua = 30
ramp_power_uw = 40
ramp_current_ua = 33.33
"""


def test_sequencer_estimate_reads_either_window(tmp_path):
    path = write(tmp_path / "power.txt", ESTIMATE)
    assert measure.sequencer_estimate(path) == pytest.approx(33.33e-6, rel=1e-9)
    assert measure.sequencer_estimate(path, "hold") == pytest.approx(30e-6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.sequencer_estimate(path, "idle")


def test_sequencer_estimate_fails_without_its_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.sequencer_estimate(tmp_path / "power.txt")


@pytest.mark.parametrize("old, new, window", [
    ("hold_current_ua = 30", "hold_current_ua = 3O", "hold"),
    ("hold_current_ua = 30", "hold_current_ua = 60", "hold"),
    ("hold_power_uw = 36", "hold_power_uw = 18", "hold"),
    ("hold_current_ua = 30", "hold_current_ua = nan", "hold"),
    ("hold_current_ua = 30\n", "", "hold"),
    ("hold_power_uw = 36", "hold_power_uw = 0", "hold"),
    ("supply_v = 1.2", "supply_v =", "ramp"),
    ("activity = read_vcd, 902 pins annotated", "activity =", "ramp"),
    ("ramp_power_uw = 40", "ramp_power_uw 40", "ramp"),
    ("ramp_power_uw = 40", "hold_current_ua = 30", "hold"),
    ("ramp_current_ua = 33.33", "ramp_current_ua = 66.67", "ramp"),
    ("ramp_current_ua = 33.33\n", "", "ramp"),
])
def test_sequencer_estimate_fails_on_a_garbled_file(tmp_path, old, new, window):
    assert old in ESTIMATE
    path = write(tmp_path / "power.txt", ESTIMATE.replace(old, new))
    with pytest.raises(measure.MeasureError):
        measure.sequencer_estimate(path, window)


# stress

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


LISTING = """\t* stress
   12 : .model xdut.xsw:sg13g2_lv_nmos_psp psp103va type=+1
   40 : n.xdut.xsw.nsg13_lv_nmos xdut.d vdd xdut.s 0 xdut.xsw:sg13g2_lv_nmos_psp w= 1e-06
   41 : n.xdut.xinv.xp0.nsg13_lv_pmos xdut.s xdut.d vdd vdd xdut.xinv.xp0:sg13g2_lv_pmos_psp w= 1e-06
   52 : n.xdut.xcascode.xcas.nsg13_hv_nmos pin xdut.xcascode.vcas xdut.vc 0 xdut.xcascode.xcas:sg13g2_hv_nmos_psp w= 1e-06
   60 : n.xdut.xfilter.xr0.nr1 ref 0 xdut.r1 xdut.xfilter.xr0.dt xdut.xfilter.xr0:res_rppd l= 2e-04
"""


def stress_vectors(d, s, vc=0.5, vcas=1.6, ivdd=0.0, ipin=-1e-9):
    pin = [1.1, 2.35, 3.6]
    return {
        "v(v-sweep)": pin, "v(pin)": pin, "v(vdd)": [1.2] * 3, "v(xdut.d)": d, "v(xdut.s)": s,
        "v(xdut.vc)": [vc] * 3, "v(xdut.xcascode.vcas)": [vcas] * 3,
        "v(n.xdut.xsw.nsg13_lv_nmos#noi)": [0.0] * 3, "v(n.xdut.xinv.xp0.nsg13_lv_pmos#noi)": [0.0] * 3,
        "v(n.xdut.xcascode.xcas.nsg13_hv_nmos#noi)": [0.0] * 3,
        "i(vdd)": [ivdd] * 3, "i(vpin)": [ipin] * 3,
    }


def stress_folder(folder, worst_case="code31_high", d=(0.2, 0.3, 1.25), s=(0.1, 0.1, 0.1)):
    folder.mkdir(exist_ok=True)
    write(folder / "stress_listing.txt", LISTING)
    for case in measure.STRESS_CASES:
        if case == worst_case:
            vectors = stress_vectors(list(d), list(s))
        else:
            vectors = stress_vectors([0.5] * 3, [0.4] * 3)
        if case.startswith("code1"):
            vectors["v(xdut.vc)"] = [1.0, 1.1, 1.2 if case == "code1_low" else 0.9]
        if case == "unpowered":
            vectors["i(vdd)"] = [0.0, -3e-8, 2e-8]
            vectors["i(vpin)"] = [0.0, 0.0, -4e-7]
        write_raw(folder / f"stress_{case}.raw", vectors)
    return folder


def test_raw_reads_known_vectors(tmp_path):
    vectors = measure.read_raw(write_raw(tmp_path / "a.raw", {"v(a)": [1.0, 2.0], "i(v1)": [-1e-6, 3e-6]}))
    assert vectors["v(a)"] == [1.0, 2.0]
    assert vectors["i(v1)"] == [-1e-6, 3e-6]


def test_garbled_raw_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"v(a)": [1.0, 2.0], "v(b)": [0.0, 0.5]})
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
    text = path.read_text()
    write(path, text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    write(path, text.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    write(path, text.replace("5.000000000000000e-01", "x"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_listing_gives_every_transistor_and_no_resistor(tmp_path):
    devices = measure.transistors(write(tmp_path / "l.txt", LISTING))
    assert set(devices) == {"n.xdut.xsw.nsg13_lv_nmos", "n.xdut.xinv.xp0.nsg13_lv_pmos", "n.xdut.xcascode.xcas.nsg13_hv_nmos"}
    assert devices["n.xdut.xsw.nsg13_lv_nmos"] == ("sg13g2_lv_nmos_psp", "xdut.d", "vdd", "xdut.s", "0")
    with pytest.raises(measure.MeasureError):
        measure.transistors(write(tmp_path / "empty.txt", "\t* nothing\n"))
    with pytest.raises(measure.MeasureError):
        measure.transistors(tmp_path / "absent.txt")


def test_terminal_voltages_pick_the_worst_pair():
    devices = {
        "n.a": ("sg13g2_lv_nmos_psp", "d", "g", "s", "0"),
        "n.b": ("sg13g2_lv_nmos_psp", "s", "d", "g", "0"),
    }
    vectors = {"v(d)": [0.2, 1.3], "v(g)": [1.0, 1.0], "v(s)": [0.0, -0.1],
               "v(n.a#noi)": [0.0, 0.0], "v(n.b#noi)": [0.0, 0.0]}
    largest = measure.terminal_voltages(devices, vectors)
    assert largest["n.a"] == pytest.approx(1.4)
    assert largest["n.b"] == pytest.approx(1.4)


def test_an_unresolved_terminal_fails():
    devices = {"n.a": ("sg13g2_lv_nmos_psp", "d", "g", "nowhere", "0")}
    with pytest.raises(measure.MeasureError):
        measure.terminal_voltages(devices, {"v(d)": [0.0], "v(g)": [1.0], "v(n.a#noi)": [0.0]})


def test_a_transistor_missing_from_the_listing_fails():
    devices = {"n.a": ("sg13g2_lv_nmos_psp", "d", "g", "d", "0")}
    vectors = {"v(d)": [0.0], "v(g)": [1.0], "v(n.a#noi)": [0.0], "v(n.b#noi)": [0.0]}
    with pytest.raises(measure.MeasureError):
        measure.terminal_voltages(devices, vectors)


def test_gate_and_drain_voltages_of_known_devices():
    devices = {
        "n.a": ("sg13g2_hv_nmos_psp", "d", "g", "s", "0"),
        "n.b": ("sg13g2_hv_pmos_psp", "s", "g", "d", "vddio"),
    }
    vectors = {"v(d)": [3.6, 0.5], "v(g)": [0.4, 2.9], "v(s)": [0.0, 0.2], "v(vddio)": [3.6, 3.6]}
    largest = measure.gate_and_drain_voltages(devices, vectors)
    # gate over drain at the first point, gate over source at the second
    assert largest["n.a"] == (pytest.approx(3.2), pytest.approx(3.6))
    assert largest["n.b"] == (pytest.approx(3.2), pytest.approx(3.6))


def test_gate_and_drain_fail_on_a_missing_terminal():
    devices = {"n.a": ("sg13g2_hv_nmos_psp", "d", "g", "nowhere", "0")}
    with pytest.raises(measure.MeasureError):
        measure.gate_and_drain_voltages(devices, {"v(d)": [0.0], "v(g)": [1.0]})


def test_stress_figures_of_known_cases(tmp_path):
    figures = measure.stress_figures(stress_folder(tmp_path))
    # the switch's drain at 1.25 V over its bulk at 0 V, in the worst case only
    assert figures["lv_max_v"] == pytest.approx(1.25)
    assert figures["lv_devices"] == 2
    # pin at 3.6 V over vc at 0.5 V, and vcas at 1.6 V over vc
    assert figures["cascode_vds_v"] == pytest.approx(3.1)
    assert figures["cascode_vgd_v"] == pytest.approx(2.0)
    assert figures["cascode_vgs_v"] == pytest.approx(1.1)
    # the cascode is the only hv device: vcas over vc and pin over vc
    assert figures["hv_gate_v"] == pytest.approx(2.0)
    assert figures["hv_drain_v"] == pytest.approx(3.1)
    assert figures["hv_devices"] == 1
    assert figures["vc_code1_v"] == pytest.approx(1.2)
    assert figures["vdd_current_ua"] == pytest.approx(0.03)
    assert figures["pin_leak_ua"] == pytest.approx(0.4)


def test_stress_worst_does_not_depend_on_the_case_order(tmp_path):
    first = measure.stress_figures(stress_folder(tmp_path / "first", "code0", d=(1.25, 0.3, 0.2)))
    last = measure.stress_figures(stress_folder(tmp_path / "last", "unpowered", d=(0.2, 0.3, 1.25)))
    assert first["lv_max_v"] == pytest.approx(1.25)
    assert last["lv_max_v"] == pytest.approx(1.25)


def test_stress_hv_worst_does_not_depend_on_the_case_order(tmp_path):
    folders = {}
    for name, worst in (("first", "code0"), ("last", "unpowered")):
        folder = stress_folder(tmp_path / name)
        vectors = stress_vectors([0.5] * 3, [0.4] * 3, vcas=3.3)
        write_raw(folder / f"stress_{worst}.raw", vectors)
        folders[name] = measure.stress_figures(folder)
    for figures in folders.values():
        # vcas at 3.3 V over vc at 0.5 V in the worst case, pin at 3.6 V over vc elsewhere
        assert figures["hv_gate_v"] == pytest.approx(2.8)
        assert figures["hv_drain_v"] == pytest.approx(3.1)


def test_stress_fails_without_an_hv_device(tmp_path):
    folder = stress_folder(tmp_path)
    write(folder / "stress_listing.txt", LISTING.replace("sg13g2_hv_nmos_psp", "sg13g2_lv_nmos_psp"))
    with pytest.raises(measure.MeasureError):
        measure.stress_figures(folder)


def test_stress_fails_on_a_missing_case(tmp_path):
    folder = stress_folder(tmp_path)
    (folder / "stress_code1_low.raw").unlink()
    with pytest.raises(measure.MeasureError):
        measure.stress_figures(folder)

# glitch

def ramp_wave(codes, lsb=256e-6, dwell=200, extra=None):
    """A staircase sampled every ns, with extra[(code_before, code_after)] = (offset in ns, current) spikes."""
    times, amps, bits = [], [], [[] for _ in range(5)]
    previous = None
    for code in codes:
        for index in range(dwell):
            current = lsb * code
            if extra and (previous, code) in extra and index == extra[(previous, code)][0]:
                current = extra[(previous, code)][1]
            times.append(len(times) * 1e-9)
            amps.append(current)
            for weight in range(5):
                bits[weight].append(1.2 * (code >> weight & 1))
        previous = code
    return times, amps, bits


def test_plateaus_skip_a_passing_code():
    times, amps, bits = ramp_wave([15, 16], dwell=100)
    # a 10 ns pass through code 31 at the carry
    for index in range(100, 110):
        for weight in range(5):
            bits[weight][index] = 1.2
    held = measure.plateaus(times, bits, 0.6)
    assert [code for code, _, _ in held] == [15, 16]


def test_glitch_of_a_known_dip():
    lsb = 256e-6
    times, amps, bits = ramp_wave([14, 15, 16, 17], extra={(15, 16): (3, 15 * lsb - 2.5 * lsb)})
    held = measure.plateaus(times, bits, 0.6)
    assert measure.glitch_lsb(times, amps, held, lsb) == pytest.approx(2.5, rel=1e-6)
    # half the LSB reads twice the glitch
    assert measure.glitch_lsb(times, amps, held, lsb / 2) == pytest.approx(5.0, rel=1e-6)


def test_glitch_picks_the_worst_up_and_down():
    lsb = 256e-6
    spikes = {(16, 15): (2, 16 * lsb + 1.5 * lsb), (7, 8): (5, 7 * lsb - 0.5 * lsb)}
    times, amps, bits = ramp_wave([6, 7, 8, 9, 16, 15, 14], extra=spikes)
    held = measure.plateaus(times, bits, 0.6)
    assert measure.glitch_lsb(times, amps, held, lsb) == pytest.approx(1.5, rel=1e-6)
    swapped = {(16, 15): (2, 16 * lsb + 0.5 * lsb), (7, 8): (5, 7 * lsb - 1.5 * lsb)}
    times, amps, bits = ramp_wave([6, 7, 8, 9, 16, 15, 14], extra=swapped)
    assert measure.glitch_lsb(times, amps, held, lsb) == pytest.approx(1.5, rel=1e-6)


def test_glitch_inside_the_band_is_zero():
    lsb = 256e-6
    times, amps, bits = ramp_wave([3, 4], extra={(3, 4): (1, 3.5 * lsb)})
    held = measure.plateaus(times, bits, 0.6)
    assert measure.glitch_lsb(times, amps, held, lsb) == 0.0


def test_glitch_needs_a_step():
    times, amps, bits = ramp_wave([5, 9])
    held = measure.plateaus(times, bits, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.glitch_lsb(times, amps, held, 256e-6)


def test_falling_edge_is_not_a_rising_one():
    times = ramp(0.0, 4.0, 5)
    assert measure.falling_edge(times, [0.0, 1.0, 1.0, 0.0, 0.0], 0.5) == pytest.approx(2.5)


ENABLE_NAMES = ["time", "ipin", "isupply", "v(en)", "v(ready)", "v(xdut.low_range)", "v(xdut.settle)"]


def write_enable(folder, static=31 * 256e-6 * 1.001, static_low=31 * 64e-6 * 1.001, ipin_name="ipin", spike=None):
    """High range up to 31, off with the range lowered, low range up to 31; one sample a ns, 200 ns a code."""
    dwell = 200
    high = [0] * 3 + list(range(32)) + [31] * 10
    off = [0] * 4
    low = list(range(1, 32)) + [31] * 5
    rows = []
    for segment, codes, lsb in (("high", high, 256e-6), ("off", off, 0.0), ("low", low, 64e-6)):
        for number, code in enumerate(codes):
            for index in range(dwell):
                rows.append((segment, number, index, code, lsb * code))
    lines = [" ".join([*ENABLE_NAMES[:1], ipin_name, *ENABLE_NAMES[2:]] + [f"v(xdut.on{bit})" for bit in range(5)])]
    for sample, (segment, number, index, code, amp) in enumerate(rows):
        enable = 1.2 if (segment == "high" and sample >= 300) or segment == "low" or (segment == "off" and number >= 2) else 0.0
        ready = 1.2 if (segment == "high" and number >= len(high) - 5) or (segment == "low" and number >= len(low) - 3) else 0.0
        low_range = 1.2 if segment == "low" or (segment == "off" and number >= 1) else 0.0
        if spike and (segment, code, index) == spike[:3]:
            amp = spike[3]
        bits = [1.2 * (code >> weight & 1) for weight in range(5)]
        values = [sample * 1e-9, amp, 2e-4, enable, ready, low_range, 1.2 - ready, *bits]
        lines.append(" ".join(f"{value:.9g}" for value in values))
    (folder / "enable_wave.txt").write_text("\n".join(lines) + "\n")
    for name, value in (("enable_static.txt", static), ("enable_static_low.txt", static_low)):
        if value is not None:
            (folder / name).write_text(f" vdd istatic\n 1.2 {value:.9g}\n")


def enable_setup(folder, monkeypatch, **options):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(measure, "sequencer_estimate", lambda path, window: 13e-6)
    write_enable(folder, **options)


def test_enable_figures_of_both_ranges(tmp_path, monkeypatch):
    enable_setup(tmp_path, monkeypatch)
    figures = measure.enable_figures(tmp_path)
    # the transient's own 31, 0.1 % under the static copy
    assert figures["i31_ma"] == pytest.approx(31 * 0.256, rel=1e-6)
    assert figures["i31_static_ma"] == pytest.approx(31 * 0.256 * 1.001, rel=1e-6)
    assert figures["end_error_pct"] == pytest.approx(-0.0999, rel=1e-3)
    assert figures["low_i31_ma"] == pytest.approx(31 * 0.064, rel=1e-6)
    assert figures["low_i31_static_ma"] == pytest.approx(31 * 0.064 * 1.001, rel=1e-6)
    assert figures["overshoot_pct"] == 0.0
    assert figures["glitch_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["low_glitch_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["stair_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    # the simulated part and the sequencer's estimate, side by side and summed
    assert figures["isupply_simulated_ua"] == pytest.approx(200.0, rel=1e-6)
    assert figures["isupply_sequencer_estimate_ua"] == pytest.approx(13.0, rel=1e-6)
    assert figures["isupply_ua"] == pytest.approx(213.0, rel=1e-6)
    # en rises at 300 ns, code 31 is reached at 34 codes of 200 ns
    assert figures["settle_us"] == pytest.approx((34 * 200 - 300) * 1e-3, abs=2e-3)
    # the range changes one code into the off segment, and the low ramp reaches 31 after 31 codes
    change = (len([0] * 3 + list(range(32)) + [31] * 10) + 1) * 200
    reached = (45 + 4 + 30) * 200
    assert figures["low_settle_us"] == pytest.approx((reached - change) * 1e-3, abs=2e-3)
    assert figures["disable_ns"] == pytest.approx(0.0, abs=1.0)


def test_enable_glitch_in_each_range_against_its_own_lsb(tmp_path, monkeypatch):
    # 128 uA above the band at 15 to 16: half an LSB in the high range, two in the low range
    enable_setup(tmp_path, monkeypatch, spike=("high", 16, 3, 16 * 256e-6 + 128e-6))
    assert measure.enable_figures(tmp_path)["glitch_lsb"] == pytest.approx(0.5, rel=1e-3)
    enable_setup(tmp_path, monkeypatch, spike=("low", 16, 3, 16 * 64e-6 + 128e-6))
    figures = measure.enable_figures(tmp_path)
    assert figures["low_glitch_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert figures["glitch_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_enable_figures_need_both_static_operating_points(tmp_path, monkeypatch):
    enable_setup(tmp_path, monkeypatch, static=None)
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(tmp_path)
    enable_setup(tmp_path, monkeypatch, static_low=None)
    (tmp_path / "enable_static_low.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(tmp_path)
    enable_setup(tmp_path, monkeypatch, static=-7.9e-3)
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(tmp_path)


def test_static_current_is_one_value(tmp_path):
    path = tmp_path / "enable_static.txt"
    path.write_text(" vdd istatic\n 1.2 7.9e-3\n")
    assert measure.static_current(path) == pytest.approx(7.9e-3)
    path.write_text(" vdd istatic\n 1.2 7.9e-3\n 1.2 7.8e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.static_current(path)


def test_enable_figures_need_the_pin_current(tmp_path, monkeypatch):
    enable_setup(tmp_path, monkeypatch, ipin_name="iother")
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(tmp_path)


def test_edge_after_a_time():
    times = ramp(0.0, 6.0, 7)
    values = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0]
    assert measure.rising_edge(times, values, 0.5) == pytest.approx(0.5)
    assert measure.rising_edge(times, values, 0.5, after=2.0) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edge(times, values, 0.5, after=5.0)


# core ramp

def write_glitch(folder, codes=None, extra=None):
    codes = codes if codes is not None else [*range(32), *range(30, -1, -1)]
    times, amps, bits = ramp_wave(codes, extra=extra)
    lines = ["time ipin " + " ".join(f"v(on{bit})" for bit in range(5)) + " v(cas_en)"]
    for index, time in enumerate(times):
        values = [time, amps[index], *(bit[index] for bit in bits), 1.2]
        lines.append(" ".join(f"{value:.9g}" for value in values))
    (folder / "glitch_wave.txt").write_text("\n".join(lines) + "\n")


def test_glitch_of_the_ramp_by_direction(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # 1.5 LSB above the band on the way down at 8 to 7, 0.5 LSB under it on the way up at 15 to 16
    write_glitch(tmp_path, extra={(8, 7): (3, 9.5 * 256e-6), (15, 16): (3, 14.5 * 256e-6)})
    figures = measure.glitch_figures(tmp_path)
    assert figures["lsb_ua"] == pytest.approx(256.0, rel=1e-6)
    assert figures["glitch_down_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert figures["glitch_up_lsb"] == pytest.approx(0.5, rel=1e-6)
    assert figures["glitch_lsb"] == pytest.approx(1.5, rel=1e-6)
    assert figures["glitch_off_lsb"] == 0.0


def test_glitch_of_the_last_step_to_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # the cascode turning off pulls 143 uA out of the pin below code 0
    write_glitch(tmp_path, extra={(1, 0): (5, -143e-6)})
    figures = measure.glitch_figures(tmp_path)
    assert figures["glitch_off_lsb"] == pytest.approx(143 / 256, rel=1e-6)
    assert figures["glitch_lsb"] == pytest.approx(143 / 256, rel=1e-6)


def test_glitch_needs_the_whole_ramp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_glitch(tmp_path, codes=list(range(32)))
    with pytest.raises(measure.MeasureError):
        measure.glitch_figures(tmp_path)
    (tmp_path / "glitch_wave.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.glitch_figures(tmp_path)


def test_fall_time_of_a_known_decay():
    times = ramp(0.0, 100e-9, 1001)
    # falls linearly from 8 mA at 10 ns to 0 at 30 ns, so 1 % is reached at 29.8 ns
    amps = [8e-3 if time < 10e-9 else max(0.0, 8e-3 * (30e-9 - time) / 20e-9) for time in times]
    assert measure.fall_time(times, amps, 10e-9, 100e-9, 80e-6) == pytest.approx(19.8e-9, abs=0.11e-9)
    assert measure.fall_time(times, amps, 10e-9, 100e-9, 4e-3) == pytest.approx(10e-9, abs=0.11e-9)
    with pytest.raises(measure.MeasureError):
        measure.fall_time(times, [8e-3] * len(times), 10e-9, 100e-9, 80e-6)


# transitions at code 1

GOOD_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
HIGH_ONE, LOW_ONE = 256e-6 * 1.002, 64e-6 * 1.001


def test_rising_edges_are_every_rise_in_order():
    times = ramp(0.0, 6.0, 7)
    values = [0.0, 1.0, 1.0, 0.0, 1.0, 0.0, 1.0]
    assert measure.rising_edges(times, values, 0.5) == pytest.approx([0.5, 3.5, 5.5])
    assert measure.rising_edges(times, [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0.5) == []


def test_ready_error_averages_the_cycle_after_the_edge():
    times = ramp(0.0, 1e-6, 1001)
    # 0.4 % high over the cycle from 300 ns, 2 % low before it, 1.2 % high after it
    amps = [64e-6 * (0.98 if time < 300e-9 - 1e-12 else 1.004 if time < 400e-9 + 1e-12 else 1.012) for time in times]
    assert measure.ready_error_pct(times, amps, 300e-9, 64e-6) == pytest.approx(0.4, abs=1e-9)
    assert measure.ready_error_pct(times, amps, 300e-9, 64e-6 * 1.008) == pytest.approx(100 * (1.004 / 1.008 - 1), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.ready_error_pct(times, amps, 300e-9, -64e-6)
    with pytest.raises(measure.MeasureError):
        measure.ready_error_pct(times, amps, 950e-9, 64e-6)


def write_transition(folder, errors=(0.3, -0.6, 0.2), ranges=("high", "low", "low"), rises=(700, 1500, 2600),
                     sleep=(1800, 2300), static=(HIGH_ONE, LOW_ONE), log=GOOD_LOG):
    """Code 1, one sample a ns: ready falls 500 ns before each rise, and the range flips while it is low."""
    settled = {"high": static[0] if static[0] and static[0] > 0 else HIGH_ONE,
               "low": static[1] if static[1] and static[1] > 0 else LOW_ONE}
    falls = [rise - 500 for rise in rises]
    lines = ["time ipin v(ready) v(low_range) v(idle) v(settle) v(on0)"]
    for ns in range(2901):
        case = next((number for number, rise in enumerate(rises) if falls[number] <= ns < rise + 300), None)
        applied = ranges[case] if case is not None and ns >= falls[case] + 100 else "low"
        amp = settled[applied]
        if case is not None:
            rise = rises[case]
            if ns < rise:
                amp *= 0.97
            elif ns <= rise + 100:
                amp *= 1 + errors[case] / 100
            else:
                amp *= 1 + 2 * errors[case] / 100
        ready = 0.0 if any(fall < ns < rise for fall, rise in zip(falls, rises)) else 1.2
        if ns in falls:
            ready = 0.6
        if ns in rises:
            ready = 0.6
        idle = 1.2 if sleep[0] <= ns < sleep[1] else 0.0
        low_range = 1.2 if applied == "low" else 0.0
        lines.append(f"{ns * 1e-9:.9e} {amp:.12e} {ready} {low_range} {idle} {1.2 - ready} 1.2")
    write(folder / "transition_wave.txt", "\n".join(lines) + "\n")
    for name, value in zip(("transition_static_high.txt", "transition_static_low.txt"), static):
        if value is not None:
            write(folder / name, f" vdd istatic\n 1.2 {value:.12e}\n")
    write(folder / "run.log", log)


def test_transition_figures_of_known_errors(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_transition(tmp_path)
    figures = measure.transition_figures(tmp_path)
    assert figures["raise_error_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["lower_error_pct"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["wake_error_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["ready_error_pct"] == pytest.approx(0.6, abs=1e-6)
    assert figures["start_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["i1_high_static_ua"] == pytest.approx(1e6 * HIGH_ONE, rel=1e-9)


@pytest.mark.parametrize("errors, worst", [((-0.7, 0.1, 0.4), 0.7), ((0.1, 0.4, -0.7), 0.7), ((0.1, 0.9, 0.2), 0.9)])
def test_transition_picks_the_largest_magnitude(tmp_path, monkeypatch, errors, worst):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_transition(tmp_path, errors=errors)
    assert measure.transition_figures(tmp_path)["ready_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_transition_reads_each_case_against_its_own_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # the raise judged against the low range's settled value would read +300 %
    write_transition(tmp_path, static=(256e-6, 64e-6), errors=(0.0, 0.0, 0.0))
    assert measure.transition_figures(tmp_path)["ready_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change", [
    {"ranges": ("low", "low", "low")},
    {"ranges": ("high", "high", "low")},
    {"rises": (700, 1500, 2950)},
    {"sleep": (1200, 1400)},
    {"sleep": (2700, 2800)},
    {"static": (None, LOW_ONE)},
    {"static": (HIGH_ONE, -64e-6)},
    {"log": GOOD_LOG + "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"},
])
def test_transition_fails_on_a_wrong_or_missing_case(tmp_path, monkeypatch, change):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_transition(tmp_path, **change)
    with pytest.raises(measure.MeasureError):
        measure.transition_figures(tmp_path)


def test_transition_fails_on_a_missing_or_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_transition(tmp_path)
    path = tmp_path / "transition_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000] + [lines[1000].replace("e-", "x-")] + lines[1001:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.transition_figures(tmp_path)
    path.unlink()
    with pytest.raises(measure.MeasureError):
        measure.transition_figures(tmp_path)
    write_transition(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        measure.transition_figures(tmp_path)


# idle

IDLE_ESTIMATE = ESTIMATE + "idle_power_uw = 6\nidle_current_ua = 5\n"


def write_idle(folder, vdd_current=lambda time: 0.2e-6, vddio_current=lambda time: 2.7e-6, clock_start=1.5e-6,
               fall=20e-9, log=GOOD_LOG, estimate=IDLE_ESTIMATE):
    """en falls at 0.5 us with 8 mA at the pin, which then falls linearly to 0 over fall; 5.5 us in all."""
    times = sorted({round(ns * 1e-9, 15) for ns in range(0, 5501, 5)} | {round(0.5e-6 + ps * 1e-12, 15) for ps in range(0, 40001, 100)})
    lines = ["time ipin ivdd ivddio v(run) v(clk)"]
    for time in times:
        after = time - 0.5e-6
        amp = 8e-3 if after <= 0 else max(0.0, 8e-3 * (1 - after / fall))
        run = 1.2 if after < -1e-12 else 0.6 if after < 1e-12 else 0.0
        phase = (time - clock_start) % 100e-9
        clock = 1.2 if time >= clock_start and phase < 50e-9 else 0.0
        lines.append(f"{time:.12e} {amp:.9e} {vdd_current(time):.9e} {vddio_current(time):.9e} {run} {clock}")
    write(folder / "idle_wave.txt", "\n".join(lines) + "\n")
    write(folder / "run.log", log)
    return write(folder / "power.txt", estimate)


def test_idle_figures_of_a_known_wave(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    estimate = write_idle(tmp_path)
    figures = measure.idle_figures(tmp_path, estimate)
    assert figures["idle_vdd_ua"] == pytest.approx(0.2, rel=1e-6)
    assert figures["idle_vddio_ua"] == pytest.approx(2.7, rel=1e-6)
    assert figures["idle_analog_ua"] == pytest.approx(2.9, rel=1e-6)
    assert figures["idle_sequencer_estimate_ua"] == pytest.approx(5.0, rel=1e-9)
    assert figures["idle_supply_ua"] == pytest.approx(7.9, rel=1e-6)
    assert figures["i31_before_ma"] == pytest.approx(8.0, rel=1e-9)
    # 1 % of 8 mA is left 19.8 ns after the source edge
    assert figures["stop_ns"] == pytest.approx(19.8, abs=0.11)
    write_idle(tmp_path, fall=8e-9)
    assert measure.idle_figures(tmp_path, estimate)["stop_ns"] == pytest.approx(7.92, abs=0.11)


def test_idle_supply_is_read_late(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # 30 uA from vddio until 1 us and 3 uA after: only the late windows count
    estimate = write_idle(tmp_path, vddio_current=lambda time: 30e-6 if time < 1e-6 else 3e-6)
    assert measure.idle_figures(tmp_path, estimate)["idle_vddio_ua"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("change", [
    {"vddio_current": lambda time: 2.7e-6 * (1 + 0.05 * time / 1e-6)},
    {"vdd_current": lambda time: 0.2e-6 - 0.1e-6 * time / 1e-6},
    {"clock_start": 4e-6},
    {"clock_start": 6e-6},
    {"fall": 4e-6},
    {"log": GOOD_LOG + "Note: Transient op started\n"},
    {"estimate": ESTIMATE},
    {"estimate": ESTIMATE + "idle_power_uw = 6\n"},
    {"estimate": ESTIMATE + "idle_power_uw = 6\nidle_current_ua = 0\n"},
    {"estimate": ESTIMATE + "idle_power_uw = 6\nidle_current_ua = 10\n"},
    {"estimate": ESTIMATE + "idle_power_uw = 6\nidle_current_ua = five\n"},
])
def test_idle_fails_on_a_drifting_run_or_a_missing_input(tmp_path, monkeypatch, change):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    estimate = write_idle(tmp_path, **change)
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(tmp_path, estimate)


def test_idle_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    estimate = write_idle(tmp_path)
    (tmp_path / "idle_wave.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.idle_figures(tmp_path, estimate)


def test_sequencer_estimate_reads_the_idle_window(tmp_path):
    path = write(tmp_path / "power.txt", IDLE_ESTIMATE)
    assert measure.sequencer_estimate(path, "idle") == pytest.approx(5e-6, rel=1e-9)


def test_late_mean_of_whole_cycles():
    times = ramp(0.0, 5e-6, 5001)
    clock = [index * 100e-9 + 20e-9 for index in range(50)]
    values = [1e-6 if time < 1e-6 else 3e-6 for time in times]
    assert measure.late_mean(times, values, clock, 2e-6, 0.01) == pytest.approx(3e-6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.late_mean(times, values, clock, 2.5e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.late_mean(times, values, clock[:30], 2e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.late_mean(times, [-value for value in values], clock, 2e-6, 0.01)
