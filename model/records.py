"""Records too long for CI, from the model with its parameters taken at each corner: linearity over
every code in both ranges with 30 mismatch samples, and the output spectrum of the enable ramp."""

import cmath
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, dnl_lsb, endpoint_lsb  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RUNS = ROOT / "build" / "signoff" / "penrill.sim.model" / "spec" / "model"
RECORDS = ROOT / "build" / "records"
SOURCES = [ROOT / "model" / "penrill_model_tb.sv", ROOT / "model" / "penrill_model.sv", ROOT / "rtl" / "penrill_seq.sv"]
DNL_LIMIT = 0.5


class RecordError(Exception):
    pass


def characterise(corner, samples):
    """Runs the model bench at a corner and returns its run folders, one a sample, and the samples that gave
    no parameters."""
    command = ["signoff", "sim", "signoff/penrill.toml", "model", "--corner", corner, "--samples", str(samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if samples:
        folders = [RUNS / f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]
    else:
        folders = [RUNS / corner]
    found = [path for path in folders if (path / "model_parameters.txt").is_file()]
    failed = [path.name for path in folders if path not in found]
    if not found or (result.returncode != 0 and not failed):
        raise RecordError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return found, failed


def parameters(folder):
    values = {}
    for line in (folder / "model_parameters.txt").read_text().splitlines():
        name, equals, value = line.split()
        if equals != "=":
            raise RecordError(f"{folder}: unreadable line '{line}'")
        values[name] = float(value)
    return values


def simulate(folder, values, record, high_range):
    image = folder / f"record_{record}_{high_range}.vvp"
    overrides = [f"-Ppenrill_model_tb.{name}={value:.9g}" for name, value in values.items()]
    overrides += [f"-Ppenrill_model_tb.HighRange={high_range}", f'-Ppenrill_model_tb.Record="{record}"']
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image), *map(str, SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    rows = []
    for line in run.stdout.splitlines()[1:]:
        words = line.split()
        if len(words) == 2:
            rows.append((float(words[0]), float(words[1])))
    if not rows:
        raise RecordError(f"{folder}: the {record} record printed nothing")
    return rows


def inl_lsb(currents):
    """Largest distance of a code's current from the line through the end points, in LSB."""
    lsb = endpoint_lsb(currents)
    return max(abs((current - currents[0]) / lsb - code) for code, current in enumerate(currents))


def tone_dbc(currents, step, frequency, reference):
    """Amplitude of one tone of a sampled waveform, in dB relative to 'reference'."""
    if len(currents) < 2 or step <= 0 or reference <= 0:
        raise MeasureError("a tone needs two or more samples, a positive step and a positive reference")
    phasor = sum(current * cmath.exp(-2j * math.pi * frequency * index * step)
                 for index, current in enumerate(currents))
    level = abs(phasor) * 2.0 / len(currents) / reference
    if level <= 0:
        raise MeasureError(f"no content at {frequency:g} Hz")
    return 20.0 * math.log10(level)


def linearity():
    lines = ["corner range samples worst_dnl_lsb worst_inl_lsb misses"]
    misses = 0
    failures = []
    for corner in CORNERS:
        folders, failed = characterise(corner, 30)
        failures += failed
        for high_range in (1, 0):
            worst_dnl = worst_inl = 0.0
            missed = 0
            for folder in folders:
                rows = simulate(folder, parameters(folder), "linearity", high_range)
                currents = [current for _, current in rows]
                if len(currents) != 32:
                    raise RecordError(f"{folder}: {len(currents)} codes")
                dnl = dnl_lsb(currents)
                inl = inl_lsb(currents)
                worst_dnl, worst_inl = max(worst_dnl, dnl), max(worst_inl, inl)
                missed += dnl > DNL_LIMIT
            misses += missed
            lines.append(f"{corner} {'high' if high_range else 'low'} {len(folders)} {worst_dnl:.4f} {worst_inl:.4f} {missed}")
    for name in failures:
        lines.append(f"{name}: the model bench gave no parameters, see its command.log")
    return lines, misses + len(failures)


def spectrum():
    lines = ["corner tone_mhz level_dbc (20 us from en, rectangular window, relative to the settled current)"]
    for corner in CORNERS:
        folder = characterise(corner, 0)[0][0]
        rows = simulate(folder, parameters(folder), "spectrum", 1)
        step = rows[1][0] - rows[0][0]
        currents = [current for _, current in rows]
        settled = currents[-1]
        if settled <= 0:
            raise RecordError(f"{corner}: no current at the end of the ramp")
        for tone in (5.0, 10.0, 15.0, 20.0):
            lines.append(f"{corner} {tone:g} {tone_dbc(currents, step, tone * 1e6, settled):.1f}")
    return lines, 0


def main(arguments):
    records = {"linearity": linearity, "spectrum": spectrum}
    if len(arguments) != 1 or arguments[0] not in records:
        sys.stderr.write("usage: records.py linearity|spectrum\n")
        return 2
    name = arguments[0]
    try:
        lines, misses = records[name]()
    except (RecordError, MeasureError, subprocess.CalledProcessError, OSError, ValueError) as error:
        sys.stderr.write(f"records.py {name}: {error}\n")
        return 1
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{name}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if misses:
        print(f"{misses} misses: samples and ranges over the DNL limit of {DNL_LIMIT} LSB, or samples without parameters")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
