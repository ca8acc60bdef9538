"""Decks for the transistor-level benches, and parallel single-thread ngspice runs."""

import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .spectrum import RecordError

PERIOD = 6.25e-9
PHASES = 16
CONVERSION = PERIOD * PHASES
LSB = 1.6 / 1024
ROOT = Path(__file__).resolve().parent.parent
# Largest time step of the transient runs; the accuracy bench checks it
# against 20 ps and reltol 1e-4 on the residue.
TSTEP = "200p"

# Flip-flop delay of the sequencer's outputs (sky130_fd_sc_hd, clock to Q
# through the output buffer), by process corner.
LOGIC_DELAY = {"tt": 0.5e-9, "ss": 0.9e-9, "ff": 0.35e-9, "sf": 0.7e-9, "fs": 0.7e-9}

# first rising clock edge of the residue-path and reference runs
START = 1e-9

BUS_FLIPS1 = [f"up1_{bit}" for bit in range(5, -1, -1)] + [f"dn1_{bit}" for bit in range(5, -1, -1)]
BUS_FLIPS2 = [f"up2_{bit}" for bit in range(5, -1, -1)] + [f"dn2_{bit}" for bit in range(5, -1, -1)]


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vref: float
    header: Path
    netlist: Path
    folder: Path

    @property
    def logic_delay(self):
        return LOGIC_DELAY[self.process]


def edge(number, corner):
    """Time of a control change: clock edge number after START plus the flip-flop delay."""
    return START + number * PERIOD + corner.logic_delay


def corner_from_environment():
    """The corner that signoff set for a command bench. A missing setting fails."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "VREF", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise RecordError("signoff did not set " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    env = {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    return Corner(env["CORNER"], env["PROCESS"], float(env["VDD"]), float(env["TEMP"]), float(env["VREF"]),
                  Path(env["HEADER"]), Path(env["NETLIST"]), Path(env["DIR"]))


def core_text():
    """adc_core.sp with the project's root filled in, as signoff does for a plain deck."""
    return (ROOT / "cells" / "adc_core.sp").read_text().replace("$ROOT", str(ROOT))


def deck_head(corner, title, klu=False):
    """Title and includes of a deck on the analog core. With klu the run solves
    with KLU: on the residue-path, converter, top-plate and array-weight decks it
    gave the same figures to six or seven digits for a fifth to a quarter less
    CPU (trim probe, sine and array_weights at tt, topplate at ff_hot, design
    runs). On the current DAC's mismatch deck it ran more than ten times slower,
    and on the reference stability deck it moved the window spread in the third
    digit, so it is only asked for where it was tried."""
    return "\n".join([
        title,
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        ".include adc_core.sp",
        f".param logic_delay={corner.logic_delay:.3e}",
        *([".options klu"] if klu else []),
        "",
    ])


def pulse_source(name, node, times, corner, impedance=50):
    """A control or stimulus through a real source impedance, 100 ps edges, from
    a list of (start, stop) windows in which it is high."""
    points = [(0.0, 0.0)]
    for start, stop in times:
        points += [(start, 0.0), (start + 100e-12, corner.vdd), (stop, corner.vdd), (stop + 100e-12, 0.0)]
    return _pwl(name, node, points, impedance)


def inverted_points(windows, corner):
    """PWL points of an active-low control: high except in the (start, stop) windows."""
    points = [(0.0, corner.vdd)]
    for start, stop in windows:
        points += [(start, corner.vdd), (start + 100e-12, 0.0), (stop, 0.0), (stop + 100e-12, corner.vdd)]
    return points


def level_source(name, node, level, impedance=50):
    return f"v{name} {node}_s 0 {level:.6g}\nr{name} {node}_s {node} {impedance}\n"


def _pwl(name, node, points, impedance):
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"v{name} {node}_s 0 pwl({body})\nr{name} {node}_s {node} {impedance}\n"


def pwl_source(name, node, points, impedance=50):
    return _pwl(name, node, points, impedance)


def supplies(corner, supply_points=None):
    """vdd through 1 ohm (optionally a PWL), vref through 10 ohm onto the core's decoupling."""
    text = ""
    if supply_points:
        text += _pwl("supply", "vdd", supply_points, 1)
    else:
        text += f"vsupply vdd_s 0 {corner.vdd}\nrsupply vdd_s vdd 1\n"
    text += f"vreference vref_s 0 {corner.vref}\nrreference vref_s vref 10\n"
    return text


def clock(corner, start=1e-9):
    """160 MHz through 50 ohm with 100 ps edges. Rising edges at start + k * PERIOD."""
    high = PERIOD / 2 - 100e-12
    return (f"vclock clk_s 0 pulse(0 {corner.vdd} {start:.4e} 100p 100p {high:.4e} {PERIOD:.4e})\n"
            "rclock clk_s clk 50\n")


def code_sources(code, corner, prefix="cal_init"):
    return "".join(level_source(f"{prefix}{bit}", f"{prefix}{bit}", corner.vdd * ((code >> bit) & 1))
                   for bit in range(6))


def run(decks, folder, workers=None):
    """Run each deck as its own single-thread ngspice process, at most workers at once.

    Returns the logs. Any run that exits non-zero or logs an error fails the
    bench, because its figures would not be this circuit's.
    """
    folder = Path(folder)
    (folder / "adc_core.sp").write_text(core_text())
    paths = []
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)

    def one(path):
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        text = log.read_text(errors="replace")
        found = [line for line in text.splitlines() if _ERROR.search(line)]
        if os.waitstatus_to_exitcode(status) != 0 or found:
            raise RecordError(f"ngspice failed on {path.name}: {(found or ['exit ' + str(status)])[0]}")
        return text + f"\ncpu_seconds = {usage.ru_utime + usage.ru_stime:.2f}\n"

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(paths)) as pool:
        return dict(zip(decks, pool.map(one, paths)))


_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open input file|is not a valid .* line|^Too (few|many) parameters")


def measures(log, names):
    """Values of ngspice .meas lines ('name = value') in a log; each must be there
    and read as a finite number (ngspice prints nan and failed measures too)."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not match:
            raise RecordError(f"the log has no measure {name}")
        try:
            value = float(match[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"the measure {name} reads {match[1]!r}")
        found[name] = value
    return found


def cpu_seconds(log):
    """CPU time of one run, which run() appends to its log."""
    return measures(log, ["cpu_seconds"])["cpu_seconds"]


def average_power(table, name, volts, start, stop):
    """Mean power drawn from a source, from its branch current in a wrdata table."""
    time = table["time"]
    current = table.get(f"i({name})", table.get(f"{name}#branch"))
    if current is None:
        raise RecordError(f"the record has no current of {name}")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise RecordError(f"the record has no points between {start} and {stop}")
    charge = np.trapezoid(current[window], time[window])
    if not np.isfinite(charge):
        raise RecordError(f"the current of {name} is not a number between {start} and {stop}")
    return -volts * charge / (time[window][-1] - time[window][0])
