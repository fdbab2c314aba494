"""Stage bench: gain at 1 uA, pump and stray capacitance of node A, reverse charge a cycle and junction bias."""

import bisect
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sculpt.blocks.stage import PORTS

CELL = "sculpt_stage"
PROBED = "sculpt_stage_probed"

# CLOCK AND LOAD
FREQUENCY = 2.5e6
PERIOD = 1 / FREQUENCY
EDGE = 10e-9  # 10 to 90 %, 5 % of the half period
RAMP = EDGE / 0.8  # 0 to 100 %
LOAD = 1e-6
STEP = 0.5e-9  # transient step limit

# SETTLING
WINDOW = 4  # cycles in one mean
CYCLES = (12, 24, 48)  # run lengths, tried in turn until the mean current settles
DRIFT = 0.005 * LOAD  # largest change of the mean current from one window to the next

# GAIN SEARCH
# Loading the kit's models takes ngspice about 4 s, so every level of a batch is simulated in one deck.
FIRST = (0.35, 0.5, 0.65, 0.8, 0.95)  # OUT - IN as fractions of the clock amplitude
WIDEN = 0.15  # of the clock amplitude, between levels added where the first batch misses the load
HIGHEST = 1.2  # of the clock amplitude
CLOSE = (-0.02, -0.01, 0.01, 0.02)  # V, levels around an estimate
RESOLUTION = 0.02  # V, bracket width at which the search stops
BATCHES = 4

TIMEOUT = 900  # s, one ngspice run

# Each probe is a 0 V source in series with one kind of switch, at the terminal named here.
# A positive current is forward: A or B to OUT for the transfer switches, IN to A or B for the input pair.
PROBES = {
    "vsa": ("A", "OUT"),
    "vsb": ("B", "OUT"),
    "vna": ("A", "IN"),
    "vnb": ("B", "IN"),
}

# JUNCTIONS of the stage between two of its nodes, p side first
JUNCTIONS = (
    ("A", "OUT"),  # pocket A to the deep n-well, and the source of MSA
    ("B", "OUT"),
    ("IN", "OUT"),  # pocket IN to the deep n-well
    ("IN", "A"),  # drain of MNA
    ("IN", "B"),
    ("A", "GA"),  # drain of MXNA
    ("B", "GB"),
    ("GA", "HA"),  # drain of MXPA in its n-well
    ("GB", "HB"),
)
NODES = ("IN", "OUT", "A", "B", "HA", "HB", "GA", "GB")

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"could not find|unable to open|unknown subckt|no such vector|too (few|many) parameters|"
                     r"is not a valid|undefined parameter")


class BenchError(Exception):
    pass


class NotSettled(BenchError):
    pass


@dataclass
class Point:
    gain: float  # OUT - IN, V
    current: float  # mean current delivered into OUT, A
    reverse: float  # backward charge a cycle, C
    junctions: dict = field(default_factory=dict)  # largest forward bias of each junction, V


# NETLIST

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell=CELL):
    """Ports and body lines of one subcircuit, with continuation lines joined."""
    lines = _logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise BenchError(f"the subcircuit {cell} has no .ends")
    raise BenchError(f"the netlist has no subcircuit {cell}")


def _net(name):
    """A net's name as the ports spell it; pieces of a net split by resistance extraction count as the net."""
    return re.sub(r"__\w+$", "", name).upper()


def _transistor(line):
    """(name, [d, g, s, b], model) of an nfet or pfet instance, or None."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) != 5 or not re.search(r"[np]fet_\w+$", plain[4], re.I):
        return None
    return words[0], plain[:4], plain[4]


def probed(text):
    """The stage as a subcircuit of its own, with a 0 V probe in series with every transfer and input switch.

    The gates of the transfer switches (GA and GB) become two more ports, so that the bench reads them whatever
    their case or name in the netlist."""
    ports, body = subcircuit(text)
    if [port.upper() for port in ports] != PORTS:
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    found = dict.fromkeys(PROBES, 0)
    gates = {"vsa": [], "vsb": []}
    lines = []
    for line in body:
        device = _transistor(line)
        if device and re.search(r"nfet", device[2], re.I):
            name, (drain, gate, source, bulk), model = device
            for probe, (node, terminal) in PROBES.items():
                if {_net(drain), _net(source)} == {node, terminal}:
                    found[probe] += 1
                    if probe in gates:
                        gates[probe].append(gate)
                    wired = [f"{terminal}_{probe}" if _net(net) == terminal else net for net in (drain, source)]
                    rest = line.split(None, 6)[6] if len(line.split(None, 6)) > 6 else ""
                    line = f"{name} {wired[0]} {gate} {wired[1]} {bulk} {model} {rest}".rstrip()
                    break
        lines.append(line)
    missing = [probe for probe, count in found.items() if not count]
    if missing:
        described = ", ".join(f"{PROBES[probe][0]} to {PROBES[probe][1]}" for probe in missing)
        raise BenchError(f"{CELL} has no nfet_01v8_lvt switch from {described}")

    # GATES of the transfer switches
    named = {}
    for probe, node in (("vsa", "A"), ("vsb", "B")):
        nets = {_net(gate) for gate in gates[probe]}
        if len(nets) != 1:
            raise BenchError(f"the transfer switches from {node} to OUT have the gates {', '.join(sorted(nets))}")
        if nets & set(PORTS):
            raise BenchError(f"the transfer switch from {node} to OUT has its gate on the port {nets.pop()}")
        named[probe] = gates[probe][0]
    if _net(named["vsa"]) == _net(named["vsb"]):
        raise BenchError(f"both transfer switches have their gate on {named['vsa']}")

    for probe, (node, terminal) in PROBES.items():
        inner = f"{terminal}_{probe}"
        lines.append(f"{probe} {inner} {terminal} 0" if terminal == "OUT" else f"{probe} {terminal} {inner} 0")
    return "\n".join([f".subckt {PROBED} {' '.join(ports)} {named['vsa']} {named['vsb']}", *lines, ".ends", ""])


# SIMULATION

def simulate(deck, folder, name, outputs):
    """Run one deck in batch and return the paths of the files it must write."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    if failure := FAILURE.search(log):
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n")[0].strip()
        raise BenchError(f"{name}: ngspice printed '{line}', see {folder / name}.log")
    paths = [folder / output for output in outputs]
    for output in paths:
        if not output.is_file():
            raise BenchError(f"{name}: ngspice wrote no {output.name}")
    return paths


def read_table(path, columns):
    """The columns of a wrdata file with one scale column, each a list of numbers."""
    try:
        text = Path(path).read_text().strip().splitlines()
    except OSError as error:
        raise BenchError(f"{path} can't be read: {error.strerror}") from None
    if len(text) < 2:
        raise BenchError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise BenchError(f"{path} line {number} has not {columns} finite numbers")
        rows.append(row)
    return [list(column) for column in zip(*rows)]


# MEASUREMENTS

def _at(x, xs, ys):
    """Linear interpolation of ys over xs, which rise and may repeat, at x inside their range."""
    index = bisect.bisect_right(xs, x)
    if index == 0:
        return ys[0]
    if index == len(xs) or xs[index] == xs[index - 1]:
        return ys[index - 1]
    share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + share * (ys[index] - ys[index - 1])


def cycle_charges(time, current, period, cycles):
    """The charge of each whole cycle from 0, by the trapezoid rule on the simulator's own points."""
    if len(time) < 2 or len(time) != len(current) or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the time points are not in order")
    if time[0] > 0 or time[-1] < cycles * period * (1 - 1e-9):
        raise BenchError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {cycles} cycles")
    total = [0.0]
    for index in range(1, len(time)):
        total.append(total[-1] + (time[index] - time[index - 1]) * (current[index] + current[index - 1]) / 2)
    edges = [_at(cycle * period, time, total) for cycle in range(cycles + 1)]
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def settled_current(charges, period, window=WINDOW, drift=DRIFT):
    """Mean current of the last window of cycles, if it is within drift of the window before."""
    if len(charges) < 2 * window:
        raise BenchError(f"{len(charges)} cycles are too few for two windows of {window}")
    last = sum(charges[-window:]) / window / period
    before = sum(charges[-2 * window:-window]) / window / period
    if abs(last - before) > drift:
        raise NotSettled(f"the mean current moved {abs(last - before) * 1e9:.3g} nA between the last two windows")
    return last


def backward_charge(time, current, start, stop):
    """The charge carried by the negative part of a piecewise-linear current from start to stop, as a positive value."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    points = [(start, _at(start, time, current)), *zip(time[first:last], current[first:last]),
              (stop, _at(stop, time, current))]
    charge = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if i0 <= 0 and i1 <= 0:
            charge -= (i0 + i1) / 2 * (t1 - t0)

        # A segment that crosses zero keeps the triangle on its negative side.
        elif i0 < 0 or i1 < 0:
            zero = t0 + i0 / (i0 - i1) * (t1 - t0)
            charge -= i0 * (zero - t0) / 2 if i0 < 0 else i1 * (t1 - zero) / 2
    return charge


def reverse_charge(time, probes, period, cycles, window=WINDOW):
    """Backward charge a cycle through every probed switch, over the last window of cycles."""
    start, stop = (cycles - window) * period, cycles * period
    return sum(backward_charge(time, current, start, stop) for current in probes) / window


def junction_name(anode, cathode):
    return f"V({anode}) - V({cathode})"


def forward_bias(time, voltages, period, cycles, window=WINDOW):
    """The largest forward bias of every junction over the last window of cycles, by name."""
    missing = [node for node in NODES if node not in voltages]
    if missing:
        raise BenchError(f"no voltage of {', '.join(missing)}")
    if len(time) < 2 or any(len(voltages[node]) != len(time) for node in NODES):
        raise BenchError("the voltages and the time points differ in length or are empty")
    if not all(math.isfinite(value) for node in NODES for value in voltages[node]):
        raise BenchError("a voltage is not a finite number")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the time points are not in order")
    start, stop = (cycles - window) * period, cycles * period
    if start < time[0] or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")

    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    biases = {}
    for anode, cathode in JUNCTIONS:
        high, low = voltages[anode], voltages[cathode]
        ends = [_at(moment, time, high) - _at(moment, time, low) for moment in (start, stop)]
        inside = [high[index] - low[index] for index in range(first, last)]
        biases[junction_name(anode, cathode)] = max(ends + inside)
    return biases


def worst_junction(biases):
    """(name, bias) of the junction with the largest forward bias; the first listed wins a tie."""
    if not biases:
        raise BenchError("no junction bias was measured")
    name = max(biases, key=biases.get)
    return name, biases[name]


def bracket(points, target=LOAD):
    """The two levels next to each other around the highest crossing of the target current, or None.

    The transfer switch is driven by the next stage's swing, so below its peak the current falls with the gain too.
    Only the highest crossing is stable with a capacitor on OUT, so that is the operating point."""
    ordered = sorted(points, key=lambda point: point.gain)
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if low.current >= target > high.current]
    return pairs[-1] if pairs else None


def interpolate(points, target=LOAD):
    """Gain, reverse charge and junction biases at the target current, linear between the levels around its
    highest crossing."""
    pair = bracket(points, target)
    if not pair or pair[1].gain < max(point.gain for point in points if point.current >= target):
        currents = ", ".join(f"{point.gain:.4f} V {point.current * 1e6:.4g} uA" for point in points)
        raise BenchError(f"no two levels of OUT bracket the highest crossing of {target * 1e6:g} uA ({currents})")
    low, high = pair
    if low.junctions.keys() != high.junctions.keys():
        raise BenchError("the two levels around the load hold different junctions")
    share = (low.current - target) / (low.current - high.current)
    junctions = {name: bias + share * (high.junctions[name] - bias) for name, bias in low.junctions.items()}
    return Point(low.gain + share * (high.gain - low.gain), target, low.reverse + share * (high.reverse - low.reverse),
                 junctions)


def output_resistance(points, target=LOAD):
    """The slope of OUT - IN against the current between the levels around the highest crossing."""
    interpolate(points, target)
    low, high = bracket(points, target)
    return (high.gain - low.gain) / (low.current - high.current)


def next_gains(points, vphi, target=LOAD):
    """The next batch of OUT - IN levels to run, or [] once the highest crossing is bracketed closely."""
    top = max(points, key=lambda point: point.gain)
    if top.current >= target:
        gains = [top.gain + step * WIDEN * vphi for step in (1, 2, 3)]
        gains = [gain for gain in gains if gain <= HIGHEST * vphi]
        if not gains:
            raise BenchError(f"the stage still delivers {top.current * 1e6:.4g} uA with OUT {top.gain:.4f} V above IN")
        return gains
    pair = bracket(points, target)
    if not pair:
        peak = max(points, key=lambda point: point.current)
        raise BenchError(f"the stage delivers less than {target * 1e6:g} uA at every level of OUT tried "
                         f"(at most {peak.current * 1e6:.4g} uA, {peak.gain:.4f} V above IN)")
    low, high = pair
    if high.gain - low.gain <= RESOLUTION + 1e-9:
        return []
    estimate = interpolate(points, target).gain
    done = {round(point.gain, 6) for point in points}
    gains = [estimate + offset for offset in CLOSE]
    return [gain for gain in gains if low.gain < gain < high.gain and round(gain, 6) not in done]


def pump_and_stray(pump_imaginary, node_imaginary, frequency):
    """(C, Cs) from the imaginary parts of the currents into CK1 and into A for 1 V of AC on A."""
    omega = 2 * math.pi * frequency
    pump = pump_imaginary / omega
    node = -node_imaginary / omega
    if not (math.isfinite(pump) and math.isfinite(node)) or pump <= 0:
        raise BenchError(f"the pump capacitance reads {pump:.4g} F")
    if node < pump:
        raise BenchError(f"node A holds {node:.4g} F in all, less than its pump capacitance {pump:.4g} F")
    return pump, node - pump


# DECKS

def transient_deck(header, netlist, probes, vdd, gains, cycles, data):
    """One copy of the two stages for each level of OUT, all on the same clocks."""
    vphi = 2 * vdd
    copies, columns = [], []
    for index, gain in enumerate(gains):
        level = vdd + gain
        following = level + gain
        copies.append(f"""* OUT {gain:.4f} V above IN
vout{index} out{index} 0 {level}
vload{index} dut{index} out{index} 0
xdut{index} in dut{index} a{index} b{index} an{index} bn{index} ck1 ck2 0 ga{index} gb{index} {PROBED}
vnext{index} next{index} 0 {following}
eha{index} ha{index} next{index} ck1 0 1
ehb{index} hb{index} next{index} ck2 0 1
xnext{index} out{index} next{index} an{index} bn{index} ha{index} hb{index} ck1 ck2 0 {CELL}
.ic v(a{index})={vdd} v(b{index})={level} v(an{index})={level} v(bn{index})={following}
""")
        nets = {"IN": "in", "OUT": f"dut{index}", "A": f"a{index}", "B": f"b{index}", "HA": f"an{index}",
                "HB": f"bn{index}", "GA": f"ga{index}", "GB": f"gb{index}"}
        columns += [f"i(vload{index})", *(f"i(v.xdut{index}.{probe})" for probe in PROBES),
                    *(f"v({nets[node]})" for node in NODES)]
    return f"""* {CELL} bench, {len(gains)} levels of OUT for {cycles} cycles
.include "{header}"
.include "{netlist}"
.include "{probes}"

* CLOCKS AND INPUT
vphi phi 0 {vphi}
vck1 ck1 0 pulse(0 {vphi} 0 {RAMP} {RAMP} {PERIOD / 2 - RAMP} {PERIOD})
eck2 ck2 0 phi ck1 1
vin in 0 {vdd}

* STAGES
* Each copy's next stage has its OUT held one gain higher, and its high rails follow the clocks from there.
{chr(10).join(copies)}
* Gear integration, because the trapezoidal rule stopped on "timestep too small" in a run at 0.2 ns steps.
* At 0.5 ns it gives the mean current and reverse charge of 0.2 ns runs within 1 %.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP} {cycles * PERIOD} 0 {STEP}
wrdata {data} {' '.join(columns)}
.endc
.end
"""


def capacitance_deck(header, netlist, vdd, data):
    """Node A driven with 1 V of AC at the bias of each clock phase, every other port held."""
    vphi = 2 * vdd
    low = {"a": vdd, "b": vdd + vphi, "ha": vdd + vphi, "hb": vdd + 2 * vphi, "ck1": 0, "ck2": vphi}
    high = {"a": vdd + vphi, "b": vdd, "ha": vdd + 2 * vphi, "hb": vdd + vphi, "ck1": vphi, "ck2": 0}
    blocks = []
    for phase, levels in (("low", low), ("high", high)):
        blocks.append(f"""* CK1 {phase}
vin_{phase} in_{phase} 0 {vdd}
vout_{phase} out_{phase} 0 {vdd + vphi}
va_{phase} a_{phase} 0 dc {levels['a']} ac 1
vb_{phase} b_{phase} 0 {levels['b']}
vha_{phase} ha_{phase} 0 {levels['ha']}
vhb_{phase} hb_{phase} 0 {levels['hb']}
vck1_{phase} ck1_{phase} 0 {levels['ck1']}
vck2_{phase} ck2_{phase} 0 {levels['ck2']}
x{phase} in_{phase} out_{phase} a_{phase} b_{phase} ha_{phase} hb_{phase} ck1_{phase} ck2_{phase} 0 {CELL}
""")
    return f"""* {CELL} bench, capacitance of node A
.include "{header}"
.include "{netlist}"

{chr(10).join(blocks)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata {data} i(vck1_low) i(va_low) i(vck1_high) i(va_high)
.endc
.end
"""


# RUNS

def run_batch(header, netlist, probes, vdd, gains, folder, batch, log=None):
    """Points at several levels of OUT, run longer until every mean current settles."""
    width = 1 + len(PROBES) + len(NODES)
    for cycles in CYCLES:
        name = f"batch{batch}_{cycles}"
        deck = transient_deck(header, netlist, probes, vdd, gains, cycles, f"{name}.txt")
        (data,) = simulate(deck, folder, name, [f"{name}.txt"])
        time, *columns = read_table(data, 1 + width * len(gains))
        points = []
        try:
            for index, gain in enumerate(gains):
                first = width * index
                current = settled_current(cycle_charges(time, columns[first], PERIOD, cycles), PERIOD)
                probed_currents = columns[first + 1:first + 1 + len(PROBES)]
                voltages = dict(zip(NODES, columns[first + 1 + len(PROBES):first + width]))
                points.append(Point(gain, current, reverse_charge(time, probed_currents, PERIOD, cycles),
                                    forward_bias(time, voltages, PERIOD, cycles)))
        except NotSettled as error:
            if log:
                log(f"OUT - IN = {gain:.4f} V, {cycles} cycles: {error}")
            continue
        if log:
            for point in points:
                name, bias = worst_junction(point.junctions)
                log(f"OUT - IN = {point.gain:.4f} V, {cycles} cycles: {point.current * 1e6:.4f} uA, "
                    f"{point.reverse * 1e12:.5f} pC back a cycle, {bias:.4f} V forward on {name}")
        return points
    raise BenchError(f"OUT - IN = {gain:.4f} V had not settled after {CYCLES[-1]} cycles")


def gain_at_load(header, netlist, probes, vdd, folder, log=None):
    """The point at the load current and the output resistance there, from the levels of OUT around it."""
    vphi = 2 * vdd
    gains = [share * vphi for share in FIRST]
    points = []
    for batch in range(BATCHES):
        points += run_batch(header, netlist, probes, vdd, gains, folder, batch, log)
        gains = next_gains(points, vphi)
        if not gains:
            return interpolate(points), output_resistance(points)
    raise BenchError(f"the levels of OUT did not close in on {LOAD * 1e6:g} uA within {BATCHES} batches")


def capacitance(header, netlist, vdd, folder):
    """(C, Cs) of node A, each the mean of the two clock phases."""
    deck = capacitance_deck(header, netlist, vdd, "capacitance.txt")
    (data,) = simulate(deck, folder, "capacitance", ["capacitance.txt"])
    columns = read_table(data, 9)
    if len(columns[0]) != 1:
        raise BenchError(f"{data} holds {len(columns[0])} frequencies, not one")
    frequency, *values = (column[0] for column in columns)
    low = pump_and_stray(values[1], values[3], frequency)
    high = pump_and_stray(values[5], values[7], frequency)
    return (low[0] + high[0]) / 2, (low[1] + high[1]) / 2


def measure(header, netlist, vdd, folder, log=None):
    """Every figure of the bench, by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probes = folder / "stage_probed.spice"
    probes.write_text(probed(Path(netlist).read_text()))
    pump, stray = capacitance(header, netlist, vdd, folder)
    point, resistance = gain_at_load(header, netlist, probes, vdd, folder, log)
    junction, bias = worst_junction(point.junctions)
    if log:
        log(f"largest forward bias at {LOAD * 1e6:g} uA: {bias:.4f} V on {junction}")
    return {
        "gain_v": point.gain,
        "rout_kohm": resistance / 1e3,
        "c_pf": pump * 1e12,
        "cs_pf": stray * 1e12,
        "cs_ratio": stray / pump,
        "reverse_pc": point.reverse * 1e12,
        "junction_v": bias,
    }


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"sculpt.benches.stage: {', '.join(missing)} not set; run it from signoff", file=sys.stderr)
        return 1
    corner = f"{os.environ['SIGNOFF_CORNER']} at {os.environ['SIGNOFF_TEMP']} C"

    def log(text):
        print(f"{corner}: {text}", file=sys.stderr)

    try:
        figures = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                          os.environ["SIGNOFF_DIR"], log)
    except (BenchError, OSError, ValueError) as error:
        print(f"sculpt.benches.stage: {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
