"""The model bench: parameters of the model from block simulations at the corner, and its full scale
against the transistors' at the same corner."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, column, interpolate, read_table  # noqa: E402

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/psp103.osdi
osdi {kit}/psp103_nqs.osdi
osdi {kit}/r3_cmc.osdi
osdi {kit}/mosvar.osdi
"""


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def run_deck(folder, name, includes):
    """Writes the committed deck with the corner, cells and includes after its title, and runs it."""
    lines = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], *(f".include {path}" for path in includes), *lines[1:]]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name}.sp with code {result.returncode} (see {name}.log)")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "transient op" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}.sp: {line.strip()}")


def groups(folder, range_index, switch):
    table = read_table(folder / f"groups_{range_index}{switch}")
    return [column(table, f"group{bit}")[0] for bit in range(5)]


def pole_hz(folder, switch):
    """The -3 dB frequency of the gate's response to current into the diode."""
    table = read_table(folder / f"gate_{switch}")
    frequency = column(table, "frequency")
    gate = column(table, "gate")
    corner = gate[0] / math.sqrt(2.0)
    if gate[-1] >= corner:
        raise MeasureError("the gate response does not fall 3 dB inside the sweep")
    for index in range(len(gate) - 1):
        if gate[index] >= corner > gate[index + 1]:
            low, high = math.log(frequency[index]), math.log(frequency[index + 1])
            share = (gate[index] - corner) / (gate[index] - gate[index + 1])
            return math.exp(low + share * (high - low))
    raise MeasureError("the gate response does not fall monotonically")


def pin_point(folder, range_index):
    """The pin current at 2.0 V, and the output resistance as the chord from 1.1 to 3.0 V.

    Near 2.0 V the change over 0.2 V can sit under the solver's tolerance when the output resistance
    is tens of megaohms, so the chord over the compliance range is taken."""
    table = read_table(folder / f"pin_{range_index}")
    volts = column(table, "v-sweep")
    amps = column(table, "ipin")
    if len(volts) < 3 or volts[0] > 1.1 + 1e-9 or volts[-1] < 3.0 - 1e-9:
        raise MeasureError(f"pin_{range_index} does not span 1.1 to 3.0 V")
    low, middle, high = (interpolate(volts, amps, volt) for volt in (1.1, 2.0, 3.0))
    if high <= low:
        raise MeasureError(f"the pin current falls as the pin rises ({low:g} A at 1.1 V, {high:g} A at 3.0 V)")
    return middle, (3.0 - 1.1) / (high - low)


def model_fs(folder, parameters, high_range):
    """The model's settled full scale in one range, in amperes, from Icarus."""
    image = folder / "penrill_model_tb.vvp"
    overrides = [f"-Ppenrill_model_tb.{name}={value:.9g}" for name, value in parameters.items()]
    overrides.append(f"-Ppenrill_model_tb.HighRange={high_range}")
    sources = [ROOT / "model" / "penrill_model_tb.sv", ROOT / "model" / "penrill_model.sv", ROOT / "rtl" / "penrill_seq.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image), *map(str, sources)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog: " + compile_run.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"model_{high_range}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with code {run.returncode}: " + (run.stdout + run.stderr).strip()[-400:])
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "fs_model_ma" and words[1] == "=":
            return float(words[2]) * 1e-3
    raise BenchError("the model printed no fs_model_ma")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(SPICE_INIT.format(kit=kit))
    reference = ROOT / "benches" / "reference.sp"
    core = ROOT / "spice" / "penrill_core.sp"

    # block simulations
    run_deck(folder, "array", [header, netlist, reference])
    run_deck(folder, "core", [header, netlist, core, reference])

    high_closed, high_open = groups(folder, 0, 1), groups(folder, 0, 0)
    low_closed, low_open = groups(folder, 1, 1), groups(folder, 1, 0)
    fs_high, rout_high = pin_point(folder, 1)
    fs_low, rout_low = pin_point(folder, 0)
    parameters = {f"GroupHigh{bit}": high_closed[bit] for bit in range(5)}
    parameters.update({f"GroupLow{bit}": low_closed[bit] for bit in range(5)})
    parameters.update({
        "OutputResistanceHigh": rout_high,
        "OutputResistanceLow": rout_low,
        "PoleClosed": pole_hz(folder, 1),
        "PoleOpen": pole_hz(folder, 0),
        "LeakageOffsetHigh": sum(high_open) / sum(high_closed) - 1.0,
        "LeakageOffsetLow": sum(low_open) / sum(low_closed) - 1.0,
    })
    with open(folder / "model_parameters.txt", "w") as table:
        for name, value in parameters.items():
            table.write(f"{name} = {value:.9g}\n")

    # the model at the same corner
    model_high = model_fs(folder, parameters, 1)
    model_low = model_fs(folder, parameters, 0)

    figures = {
        "lsb_high_ua": 1e6 * sum(high_closed) / 31.0,
        "lsb_low_ua": 1e6 * sum(low_closed) / 31.0,
        "rout_high_mohm": 1e-6 * rout_high,
        "rout_low_mohm": 1e-6 * rout_low,
        "pole_closed_khz": 1e-3 * parameters["PoleClosed"],
        "pole_open_hz": parameters["PoleOpen"],
        "leakage_offset_high_pct": 100.0 * parameters["LeakageOffsetHigh"],
        "leakage_offset_low_pct": 100.0 * parameters["LeakageOffsetLow"],
        "fs_transistors_ma": 1e3 * fs_high,
        "fs_model_ma": 1e3 * model_high,
        "fs_error_pct": 100.0 * abs(model_high - fs_high) / fs_high,
        "fs_low_transistors_ma": 1e3 * fs_low,
        "fs_low_model_ma": 1e3 * model_low,
        "fs_low_error_pct": 100.0 * abs(model_low - fs_low) / fs_low,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        sys.stderr.write(f"model bench: {error}\n")
        sys.exit(1)
