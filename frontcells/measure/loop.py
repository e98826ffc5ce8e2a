import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..sizing.spice import SpiceError, run_text
from . import netlist

CELL = "fc_csa"
INPUT = "IN"
GATE = "GATE"
CODES = (0, 1, 2, 3)
DETECTORS = (2e-12, 5e-12, 10e-12)
DRIVER_INPUT = 0.2e-12  # input capacitance of the differential driver, design review S3
REFERENCE_CURRENT = 5e-6

START = 1.0
STOP = 3e9
PER_DECADE = 40
SEARCH_FROM = 1e5  # crossings of the reset's low-frequency loop are not the amplifier's

DECK_NAME = "loop"
CELL_FILE = "loop_cell.spice"


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    code: int
    detector: float
    load: float

    @property
    def tag(self):
        return f"c{self.code}_d{self.detector * 1e12:g}p_l{self.load * 1e12:g}p".replace(".", "p")

    @property
    def label(self):
        return f"code {self.code}, Cd {self.detector * 1e12:g} pF, load {self.load * 1e12:g} pF"


@dataclass(frozen=True)
class Margin:
    phase_deg: float
    crossover_hz: float
    gain_margin_db: float | None


@dataclass(frozen=True)
class Result:
    case: Case
    margin: Margin


# DECK

def cases(load):
    return [Case(code, detector, each) for code in CODES for detector in DETECTORS for each in (load, DRIVER_INPUT)]


def probe_lines(gate, node):
    """Series voltage source from node to gate and a current source into gate, both off for AC."""
    return [f"VPROBE {gate} {node} dc 0 ac 0", f"IPROBE 0 {gate} dc 0 ac 0"]


def sweep_lines(tag):
    """The two AC runs of one case: voltage injection, then current injection."""
    sweep = f"ac dec {PER_DECADE} {START:g} {STOP:g}"
    return ["alter VPROBE acmag = 1", "alter IPROBE acmag = 0", sweep,
            f"wrdata {tag}_v.txt v(gate) v(in)",
            "alter VPROBE acmag = 0", "alter IPROBE acmag = 1", sweep,
            f"wrdata {tag}_i.txt i(vprobe)"]


def deck(header, cells, loop_cell, vdd, ileak, items):
    lines = ["* csa loop gain by double injection at the gate of M1",
             f".include {header}", f".include {cells}", f".include {loop_cell}", "",
             "* SUPPLIES AND BIAS", f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", f"IREF vdd iref {REFERENCE_CURRENT:g}", "",
             "* DETECTOR AND LOAD", f"CD in 0 {items[0].detector:g}", f"ILEAK vdd in {ileak:g}",
             f"CL out 0 {items[0].load:g}", "",
             "* TEST PULSE AND TRIM", "VTP tp 0 0", "VT0 trim0 0 0", "VT1 trim1 0 0", "",
             "* LOOP BROKEN AT THE GATE",
             f"XDUT vdd vss in out tp trim0 trim1 iref gate {CELL}{netlist.SUFFIX}", *probe_lines("gate", "in"), "",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for item in items:
        lines += [f"alter VT0 dc = {vdd if item.code & 1 else 0:g}", f"alter VT1 dc = {vdd if item.code & 2 else 0:g}",
                  f"alter CD = {item.detector:g}", f"alter CL = {item.load:g}", *sweep_lines(item.tag)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# OUTPUT

def read_sweep(path, columns):
    """Frequency and complex columns of a wrdata file, failing on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name}: ngspice wrote no file")
    rows = path.read_text().splitlines()[1:]
    if len(rows) < 2:
        raise LoopError(f"{path.name}: {len(rows)} rows")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path.name}: unreadable ({error})") from error
    if data.shape[1] != 1 + 2 * columns:
        raise LoopError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected rows of {1 + 2 * columns}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > START * 1.001 or frequency[-1] < STOP * 0.999:
        raise LoopError(f"{path.name}: the frequencies do not run from {START:g} to {STOP:g} Hz")
    return frequency, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(columns)]


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's double-injection loop gain from the voltage and current return ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def case_gain(folder, tag):
    frequency, (gate, node) = read_sweep(Path(folder) / f"{tag}_v.txt", 2)
    again, (through,) = read_sweep(Path(folder) / f"{tag}_i.txt", 1)
    if again.shape != frequency.shape or not np.allclose(again, frequency, rtol=1e-9, atol=0):
        raise LoopError(f"{tag}: the two runs have different frequencies")
    if np.any(gate == 0) or np.any(through == 1):
        raise LoopError(f"{tag}: a probe reading leaves a return ratio undefined")
    return frequency, loop_gain(-node / gate, through / (1 - through))


# MARGINS

def phase(gain):
    """Unwrapped phase in degrees, taken from the principal value at the first point."""
    return np.degrees(np.unwrap(np.angle(gain)))


def _crossover(frequency, level, search_from):
    """Index after the first downward crossing of |T| = 1 above search_from, its share of that step and its
    frequency, or None."""
    logf = np.log(frequency)
    for index in range(1, frequency.size):
        if level[index - 1] >= 0 > level[index]:
            share = level[index - 1] / (level[index - 1] - level[index])
            at = math.exp(logf[index - 1] + share * (logf[index] - logf[index - 1]))
            if at > search_from:
                return index, share, at
    return None


def _gain_margin(level, angle, start):
    """Least margin in dB where the phase passes an odd multiple of 180 degrees from index start on."""
    least = None
    turns = np.floor((angle - 180.0) / 360.0)
    for index in range(start, angle.size):
        if turns[index] != turns[index - 1]:
            edge = 360.0 * max(turns[index], turns[index - 1]) + 180.0
            share = (edge - angle[index - 1]) / (angle[index] - angle[index - 1])
            margin = -(level[index - 1] + share * (level[index] - level[index - 1])) * 20 / math.log(10)
            least = margin if least is None else min(least, margin)
    return least


def margins(frequency, gain, search_from=SEARCH_FROM):
    """Phase margin at the first downward crossing of |T| = 1 above search_from, and the least gain margin
    above that crossover. Where |T| never crosses, the margin is 0 degrees at the end of the window."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and loop gain differ in length or hold under two points")
    level = np.log(np.abs(gain))
    angle = phase(gain)
    found = _crossover(frequency, level, search_from)
    if found is None:
        return Margin(0.0, float(frequency[-1]), None)

    index, share, crossover = found
    phase_at = angle[index - 1] + share * (angle[index] - angle[index - 1])
    phase_margin = (phase_at + 360.0) % 360.0 - 180.0
    return Margin(float(phase_margin), float(crossover), _gain_margin(level, angle, index))


def worst(results):
    """The result of least phase margin, the first of equal ones."""
    if not results:
        raise LoopError("no case to judge")
    return min(results, key=lambda result: result.margin.phase_deg)


def least_gain_margin(results):
    found = [result for result in results if result.margin.gain_margin_db is not None]
    return min(found, key=lambda result: result.margin.gain_margin_db) if found else None


# BENCH

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set; run this bench from signoff")
    return value


def run(folder, header, cells, vdd, ileak, load, items=None):
    folder = Path(folder)
    text = Path(cells).read_text()
    copy, moved = netlist.break_loop(text, CELL, INPUT, GATE)
    (folder / CELL_FILE).write_text(copy)
    items = items or cases(load)
    run_text(deck(header, cells, CELL_FILE, vdd, ileak, items), folder, DECK_NAME)
    results = []
    for item in items:
        frequency, gain = case_gain(folder, item.tag)
        results.append(Result(item, margins(frequency, gain)))
    return results, moved


def report(results, moved):
    lines = [f"loop broken at {moved} gate(s) on {INPUT}"]
    for result in results:
        margin = result.margin
        extra = "" if margin.gain_margin_db is None else f", gain margin {margin.gain_margin_db:.1f} dB"
        lines.append(f"{result.case.label}: {margin.phase_deg:.1f} degrees at {margin.crossover_hz / 1e6:.2f} MHz{extra}")
    bottom = worst(results)
    lines += [f"phase_margin_deg = {bottom.margin.phase_deg:.3f}",
              f"crossover_mhz = {bottom.margin.crossover_hz / 1e6:.4f}",
              f"worst_code = {bottom.case.code}",
              f"worst_cd_pf = {bottom.case.detector * 1e12:g}",
              f"worst_load_pf = {bottom.case.load * 1e12:g}"]
    least = least_gain_margin(results)
    if least is not None:
        lines.append(f"gain_margin_db = {least.margin.gain_margin_db:.3f}")
    return lines


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        results, moved = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                             float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_ILEAK")),
                             float(environment("SIGNOFF_CLOAD")))
    except (LoopError, SpiceError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results, moved)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
