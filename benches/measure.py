"""Figures of the Penrill benches, from the tables that their decks write with wrdata."""

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name} (it has {', '.join(table)})")
    return table[name]


def interpolate(xs, ys, x):
    """ys at x, on a rising scale xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a curve needs two or more points")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the sweep {xs[0]:g} to {xs[-1]:g}")
    for left in range(len(xs) - 1):
        if xs[left] <= x <= xs[left + 1]:
            span = xs[left + 1] - xs[left]
            share = (x - xs[left]) / span if span else 0.0
            return ys[left] + share * (ys[left + 1] - ys[left])
    raise MeasureError("the sweep does not rise")


def compliance_pct(volts, amps, low=1.1, high=3.0, at=2.0):
    """Largest minus least current between low and high, over the current at 'at', in percent."""
    inside = [current for volt, current in zip(volts, amps) if low - 1e-9 <= volt <= high + 1e-9]
    if len(inside) < 2 or volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise MeasureError(f"the sweep does not span {low:g} to {high:g} V")
    reference = interpolate(volts, amps, at)
    if reference <= 0:
        raise MeasureError(f"the current at {at:g} V is {reference:g}, not a sink")
    return 100.0 * (max(inside) - min(inside)) / reference


def knee(volts, amps, fraction=0.99):
    """The least drain voltage at which the current reaches fraction of its value at the sweep's end."""
    target = fraction * amps[-1]
    if amps[-1] <= 0:
        raise MeasureError("the finger carries no current at the end of the sweep")
    for left in range(len(volts) - 1):
        if amps[left] < target <= amps[left + 1]:
            return volts[left] + (target - amps[left]) * (volts[left + 1] - volts[left]) / (amps[left + 1] - amps[left])
    if amps[0] >= target:
        raise MeasureError("the sweep starts above the knee")
    raise MeasureError("the current never reaches the knee")


def endpoint_lsb(currents):
    """The LSB of a code-ordered list of currents, from its end points."""
    if len(currents) < 3:
        raise MeasureError("a code-ordered list needs three or more codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise MeasureError(f"the full-scale step is {lsb:g}, so the codes do not rise")
    return lsb


def dnl_lsb(currents):
    """Largest absolute step error, in LSB taken from the end points, over a code-ordered list."""
    lsb = endpoint_lsb(currents)
    return max(abs((upper - lower) / lsb - 1.0) for lower, upper in zip(currents, currents[1:]))


def average(times, values, start, stop):
    """Mean of a waveform between two times, by the trapezoid rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    area = 0.0
    points = [(t, v) for t, v in zip(times, values) if start < t < stop]
    points = [(start, interpolate(times, values, start)), *points, (stop, interpolate(times, values, stop))]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def settle_time(times, values, start, final, tolerance=0.01):
    """Time from start to the last moment at which the waveform lies outside final +- tolerance * final."""
    if final <= 0:
        raise MeasureError(f"the final value is {final:g}")
    band = tolerance * final
    last = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last = time
    if last is None:
        return 0.0
    if last >= times[-1]:
        raise MeasureError("the waveform is still outside the band at the end of the run")
    return last - start


def overshoot_pct(times, values, start, final):
    """How far the waveform rises above its final value after start, in percent of it (0 if never)."""
    peak = max(value for time, value in zip(times, values) if time >= start)
    return max(0.0, 100.0 * (peak - final) / final)


def rising_edge(times, values, level, after=None):
    for left in range(len(times) - 1):
        if after is not None and times[left + 1] <= after:
            continue
        if values[left] < level <= values[left + 1]:
            return times[left] + (level - values[left]) * (times[left + 1] - times[left]) / (values[left + 1] - values[left])
    raise MeasureError(f"the signal never rises through {level:g}")


def falling_edge(times, values, level, after=None):
    return rising_edge(times, [-value for value in values], -level, after)


def decode(bits, threshold):
    """The code at every sample, from the five bit waveforms."""
    return [sum((bit[index] > threshold) << weight for weight, bit in enumerate(bits)) for index in range(len(bits[0]))]


def dwells(times, codes):
    """Runs of equal code as (code, first index, last index)."""
    runs, first = [], 0
    for index in range(1, len(times) + 1):
        if index == len(times) or codes[index] != codes[first]:
            runs.append((codes[first], first, index - 1))
            first = index
    return runs


# a plateau's current is read this long before its code changes, because the steering cells
# answer a bit edge within a nanosecond and the last sample of a dwell may already see it
GUARD = 5e-9


def staircase(times, amps, bits, threshold, stop=None):
    """The current GUARD before the end of each code's longest dwell, for codes 0 to 31, decoded from the five bit waveforms.

    Bits that switch a little apart pass through other codes for an instant, so only the longest dwell counts.
    With stop, only samples before that time count."""
    if stop is not None:
        count = sum(1 for time in times if time <= stop)
        times, amps, bits = times[:count], amps[:count], [bit[:count] for bit in bits]
    longest, plateau = {}, {}
    for code, first, last in dwells(times, decode(bits, threshold)):
        dwell = times[last] - times[first]
        if dwell > longest.get(code, -1.0):
            longest[code], plateau[code] = dwell, interpolate(times, amps, max(times[first], times[last] - GUARD))
    missing = [code for code in range(32) if code not in plateau]
    if missing:
        raise MeasureError(f"the ramp never dwelt at code {missing[0]}")
    return [plateau[code] for code in range(32)]


def plateaus(times, bits, threshold, least=50e-9):
    """Codes held for least or longer, in order, as (code, first time, last time).

    Runs shorter than least are the instants in which bits that switch a little apart pass through other codes."""
    held = []
    for code, first, last in dwells(times, decode(bits, threshold)):
        if times[last] - times[first] >= least:
            if held and held[-1][0] == code:
                held[-1] = (code, held[-1][1], times[last])
            else:
                held.append((code, times[first], times[last]))
    return held


def excursion(times, amps, start, stop, low, high):
    """How far the current leaves the band from low to high between start and stop (0 if never)."""
    inside = [amp for time, amp in zip(times, amps) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    return max(0.0, max(inside) - high, low - min(inside))


def glitch_lsb(times, amps, held, lsb):
    """Largest excursion, in LSB, outside the band between the plateaus of two successive codes.

    Each step is judged from the end of one plateau to the end of the next, against the currents near those ends."""
    if lsb <= 0:
        raise MeasureError(f"the LSB is {lsb:g}")
    steps = [(before, after) for before, after in zip(held, held[1:]) if abs(after[0] - before[0]) == 1]
    if not steps:
        raise MeasureError("the run holds no step between successive codes")
    worst = 0.0
    for before, after in steps:
        ends = interpolate(times, amps, before[2] - GUARD), interpolate(times, amps, after[2] - GUARD)
        worst = max(worst, excursion(times, amps, before[2], after[2], min(ends), max(ends)))
    return worst / lsb


def corner_vdd():
    """The corner's core supply, which signoff gives every script; the logic threshold is half of it."""
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    return float(os.environ["SIGNOFF_VDD"])


def fs_figures(folder):
    sweep = read_table(Path(folder) / "fs_sweep.txt")
    volts, amps = column(sweep, "v(pin)"), column(sweep, "ipin")
    probe = read_table(Path(folder) / "fs_knee.txt")
    point = read_table(Path(folder) / "fs_point.txt")
    finger_knee = knee(column(probe, "v(probe)"), column(probe, "iprobe"))
    drain = min(column(point, name)[0] for name in ("v(xdut.d0)", "v(xdut.d1)", "v(xdut.d2)", "v(xdut.d3)", "v(xdut.d4)"))
    return {
        "i_fs_ma": 1e3 * interpolate(volts, amps, 2.0),
        "compliance_pct": compliance_pct(volts, amps),
        "knee_v": finger_knee,
        "drain_margin_mv": 1e3 * (drain - finger_knee),
    }


# what ngspice prints when a point needed its transient operating point or had no solution
SOLVER_FAILURES = ("transient op", "could not be simulated", "timestep too small", "aborted")


def check_log(folder):
    """Fails when run.log shows that a point was solved only by ngspice's transient fallback, or not at all."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(note in lowered for note in SOLVER_FAILURES):
            raise MeasureError(f"{path}:{number}: {line.strip()}")


def code_currents(groups):
    """Pin current at every code 0 to 31 as the sum of the bit groups that the code steers to vc."""
    if len(groups) != 5:
        raise MeasureError(f"{len(groups)} bit groups, not 5")
    return [sum(current for bit, current in enumerate(groups) if code >> bit & 1) for code in range(32)]


def dnl_figures(folder):
    """DNL from the bit groups' currents into vc at code 31, and full scale, both with the settle switch open."""
    check_log(folder)
    sweep = read_table(Path(folder) / "dnl_groups.txt")
    close, amps, vc = column(sweep, "v(close)"), column(sweep, "ipin"), column(sweep, "vc")
    if abs(close[0] - 1.0) > 1e-9 or abs(close[-1]) > 1e-9:
        raise MeasureError(f"the sweep runs from {close[0]:g} to {close[-1]:g}, not from the closed switch to the open one")
    if amps[-1] <= 0:
        raise MeasureError(f"the pin current is {amps[-1]:g}, not a sink")
    groups = [column(sweep, f"group{bit}")[-1] for bit in range(5)]
    if any(current <= 0 for current in groups):
        raise MeasureError(f"bit group currents {groups} are not all sinks")
    currents = code_currents(groups)
    return {
        "i_fs_ma": 1e3 * amps[-1],
        "vc": vc[-1],
        "dnl_lsb": dnl_lsb(currents),
        "lsb_ua": 1e6 * endpoint_lsb(currents),
        "groups_error_pct": 100 * (sum(groups) - amps[-1]) / amps[-1],
    }


def static_current(path):
    """Settled code-31 current of a static copy, from the operating point that the deck writes."""
    values = column(read_table(path), "istatic")
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} values where the operating point gives one")
    if values[0] <= 0:
        raise MeasureError(f"{path}: the static copy sinks {values[0]:g} A")
    return values[0]


def fall_time(times, amps, start, stop, level):
    """Time from start to the last moment before stop at which the current lies above level."""
    inside = [(time, amp) for time, amp in zip(times, amps) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no sample between {start:g} and {stop:g} s")
    above = [time for time, amp in inside if amp > level]
    if above and above[-1] >= inside[-1][0]:
        raise MeasureError(f"the current is still above {level:g} A at {stop:g} s")
    return above[-1] - start if above else 0.0


def ramp_figures(times, amps, held, final, ready, enable):
    """Settling, overshoot and step figures of one enable, from enable to the end of its code-31 plateau."""
    top = [plateau for plateau in held if plateau[0] == 31 and plateau[1] > enable]
    if not top:
        raise MeasureError("the ramp never held code 31")
    top_end = top[0][2]
    if not top[0][1] < ready < top_end:
        raise MeasureError(f"ready rose at {ready:g} s, outside the code-31 plateau")
    window = [(time, amp) for time, amp in zip(times, amps) if enable <= time <= top_end]
    ramp_times, ramp_amps = [time for time, _ in window], [amp for _, amp in window]
    end = interpolate(times, amps, top_end - GUARD)
    return top_end, {
        "i31_ma": 1e3 * end,
        "i31_static_ma": 1e3 * final,
        "end_error_pct": 100 * (end - final) / final,
        "settle_us": 1e6 * settle_time(ramp_times, ramp_amps, enable, final),
        "overshoot_pct": overshoot_pct(ramp_times, ramp_amps, enable, final),
        "glitch_lsb": glitch_lsb(times, amps, [plateau for plateau in held if plateau[2] <= top_end], final / 31),
    }


def enable_figures(folder, estimate="build/seq/power.txt"):
    folder = Path(folder)
    wave = read_table(folder / "enable_wave.txt")
    times, amps = column(wave, "time"), column(wave, "ipin")
    bits = [column(wave, f"v(xdut.on{bit})") for bit in range(5)]
    supply = column(wave, "isupply")
    vdd = corner_vdd()
    enable_level, ready_level = column(wave, "v(en)"), column(wave, "v(ready)")
    enable = rising_edge(times, enable_level, vdd / 2)
    disable = falling_edge(times, enable_level, vdd / 2, after=enable)
    wake = rising_edge(times, enable_level, vdd / 2, after=disable)
    ready = rising_edge(times, ready_level, vdd / 2, after=enable)
    ready_low = rising_edge(times, ready_level, vdd / 2, after=wake)
    change = rising_edge(times, column(wave, "v(xdut.low_range)"), vdd / 2, after=disable)
    final = static_current(folder / "enable_static.txt")
    final_low = static_current(folder / "enable_static_low.txt")
    held = plateaus(times, bits, vdd / 2)

    # high range, from enable to en falling
    top_end, high = ramp_figures(times, amps, [plateau for plateau in held if plateau[1] < disable], final, ready, enable)
    if top_end < disable - GUARD:
        raise MeasureError(f"the code-31 plateau ended at {top_end:g} s, before en fell at {disable:g} s")
    steps = staircase(times, amps, bits, vdd / 2, stop=ready)

    # off, then the low range from the wake to the end of the run
    disable_band = (0.0, interpolate(times, amps, top_end - GUARD))
    # the code-0 plateau that holds the range change starts the low-range steps
    low_held = [plateau for plateau in held if plateau[2] > change]
    low_top = [plateau for plateau in low_held if plateau[0] == 31]
    if not low_top or low_top[-1][2] < times[-1] - GUARD:
        raise MeasureError("the run does not end on the low-range code-31 plateau")
    after = [(time, amp) for time, amp in zip(times, amps) if time >= change]
    low_end = amps[-1]

    simulated = average(times, supply, top_end - 1e-6, top_end)
    # the routed sequencer over a ramp, from report_power, since d_cosim draws no supply current
    sequencer = sequencer_estimate(estimate, "ramp")
    return {
        **high,
        "stair_dnl_lsb": dnl_lsb(steps),
        "isupply_simulated_ua": 1e6 * simulated,
        "isupply_sequencer_estimate_ua": 1e6 * sequencer,
        "isupply_ua": 1e6 * (simulated + sequencer),
        "disable_glitch_lsb": excursion(times, amps, top_end, wake, *disable_band) / (final / 31),
        "disable_ns": 1e9 * fall_time(times, amps, disable, wake, 0.01 * final),
        "ready_us": 1e6 * (ready - enable),
        "low_i31_ma": 1e3 * low_end,
        "low_i31_static_ma": 1e3 * final_low,
        "low_end_error_pct": 100 * (low_end - final_low) / final_low,
        "low_settle_us": 1e6 * settle_time([time for time, _ in after], [amp for _, amp in after], change, final_low),
        "low_overshoot_pct": overshoot_pct(times, amps, change, final_low),
        "low_glitch_lsb": glitch_lsb(times, amps, low_held, final_low / 31),
        "low_ready_us": 1e6 * (ready_low - wake),
    }


def glitch_figures(folder):
    """Step glitches of the core on the sequencer's ramp, up from 0 to 31 and back to 0."""
    wave = read_table(Path(folder) / "glitch_wave.txt")
    times, amps = column(wave, "time"), column(wave, "ipin")
    bits = [column(wave, f"v(on{bit})") for bit in range(5)]
    vdd = corner_vdd()
    held = plateaus(times, bits, vdd / 2)
    codes = [code for code, _, _ in held]
    if codes != [*range(32), *range(30, -1, -1)]:
        raise MeasureError(f"the run holds codes {codes}, not 0 to 31 and back to 0")
    top = held[31]
    lsb = (interpolate(times, amps, top[2] - GUARD) - interpolate(times, amps, held[0][2] - GUARD)) / 31
    return {
        "glitch_lsb": glitch_lsb(times, amps, held, lsb),
        "glitch_up_lsb": glitch_lsb(times, amps, held[:32], lsb),
        "glitch_down_lsb": glitch_lsb(times, amps, held[31:], lsb),
        "glitch_off_lsb": glitch_lsb(times, amps, held[-2:], lsb),
        "lsb_ua": 1e6 * lsb,
    }


def last_rising_edge(times, values, level):
    edges = [times[left] + (level - values[left]) * (times[left + 1] - times[left]) / (values[left + 1] - values[left])
             for left in range(len(times) - 1) if values[left] < level <= values[left + 1]]
    if not edges:
        raise MeasureError(f"the signal never rises through {level:g}")
    return edges[-1]


def tail(times, amps, start, window):
    """Peak above and drift of a settling waveform after start, in percent of its settled value.

    The settled value is the mean over the last window. The drift is its change from the window before."""
    stop = times[-1]
    if not times[0] <= start < stop - 2 * window:
        raise MeasureError(f"the run ends {stop - start:g} s after {start:g} s, under two windows of {window:g} s")
    settled = average(times, amps, stop - window, stop)
    if settled <= 0:
        raise MeasureError(f"the settled current is {settled:g}, not a sink")
    peak = max(amp for time, amp in zip(times, amps) if time >= start)
    earlier = average(times, amps, stop - 2 * window, stop - window)
    return {
        "tail_pct": 100.0 * (peak - settled) / settled,
        "drift_pct": 100.0 * (settled - earlier) / settled,
        "settled_ma": 1e3 * settled,
    }


def tail_figures(folder):
    wave = read_table(Path(folder) / "tail_wave.txt")
    times, amps = column(wave, "time"), column(wave, "ipin")
    vdd = corner_vdd()
    ready = rising_edge(times, column(wave, "v(ready)"), vdd / 2)
    clock_stop = last_rising_edge(times, column(wave, "v(clk)"), vdd / 2)
    if clock_stop < ready:
        raise MeasureError(f"the clock stopped at {clock_stop:g} s, before ready at {ready:g} s")
    figures = tail(times, amps, ready, 20e-6)

    # gate voltage just before the settle switch opens, against its kick and its settled value
    gate = column(wave, "v(xdut.xcore.ga)")
    closed = interpolate(times, gate, ready - 50e-9)
    figures["ga_kick_mv"] = 1e3 * (max(value for time, value in zip(times, gate) if time >= ready) - closed)
    figures["ga_leak_mv"] = 1e3 * (average(times, gate, times[-1] - 20e-6, times[-1]) - closed)
    figures["ready_us"] = 1e6 * ready
    return figures


CLOCK_PERIOD = 100e-9


def rising_edges(times, values, level):
    """Every time at which the signal rises through level, in order."""
    return [times[left] + (level - values[left]) * (times[left + 1] - times[left]) / (values[left + 1] - values[left])
            for left in range(len(times) - 1) if values[left] < level <= values[left + 1]]


def ready_error_pct(times, amps, ready, settled, period=CLOCK_PERIOD):
    """Pin current averaged over the clock cycle that follows a rise of ready, against its settled value, in percent."""
    if settled <= 0:
        raise MeasureError(f"the settled current is {settled:g}, not a sink")
    if ready + period > times[-1]:
        raise MeasureError(f"the run ends {times[-1] - ready:g} s after ready, within the cycle that follows it")
    return 100.0 * (average(times, amps, ready, ready + period) - settled) / settled


# each rise of ready in the transition run, with the range that it must find applied
TRANSITION_CASES = (("raise", "high"), ("lower", "low"), ("wake", "low"))


def transition_figures(folder):
    """Pin current at the rise of ready after a range raise, a range lowering and a wake, at code 1."""
    folder = Path(folder)
    check_log(folder)
    wave = read_table(folder / "transition_wave.txt")
    times, amps = column(wave, "time"), column(wave, "ipin")
    low_range, idle = column(wave, "v(low_range)"), column(wave, "v(idle)")
    level = corner_vdd() / 2
    settled = {"high": static_current(folder / "transition_static_high.txt"),
               "low": static_current(folder / "transition_static_low.txt")}

    rises = rising_edges(times, column(wave, "v(ready)"), level)
    if len(rises) != len(TRANSITION_CASES):
        raise MeasureError(f"ready rises {len(rises)} times, not once for each of {len(TRANSITION_CASES)} cases")
    sleeps = rising_edges(times, idle, level)
    if len(sleeps) != 1 or not rises[1] < sleeps[0] < rises[2]:
        raise MeasureError(f"idle rises at {sleeps} s, not once between the lowering and the wake")
    figures = {}
    for (case, applied), rise in zip(TRANSITION_CASES, rises):
        found = "low" if interpolate(times, low_range, rise) > level else "high"
        if found != applied:
            raise MeasureError(f"the {found} range is applied when ready rises after the {case}")
        if interpolate(times, idle, rise) > level:
            raise MeasureError(f"idle is high when ready rises after the {case}")
        figures[f"{case}_error_pct"] = ready_error_pct(times, amps, rise, settled[applied])
    figures["ready_error_pct"] = max(abs(value) for value in figures.values())
    # the run starts at its operating point, where both cores must agree
    figures["start_error_pct"] = 100.0 * (amps[0] - settled["low"]) / settled["low"]
    figures["i1_high_static_ua"] = 1e6 * settled["high"]
    figures["i1_low_static_ua"] = 1e6 * settled["low"]
    return figures


def late_mean(times, values, clock, window, tolerance):
    """Mean over the last window of the run, which must hold whole clock cycles and agree with the window before.

    The two windows must agree within tolerance of the mean, so a waveform that still drifts fails."""
    stop = times[-1]
    means = []
    for start in (stop - 2 * window, stop - window):
        cycles = sum(1 for edge in clock if start <= edge < start + window)
        if abs(cycles - window / CLOCK_PERIOD) > 1:
            raise MeasureError(f"{cycles} clock edges between {start:g} and {start + window:g} s")
        means.append(average(times, values, start, start + window))
    earlier, late = means
    if late <= 0:
        raise MeasureError(f"the late mean is {late:g}")
    if abs(late - earlier) > tolerance * late:
        raise MeasureError(f"the late mean {late:g} moved from {earlier:g} in one window, so the run has not settled")
    return late


# the late windows of the idle run, and the drift of the sum of both supplies allowed between them
IDLE_WINDOW = 1e-6
IDLE_DRIFT = 0.01


def idle_figures(folder, estimate="build/seq/power.txt"):
    """Supply current while disabled with the clock running, and the time to stop the pin current."""
    folder = Path(folder)
    check_log(folder)
    wave = read_table(folder / "idle_wave.txt")
    times, amps = column(wave, "time"), column(wave, "ipin")
    level = corner_vdd() / 2
    disable = falling_edge(times, column(wave, "v(run)"), level)
    clock = rising_edges(times, column(wave, "v(clk)"), level)
    if not clock:
        raise MeasureError("the clock never runs")
    window_start = times[-1] - 2 * IDLE_WINDOW
    if clock[0] > window_start or disable > window_start:
        raise MeasureError(f"the clock starts at {clock[0]:g} s and en falls at {disable:g} s, inside the late windows")

    full = average(times, amps, disable - 2 * CLOCK_PERIOD, disable - 0.1 * CLOCK_PERIOD)
    if full <= 0:
        raise MeasureError(f"the pin current before the disable is {full:g}, not a sink")
    stop = fall_time(times, amps, disable, window_start, 0.01 * full)

    vdd_currents, vddio_currents = column(wave, "ivdd"), column(wave, "ivddio")
    analog = late_mean(times, [one + other for one, other in zip(vdd_currents, vddio_currents)], clock, IDLE_WINDOW, IDLE_DRIFT)
    vdd_current = average(times, vdd_currents, times[-1] - IDLE_WINDOW, times[-1])
    vddio_current = average(times, vddio_currents, times[-1] - IDLE_WINDOW, times[-1])
    print(f"idle analog current {1e6 * analog:.4g} uA ({1e6 * vdd_current:.4g} from vdd, "
          f"{1e6 * vddio_current:.4g} from vddio), stop {1e9 * stop:.4g} ns")
    # the routed logic's idle window, since d_cosim draws no supply current
    sequencer = sequencer_estimate(estimate, "idle")
    return {
        "idle_analog_ua": 1e6 * analog,
        "idle_vdd_ua": 1e6 * vdd_current,
        "idle_vddio_ua": 1e6 * vddio_current,
        "idle_sequencer_estimate_ua": 1e6 * sequencer,
        "idle_supply_ua": 1e6 * (analog + sequencer),
        "i31_before_ma": 1e3 * full,
        "stop_ns": 1e9 * stop,
    }


def sequencer_estimate(path, window="ramp"):
    """Supply current in A of the routed sequencer over its ramp, its code-31 hold or its idle window, from flow/power.sh."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, make power writes it")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f"{path}:{number}: not a line of the form name = value")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        values[name] = value.strip()

    def figure(name):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        try:
            value = float(values[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} is '{values[name]}', not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: {name} is {values[name]}")
        return value

    if not values.get("activity"):
        raise MeasureError(f"{path}: the activity source is not named")
    if window not in ("ramp", "hold", "idle"):
        raise MeasureError(f"no window {window}, only ramp, hold and idle")
    current = 1e-6 * figure(f"{window}_current_ua")
    power = 1e-6 * figure(f"{window}_power_uw")

    # the two figures are written apart, so a garbled digit in either shows as a mismatch
    if abs(power / figure("supply_v") - current) > 0.01 * current:
        raise MeasureError(f"{path}: {window}_current_ua does not match {window}_power_uw over supply_v")
    return current


def read_raw(path):
    """Vectors of an ascii ngspice raw file with one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Values:"):
            body = lines[number + 1:]
            break
        if line.startswith("\t") and "No. Variables" in header:
            words = line.split()
            if len(words) < 3:
                raise MeasureError(f"{path}:{number + 1}: garbled variable line")
            names.append(words[1])
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no values, so not an ascii raw file")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if len(names) != count or points < 1:
        raise MeasureError(f"{path}: {len(names)} names under a count of {count}, {points} points")
    words = " ".join(body).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words where {points} points of {count} values belong")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is {word}")
            vectors[name].append(value)
    return vectors


def transistors(listing):
    """Every PSP instance of an expanded ngspice listing, as name: (model, drain, gate, source, bulk)."""
    if not Path(listing).is_file():
        raise MeasureError(f"{listing}: no such listing")
    found = {}
    for line in Path(listing).read_text().splitlines():
        words = line.split()
        if len(words) < 8 or words[1] != ":" or not words[2].startswith("n."):
            continue
        model = words[7].rpartition(":")[2]
        if "_psp" not in model:
            continue
        found[words[2]] = (model, *words[3:7])
    if not found:
        raise MeasureError(f"{listing}: no transistor found")
    return found


def node_voltage(vectors, node):
    if node == "0":
        return [0.0] * len(next(iter(vectors.values())))
    name = f"v({node})"
    if name not in vectors:
        raise MeasureError(f"node {node} is not in the results")
    return vectors[name]


def terminal_voltages(devices, vectors):
    """Largest voltage across any two terminals of each device, over every point."""
    internal = {name[2:].partition("#")[0] for name in vectors if name.endswith("#noi)")}
    missing = internal - set(devices)
    if missing:
        raise MeasureError(f"{len(missing)} transistors of the results are not in the listing, {sorted(missing)[0]} first")
    largest = {}
    for device, (_, *terminals) in devices.items():
        waves = [node_voltage(vectors, node) for node in terminals]
        largest[device] = max(abs(first[index] - second[index])
                              for number, first in enumerate(waves) for second in waves[number + 1:]
                              for index in range(len(first)))
    return largest


def gate_and_drain_voltages(devices, vectors):
    """Largest |Vgs| or |Vgd|, and largest |Vds|, of each device over every point."""
    largest = {}
    for device, (_, drain, gate, source, _) in devices.items():
        drains, gates, sources = (node_voltage(vectors, node) for node in (drain, gate, source))
        largest[device] = (max(max(abs(g - s), abs(g - d)) for d, g, s in zip(drains, gates, sources)),
                           max(abs(d - s) for d, s in zip(drains, sources)))
    return largest


STRESS_CASES = ("code0", "code0_enabled", "code1_high", "code1_low", "code31_high", "code31_low", "unpowered")


def stress_figures(folder):
    folder = Path(folder)
    devices = transistors(folder / "stress_listing.txt")
    cascode = [name for name in devices if ".xcascode.xcas." in name]
    if len(cascode) != 1:
        raise MeasureError(f"{len(cascode)} output cascodes in the listing, not one")
    thin = {name for name, (model, *_) in devices.items() if "_lv_" in model}
    if not thin:
        raise MeasureError("no sg13_lv transistor in the listing")
    thick = {name: terminals for name, terminals in devices.items() if "_hv_" in terminals[0]}
    if not thick:
        raise MeasureError("no sg13_hv transistor in the listing")
    worst = {"lv": (0.0, "", ""), "hv": (0.0, "", ""), "hv gate": (0.0, "", ""), "hv drain": (0.0, "", "")}
    figures = {"lv_max_v": 0.0, "cascode_vgs_v": 0.0, "cascode_vgd_v": 0.0, "cascode_vds_v": 0.0, "hv_max_v": 0.0,
               "hv_gate_v": 0.0, "hv_drain_v": 0.0, "vc_code1_v": 0.0, "pin_leak_ua": 0.0, "vdd_current_ua": 0.0}
    for case in STRESS_CASES:
        vectors = read_raw(folder / f"stress_{case}.raw")
        for device, volts in terminal_voltages(devices, vectors).items():
            kind = "lv" if device in thin else "hv"
            if volts > worst[kind][0]:
                worst[kind] = (volts, device, case)
        for device, (gate, drain) in gate_and_drain_voltages(thick, vectors).items():
            if gate > worst["hv gate"][0]:
                worst["hv gate"] = (gate, device, case)
            if drain > worst["hv drain"][0]:
                worst["hv drain"] = (drain, device, case)
        drain, gate, source = (node_voltage(vectors, node) for node in devices[cascode[0]][1:4])
        figures["cascode_vgs_v"] = max(figures["cascode_vgs_v"], *(abs(g - s) for g, s in zip(gate, source)))
        figures["cascode_vgd_v"] = max(figures["cascode_vgd_v"], *(abs(g - d) for g, d in zip(gate, drain)))
        figures["cascode_vds_v"] = max(figures["cascode_vds_v"], *(abs(d - s) for d, s in zip(drain, source)))
        if case.startswith("code1"):
            figures["vc_code1_v"] = max(figures["vc_code1_v"], *node_voltage(vectors, "xdut.vc"))
        if case in ("code0", "unpowered"):
            figures["pin_leak_ua"] = max(figures["pin_leak_ua"], *(1e6 * abs(amp) for amp in column(vectors, "i(vpin)")))
        if case == "unpowered":
            figures["vdd_current_ua"] = max(1e6 * abs(amp) for amp in column(vectors, "i(vdd)"))
    figures["lv_max_v"], figures["hv_max_v"] = worst["lv"][0], worst["hv"][0]
    figures["hv_gate_v"], figures["hv_drain_v"] = worst["hv gate"][0], worst["hv drain"][0]
    for kind, (volts, device, case) in worst.items():
        print(f"largest {kind} voltage: {volts:.4f} V across {device} in case {case}")
    figures["lv_devices"], figures["hv_devices"] = len(thin), len(thick)
    return figures


FIGURES = {
    "fs": fs_figures,
    "dnl": dnl_figures,
    "enable": enable_figures,
    "glitch": glitch_figures,
    "transition": transition_figures,
    "idle": idle_figures,
    "tail": tail_figures,
    "stress": stress_figures,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in FIGURES:
        print(f"usage: measure.py {'|'.join(FIGURES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = FIGURES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {arguments[0]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
