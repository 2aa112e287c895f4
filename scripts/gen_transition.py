"""Types out benches/transition_sources.sp, the sequencer's outputs over a range raise, a range lowering and a wake.

rtl/penrill_seq.sv runs in Icarus inside tb/penrill_transition_tb.sv, and every output edge after the
testbench's start mark becomes a corner of a PWL source, with the start mark at 0 s."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

TESTBENCH = "tb/penrill_transition_tb.sv"
RTL = "rtl/penrill_seq.sv"
# d_cosim's output delay, which the whole circuit puts behind every edge of the gate netlist
DELAY = 1.0
EDGE = 1.0
HALF_PERIOD = 50.0
# pin changes kept this far from every clock edge, rising or falling
CLEARANCE = 5.0
LEVELS = {"0": "0", "1": "{vdd}"}
CASES = {"raise": "range raise", "lower": "range lowering", "wake": "wake"}

# source name, node, sequencer output
SOURCES = [
    *((f"vbit{bit}", f"bit{bit}", f"on{bit}") for bit in range(5)),
    ("vcas", "cas", "cas_en"),
    ("vrange", "range", "low_range"),
    ("vsettle", "settleset", "settle"),
    ("vidle", "idleset", "idle"),
    ("vready", "ready", "ready"),
]

EDGE_LINE = re.compile(r"edge (\d+\.\d+) (\w+) ([01xz])$")
MARK_LINE = re.compile(r"(start|stop) (\d+\.\d+)$")
PIN_LINE = re.compile(r"pin (\d+\.\d+) (\w+) ([01])$")
READY_LINE = re.compile(r"ready (\d+\.\d+) (\w+)$")
FINISH_LINE = re.compile(r"\S+: \$finish called at \d+ \(1ps\)$")


class GenerateError(Exception):
    pass


def simulate(work):
    program = Path(work) / "transition.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), TESTBENCH, RTL], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if result.returncode != 0:
        raise GenerateError(f"the scenario stopped:\n{result.stdout}{result.stderr}")
    return result.stdout.splitlines()


def parse(lines):
    edges = {output: [] for _, _, output in SOURCES}
    marks, pins, readies = {}, [], []
    for number, line in enumerate(lines, start=1):
        if match := EDGE_LINE.match(line):
            time, output, value = float(match[1]), match[2], match[3]
            if output not in edges:
                raise GenerateError(f"line {number}: no source for output {output}")
            edges[output].append((time, value))
        elif match := MARK_LINE.match(line):
            if match[1] in marks:
                raise GenerateError(f"line {number}: a second {match[1]} mark")
            marks[match[1]] = float(match[2])
        elif match := PIN_LINE.match(line):
            pins.append((float(match[1]), match[2], match[3]))
        elif match := READY_LINE.match(line):
            readies.append((float(match[1]), match[2]))
        elif not FINISH_LINE.match(line):
            raise GenerateError(f"line {number}: '{line}' is not a line of the scenario")
    if set(marks) != {"start", "stop"}:
        raise GenerateError("the scenario has no start or no stop mark")
    return edges, marks["start"], marks["stop"], pins, readies


def points(changes, start, stop):
    """PWL corners of one output from the start mark to the stop mark, in ns after the start."""
    before = [value for time, value in changes if time < start]
    if not before or before[-1] not in LEVELS:
        raise GenerateError("an output has no defined level at the start mark")
    level = before[-1]
    corners = [(0.0, level)]
    for time, value in changes:
        if time < start or time > stop:
            continue
        if value not in LEVELS:
            raise GenerateError(f"an output goes to {value} at {time:.3f} ns")
        if time - start < EDGE:
            raise GenerateError(f"an output changes {time - start:.3f} ns after the start mark")
        if value == level:
            continue
        middle = time - start + DELAY
        if middle - EDGE / 2 <= corners[-1][0]:
            raise GenerateError(f"two edges of one output within {EDGE} ns at {time:.3f} ns")
        corners += [(middle - EDGE / 2, level), (middle + EDGE / 2, value)]
        level = value
    return corners


def number(nanoseconds):
    text = f"{nanoseconds:.3f}".rstrip("0").rstrip(".")
    return f"{text}n"


def source(name, node, corners):
    words = [f"{number(time)} {LEVELS[value]}" for time, value in corners]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines.append("+ )")
    return lines


def main(path):
    with tempfile.TemporaryDirectory() as work:
        edges, start, stop, pins, readies = parse(simulate(work))
    cases = [(name, time) for time, name in readies if start < time <= stop]
    if [name for name, _ in cases] != list(CASES):
        raise GenerateError(f"the scenario's cases are {cases}, not a raise, a lowering and a wake")

    for time, pin, _ in pins:
        offset = time % HALF_PERIOD
        if min(offset, HALF_PERIOD - offset) < CLEARANCE:
            raise GenerateError(f"{pin} changes at {time:.3f} ns, within {CLEARANCE} ns of a clock edge")

    out = [f"* generated by scripts/gen_transition.py from {RTL} in {TESTBENCH}: code 1, a range raise, a range lowering and a wake"]
    for time, pin, value in pins:
        out.append(f"* {pin} to {value} at {number(time - start)}")
    for name, time in cases:
        out.append(f"* ready after the {CASES[name]} at {number(time - start + DELAY)}")
    for name, node, output in SOURCES:
        out += source(name, node, points(edges[output], start, stop))
    out.append(f".csparam transition_stop = {(stop - start) * 1e-9:.6g}")
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: gen_transition.py OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (GenerateError, subprocess.CalledProcessError) as error:
        print(f"gen_transition.py: {error}", file=sys.stderr)
        sys.exit(1)
