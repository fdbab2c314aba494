"""Stage bench: gain at 1 uA on ideal six-line clocks, pump and stray capacitance, settling, reverse charge and junctions."""

import argparse
import bisect
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sculpt.blocks.stage import PORTS
from sculpt.spice import BenchError, read_table, simulate

CELL = "sculpt_stage"
PROBED = "sculpt_stage_probed"
LAYOUT = Path("build/gds/sculpt_stage.gds")

# LOAD AND SIMULATION
LOAD = 1e-6
STEP = 0.5e-9  # transient step limit, lowered to a twentieth of the edge
ROUNDING = 1e-5  # share of the run's length by which wrdata's printed last time may fall short of it

# SETTLING
WINDOW = 4  # cycles in one mean
CYCLES = (12, 24, 48)  # run lengths, tried in turn until the mean current settles
DRIFT = 0.005 * LOAD  # largest change of the mean current from one window to the next

# GAIN SEARCH
# Loading the kit's models takes ngspice about 4 s, so every level of a batch is simulated in one deck.
FIRST = (0.4, 0.6, 0.75, 0.9, 1.0)  # OUT - IN as fractions of the pump-line amplitude
WIDEN = 0.1  # of the pump-line amplitude, between levels added where the first batch misses the load
HIGHEST = 1.1  # of the pump-line amplitude
CLOSE = (-0.01, -0.005, 0.005, 0.01)  # V, levels around an estimate
RESOLUTION = 0.01  # V, bracket width at which the search stops
BATCHES = 4

# SETTLING IN TIME CONSTANTS
# A current that decays as exp(-t/tau) falls by exp(-n) in n time constants, so ln(peak/end) over the window counts
# them. A current that ends at or below this share of its peak has settled past the count the bench can resolve.
SETTLED = math.exp(-10)

# Each probe is a 0 V source in series with one kind of switch, at the terminal named here.
# A positive current is forward: A or B to OUT for the transfer switches, IN to A or B for the input pair.
PROBES = {
    "vsa": ("A", "OUT"),
    "vsb": ("B", "OUT"),
    "vna": ("A", "IN"),
    "vnb": ("B", "IN"),
}
LINES = ("CK1", "CK2", "CP1", "CP2", "CW1", "CW2")
CONTROL = ("PA", "PB", "QA", "QB")

# JUNCTIONS of the stage, p side first
JUNCTIONS = (
    ("A", "OUT"),  # pocket A to the deep n-well, and the source of MSA
    ("B", "OUT"),
    ("IN", "OUT"),  # pocket IN to the deep n-well
    ("VSS", "OUT"),  # substrate to the deep n-well
    ("IN", "A"),  # drain of MNA
    ("IN", "B"),
    ("IN", "PA"),  # drain of MRA
    ("IN", "PB"),
    ("IN", "QA"),  # drain of MQA
    ("IN", "QB"),
    ("A", "GA"),  # drain of MXNA
    ("B", "GB"),
    ("GA", "HA"),  # drain of MXPA in its n-well
    ("GB", "HB"),
)
NODES = ("IN", "OUT", "A", "B", "PA", "PB", "QA", "QB", "HA", "HB", "XA", "XB", "GA", "GB")
POCKETS = ("IN", "A", "B")
POCKET_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"

class NotSettled(BenchError):
    pass


@dataclass
class Timing:
    """Ideal six-line clocks. Edges are 10 to 90 %, so a ramp takes edge/0.8 from rail to rail."""
    frequency: float
    edge: float
    overlap: float  # both pump lines fully high
    vin: float
    vb: float

    def __post_init__(self):
        for name in ("frequency", "edge", "overlap", "vin", "vb"):
            value = getattr(self, name)
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BenchError(f"the {name} of the clocks is {value!r}, not a positive number")
        if self.pulse <= 0:
            raise BenchError(f"a {self.edge * 1e9:g} ns edge and a {self.overlap * 1e9:g} ns overlap leave no control "
                             f"pulse in a {self.period / 2 * 1e9:g} ns half period")

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def ramp(self):
        return self.edge / 0.8

    @property
    def margin(self):
        """From a pump line's ramp to the control line's ramp next to it, one edge."""
        return self.edge

    @property
    def delay(self):
        """Start of CP1's rise: CK1 rises, the overlap, CK2 falls and the margin."""
        return 2 * self.ramp + self.overlap + self.margin

    @property
    def pulse(self):
        """The flat top of CP1, which ends its fall one margin before CK2 rises."""
        return self.period / 2 - self.margin - self.ramp - (self.delay + self.ramp)

    @property
    def window(self):
        """(start, end) of the window in the first cycle in which A passes its charge to OUT and B is refilled from IN:
        CP1 rising to CP1 falling."""
        return self.delay, self.delay + self.ramp + self.pulse

    def pulse_of(self, line, level=0.0):
        """The ngspice pulse of one line, lifted by a DC level."""
        half, ramp = self.period / 2, self.ramp
        pump_low = half - 2 * ramp - self.overlap
        shapes = {
            "CK1": (0, self.vin, 0, half + self.overlap),
            "CK2": (self.vin, 0, ramp + self.overlap, pump_low),
            "CP1": (0, self.vb, self.delay, self.pulse),
            "CP2": (0, self.vb, self.delay + half, self.pulse),
            "CW1": (self.vb, 0, self.delay, self.pulse),
            "CW2": (self.vb, 0, self.delay + half, self.pulse),
        }
        first, second, delay, width = shapes[line]
        return f"pulse({first + level:.6g} {second + level:.6g} {delay:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {self.period:.6g})"

    def sources(self):
        return "\n".join(f"v{line.lower()} {line.lower()} 0 {self.pulse_of(line)}" for line in LINES)

    def figures(self):
        return {
            "frequency_mhz": self.frequency / 1e6,
            "edge_ns": self.edge * 1e9,
            "overlap_ns": self.overlap * 1e9,
            "margin_ns": self.margin * 1e9,
            "pulse_ns": self.pulse * 1e9,
        }


@dataclass
class Point:
    gain: float  # OUT - IN, V
    current: float  # mean current delivered into OUT, A
    reverse: float  # backward charge a cycle, C
    junctions: dict = field(default_factory=dict)  # largest forward bias of each junction, V
    swings: dict = field(default_factory=dict)  # highest level of each control node above IN, V
    settling: dict = None  # time constants in the window, transfer and refill, None where a switch idles
    charges: dict = field(default_factory=dict)  # charge each line delivers a cycle, C


# NETLIST

def chain_lines(count, last_drive):
    """Instance lines of `count` stages from in1 to vout on the six lines. Stage k takes its H and X inputs from the
    control nodes of stage k + 1, and the last stage from the four nets of `last_drive`."""
    lines = []
    for stage in range(1, count + 1):
        source = "in1" if stage == 1 else f"out{stage - 1}"
        drain = "vout" if stage == count else f"out{stage}"
        own = " ".join(f"{node}{stage}" for node in ("a", "b", "pa", "pb", "qa", "qb"))
        after = stage + 1
        drive = last_drive if stage == count else f"pa{after} pb{after} qa{after} qb{after}"
        lines.append(f"x{stage} {source} {drain} {own} {drive} {' '.join(line.lower() for line in LINES)} 0 {CELL}")
    return "\n".join(lines)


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


def probed(text, wells=None):
    """The stage as a subcircuit of its own, with a 0 V probe in series with every transfer and input switch.

    The gates of the transfer switches (GA and GB) become two more ports, so that the bench reads them whatever
    their case or name in the netlist. `wells` lines, such as the well diodes, are added inside."""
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
    lines += list(wells or [])
    return "\n".join([f".subckt {PROBED} {' '.join(ports)} {named['vsa']} {named['vsb']}", *lines, ".ends", ""])


# WELLS

def wells_of(path, cell=CELL):
    """Area (um2) and perimeter (um) of each pocket, named by the met1 label on its ring, and of the deep n-well.

    The pockets are the deep n-well less the n-well, which Magic extracts as no device, so the bench adds their
    diodes itself."""
    import klayout.db as db

    from sculpt import tech

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise BenchError(f"{path} has no cell {cell}")

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    deep = region(tech.DNWELL)
    if deep.count() != 1:
        raise BenchError(f"{cell} has {deep.count()} deep n-wells, not one")
    pockets = (deep - region(tech.NWELL)).merged()
    index = layout.find_layer(*tech.LABEL[tech.MET1])
    labels = [] if index is None else [shape.text for shape in top.shapes(index).each() if shape.is_text()]

    scale = layout.dbu
    found = {}
    for polygon in pockets.each():
        names = {text.string for text in labels if polygon.inside(text.trans.disp.to_p())} & set(POCKETS)
        if len(names) != 1:
            raise BenchError(f"a pocket of {cell} holds the labels {sorted(names) or 'none'}, not one of "
                             f"{', '.join(POCKETS)}")
        name = names.pop()
        if name in found:
            raise BenchError(f"{cell} has two pockets labelled {name}")
        found[name] = (polygon.area() * scale ** 2, polygon.perimeter() * scale)
    missing = [name for name in POCKETS if name not in found]
    if missing:
        raise BenchError(f"{cell} has no pocket labelled {', '.join(missing)}")
    well = next(deep.each())
    found["DNW"] = (well.area() * scale ** 2, well.perimeter() * scale)
    return found


def diodes(wells):
    """The kit's pocket to deep n-well and deep n-well to substrate diodes, as lines of the stage's subcircuit."""
    lines = [f"dw_{name.lower()} {name} OUT {POCKET_DIODE} area={area:.4f} pj={perimeter:.4f}"
             for name, (area, perimeter) in wells.items() if name in POCKETS]
    area, perimeter = wells["DNW"]
    lines.append(f"xdw_sub VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area={area:.4f} perim={perimeter:.4f}")
    return lines


def diode_models():
    """Deck lines that load the kit's pocket diode without its series resistance, at the header's corner.

    The kit's sky130_fd_pr__model__parasitic__diode_pw2dn carries rs = 0.9 nohm per unit area, an internal node so
    stiff that every transient of the three stages stopped on "timestep too small" within a few cycles at any reltol
    tried. The kit's noresistor card of the same junction is loaded instead, with its corner multipliers taken from
    the combined models' own parameters, which makes it equal to the combined card but for rs and a breakdown
    voltage of 16 V that the stage never nears."""
    card = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/parasitics" / f"{POCKET_DIODE}.model.spice"
    return "\n".join([
        f".include \"{card}\"",
        ".param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_pw_dnw_cj/0.00038945}",
        ".param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}",
    ])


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


def _check_run(time, columns, start, stop):
    if len(time) < 2 or any(len(column) != len(time) for column in columns):
        raise BenchError("the columns and the time points differ in length or are empty")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the time points are not in order")
    if not all(math.isfinite(value) for column in columns for value in column):
        raise BenchError("a column holds a value that is not a finite number")
    if start < time[0] or time[-1] < stop * (1 - ROUNDING):
        raise BenchError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")


def _inside(time, start, stop):
    """Indices of the time points from start to stop."""
    return range(bisect.bisect_left(time, start), bisect.bisect_right(time, stop))


def cycle_charges(time, current, period, cycles):
    """The charge of each whole cycle from 0, by the trapezoid rule on the simulator's own points."""
    if len(time) < 2 or len(time) != len(current) or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the time points are not in order")
    if time[0] > 0 or time[-1] < cycles * period * (1 - ROUNDING):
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


def signed_charge(time, current, start, stop, sign):
    """The charge carried by the part of a piecewise-linear current of one sign from start to stop, as a positive
    value; sign is +1 for the forward part and -1 for the backward part."""
    if start < time[0] or stop > time[-1] * (1 + ROUNDING) or stop <= start:
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")

    stop = min(stop, time[-1])
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    points = [(start, sign * _at(start, time, current)),
              *((moment, sign * value) for moment, value in zip(time[first:last], current[first:last])),
              (stop, sign * _at(stop, time, current))]
    charge = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if i0 >= 0 and i1 >= 0:
            charge += (i0 + i1) / 2 * (t1 - t0)

        # A segment that crosses zero keeps the triangle on its positive side.
        elif i0 > 0 or i1 > 0:
            zero = t0 + i0 / (i0 - i1) * (t1 - t0)
            charge += i0 * (zero - t0) / 2 if i0 > 0 else i1 * (t1 - zero) / 2
    return charge


def backward_charge(time, current, start, stop):
    return signed_charge(time, current, start, stop, -1)


def reverse_charge(time, probes, period, cycles, window=WINDOW):
    """Backward charge a cycle through every probed switch, over the last window of cycles."""
    start, stop = (cycles - window) * period, cycles * period
    return sum(backward_charge(time, current, start, stop) for current in probes) / window


def line_charges(time, currents, period, cycles, window=WINDOW):
    """The charge each line delivers into the stage a cycle over the last window, its forward part only, because a
    driver pulls a line up from its rail and takes nothing back when it pulls the line down."""
    start, stop = (cycles - window) * period, cycles * period
    return {name: signed_charge(time, current, start, stop, 1) / window for name, current in currents.items()}


def junction_name(anode, cathode):
    return f"V({anode}) - V({cathode})"


def forward_bias(time, voltages, period, cycles, window=WINDOW):
    """The largest forward bias of every junction over the last window of cycles, by name."""
    missing = [node for node in NODES if node not in voltages]
    if missing:
        raise BenchError(f"no voltage of {', '.join(missing)}")
    start, stop = (cycles - window) * period, cycles * period
    _check_run(time, [voltages[node] for node in NODES], start, stop)
    inside = _inside(time, start, stop)
    zero = [0.0] * len(time)
    biases = {}
    for anode, cathode in JUNCTIONS:
        high, low = voltages.get(anode, zero), voltages.get(cathode, zero)
        ends = [_at(moment, time, high) - _at(moment, time, low) for moment in (start, stop)]
        biases[junction_name(anode, cathode)] = max(ends + [high[index] - low[index] for index in inside])
    return biases


def worst_junction(biases):
    """(name, bias) of the junction with the largest forward bias; the first listed wins a tie."""
    if not biases:
        raise BenchError("no junction bias was measured")
    name = max(biases, key=biases.get)
    return name, biases[name]


def control_swings(time, voltages, period, cycles, window=WINDOW):
    """The highest level of each control node above IN over the last window of cycles, by node."""
    missing = [node for node in ("IN",) + CONTROL if node not in voltages]
    if missing:
        raise BenchError(f"no voltage of {', '.join(missing)}")
    start, stop = (cycles - window) * period, cycles * period
    _check_run(time, [voltages[node] for node in ("IN",) + CONTROL], start, stop)
    inside = _inside(time, start, stop)
    return {node: max(voltages[node][index] - voltages["IN"][index] for index in inside) for node in CONTROL}


def time_constants(time, current, start, stop):
    """How many time constants a decaying current spends between its peak inside the window and the window's end,
    ln(peak/end), up to ln(1/SETTLED), or None where it carries no forward current."""
    _check_run(time, [current], start, stop)
    inside = _inside(time, start, stop)
    if not inside:
        raise BenchError(f"no time point inside the window {start:.4g} to {stop:.4g} s")
    peak = max(current[index] for index in inside)
    if peak <= 0:
        return None
    end = _at(stop, time, current)
    return math.log(peak / max(end, peak * SETTLED))


def settling(time, probes, timing, cycles, window=WINDOW):
    """The fewest time constants of the transfer (MSA, MSB) and refill (MNA, MNB) currents in any of their windows
    over the last window of cycles, or None where a switch carries no forward current in one of them. MSA and MNB
    conduct while CP1 is high, MSB and MNA while CP2 is high."""
    missing = [probe for probe in PROBES if probe not in probes]
    if missing:
        raise BenchError(f"no current of the probe {', '.join(missing)}")
    start, stop = timing.window
    half = timing.period / 2
    counts = {"transfer": math.inf, "refill": math.inf}
    for cycle in range(cycles - window, cycles):
        for kind, probe, shift in (("transfer", "vsa", 0), ("transfer", "vsb", half),
                                   ("refill", "vnb", 0), ("refill", "vna", half)):
            offset = cycle * timing.period + shift
            count = time_constants(time, probes[probe], start + offset, stop + offset)
            if count is None:
                return None
            counts[kind] = min(counts[kind], count)
    return counts


def bracket(points, target=LOAD):
    """The two levels next to each other around the highest crossing of the target current, or None.

    Only the highest crossing is stable with a capacitor on OUT, so that is the operating point."""
    ordered = sorted(points, key=lambda point: point.gain)
    pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if low.current >= target > high.current]
    return pairs[-1] if pairs else None


def _between(low, high, share, name):
    first, second = getattr(low, name), getattr(high, name)
    if first.keys() != second.keys():
        raise BenchError(f"the two levels around the load hold different {name}")
    return {key: value + share * (second[key] - value) for key, value in first.items()}


def interpolate(points, target=LOAD):
    """Every figure at the target current, linear between the levels around its highest crossing."""
    pair = bracket(points, target)
    if not pair or pair[1].gain < max(point.gain for point in points if point.current >= target):
        currents = ", ".join(f"{point.gain:.4f} V {point.current * 1e6:.4g} uA" for point in points)
        raise BenchError(f"no two levels of OUT bracket the highest crossing of {target * 1e6:g} uA ({currents})")
    low, high = pair
    share = (low.current - target) / (low.current - high.current)

    # A level above the load may leave a switch idle, so settling is the worse of the two levels that have it.
    counted = [point.settling for point in pair if point.settling is not None]
    if not counted:
        raise BenchError("neither level around the load has current in every transfer and refill window")
    settled = {kind: min(counts[kind] for counts in counted) for kind in counted[0]}
    return Point(low.gain + share * (high.gain - low.gain), target, low.reverse + share * (high.reverse - low.reverse),
                 *(_between(low, high, share, name) for name in ("junctions", "swings")), settled,
                 _between(low, high, share, "charges"))


def output_resistance(points, target=LOAD):
    """The slope of OUT - IN against the current between the levels around the highest crossing."""
    interpolate(points, target)
    low, high = bracket(points, target)
    return (high.gain - low.gain) / (low.current - high.current)


def next_gains(points, amplitude, target=LOAD):
    """The next batch of OUT - IN levels to run, or [] once the highest crossing is bracketed closely."""
    top = max(points, key=lambda point: point.gain)
    if top.current >= target:
        gains = [top.gain + step * WIDEN * amplitude for step in (1, 2, 3)]
        gains = [gain for gain in gains if gain <= HIGHEST * amplitude]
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


def equation_8(vin, pump, stray, frequency, load=LOAD):
    """A stage's gain by equations 8 and 9 of the low start-up paper with pump lines of amplitude vin."""
    return vin * pump / (pump + stray) - load / (2 * (pump + stray) * frequency)


# DECKS

STAGES = ("p", "d", "n")  # the stage before the device under test, the device, the stage after


def _stage_nets(stage, index):
    return {node: f"{stage}{node.lower()}{index}" for node in ("A", "B", "PA", "PB", "QA", "QB")}


def transient_deck(header, netlist, probes, timing, gains, cycles, data):
    """Three stages in series for each level of OUT, all on the same lines; the middle one is measured."""
    vin, vb = timing.vin, timing.vb
    shared = " ".join(line.lower() for line in LINES)
    copies, columns = [], []
    for index, gain in enumerate(gains):
        levels = {stage: vin + step * gain for step, stage in enumerate(STAGES)}  # IN of each stage
        after = vin + 3 * gain
        nets = {stage: _stage_nets(stage, index) for stage in STAGES}
        before, device, following = nets["p"], nets["d"], nets["n"]
        probed_lines = " ".join(f"{line.lower()}_{index}" for line in LINES)

        # Each node starts where it sits as CK1 starts to rise: A refilled to IN, B passed to OUT, the P nodes at IN
        # and the Q nodes high. The operating point alone left a P node 0.6 V below IN, and the forward pocket and
        # drain junctions of the first cycle stopped ngspice on "timestep too small".
        starts = []
        for stage in STAGES:
            level = levels[stage]
            starts += [f"v({nets[stage]['A']})={level:.6g}", f"v({nets[stage]['B']})={level + gain:.6g}",
                       f"v({nets[stage]['PA']})={level:.6g}", f"v({nets[stage]['PB']})={level:.6g}",
                       f"v({nets[stage]['QA']})={level + vb:.6g}", f"v({nets[stage]['QB']})={level + vb:.6g}"]
        copies.append(f"""* OUT {gain:.4f} V above IN
vmid{index} mid{index} 0 {levels['d']}
vout{index} out{index} 0 {levels['n']}
vload{index} dut{index} out{index} 0
vnext{index} next{index} 0 {after}
{chr(10).join(f"vl{line.lower()}_{index} {line.lower()} {line.lower()}_{index} 0" for line in LINES)}
xbefore{index} in mid{index} {' '.join(before.values())} {device['PA']} {device['PB']} {device['QA']} {device['QB']} {shared} 0 {CELL}
xdut{index} mid{index} dut{index} {' '.join(device.values())} {following['PA']} {following['PB']} {following['QA']} {following['QB']} {probed_lines} 0 ga{index} gb{index} {PROBED}
xafter{index} out{index} next{index} {' '.join(following.values())} ha{index} hb{index} xa{index} xb{index} {shared} 0 {CELL}
vha{index} ha{index} 0 {timing.pulse_of("CP1", after)}
vhb{index} hb{index} 0 {timing.pulse_of("CP2", after)}
vxa{index} xa{index} 0 {timing.pulse_of("CW1", after)}
vxb{index} xb{index} 0 {timing.pulse_of("CW2", after)}
.ic {' '.join(starts)}
""")
        node_nets = {"IN": f"mid{index}", "OUT": f"dut{index}", **device,
                     "HA": following["PA"], "HB": following["PB"], "XA": following["QA"], "XB": following["QB"],
                     "GA": f"ga{index}", "GB": f"gb{index}"}
        columns += [f"i(vload{index})", *(f"i(v.xdut{index}.{probe})" for probe in PROBES),
                    *(f"i(vl{line.lower()}_{index})" for line in LINES),
                    *(f"v({node_nets[node]})" for node in NODES)]
    step = min(STEP, timing.edge / 20)
    return f"""* {CELL} bench, {len(gains)} levels of OUT for {cycles} cycles
.include "{header}"
.include "{netlist}"
.include "{probes}"
{diode_models()}

* LINES AND INPUT
{timing.sources()}
vin in 0 {vin}

* STAGES
* The stage after the device has its OUT held one gain higher, and its control inputs follow the lines from there.
* They are pulse sources of their own, because a controlled source on the line stopped ngspice on "timestep too small".
{chr(10).join(copies)}
* Gear integration, because the trapezoidal rule stopped on "timestep too small" in a run at 0.2 ns steps.
* reltol is ten times tighter than the default, as in every recorded run of this bench.
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {cycles * timing.period} 0 {step}
wrdata {data} {' '.join(columns)}
.endc
.end
"""


def capacitance_deck(header, netlist, probes, vin, vb, frequency, data):
    """Node A driven with 1 V of AC at the bias of each pump phase, every other port held."""
    out = vin + vin
    low = {"a": vin, "b": out, "ck1": 0, "ck2": vin}
    high = {"a": out, "b": vin, "ck1": vin, "ck2": 0}
    held = {"pa": vin, "pb": vin, "qa": vin + vb, "qb": vin + vb, "ha": out, "hb": out, "xa": out + vb,
            "xb": out + vb, "cp1": 0, "cp2": 0, "cw1": vb, "cw2": vb}
    blocks = []
    for phase, levels in (("low", low), ("high", high)):
        sources = "\n".join(f"v{net}_{phase} {net}_{phase} 0 {value}" for net, value in held.items())
        blocks.append(f"""* CK1 {phase}
vin_{phase} in_{phase} 0 {vin}
vout_{phase} out_{phase} 0 {out}
va_{phase} a_{phase} 0 dc {levels['a']} ac 1
vb_{phase} b_{phase} 0 {levels['b']}
vck1_{phase} ck1_{phase} 0 {levels['ck1']}
vck2_{phase} ck2_{phase} 0 {levels['ck2']}
{sources}
x{phase} {' '.join(f"{port.lower()}_{phase}" if port != "VSS" else "0" for port in PORTS)} ga_{phase} gb_{phase} {PROBED}
""")
    return f"""* {CELL} bench, capacitance of node A
.include "{header}"
.include "{netlist}"
.include "{probes}"
{diode_models()}

{chr(10).join(blocks)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {frequency} {frequency}
wrdata {data} i(vck1_low) i(va_low) i(vck1_high) i(va_high)
.endc
.end
"""


# RUNS

def _points(time, columns, gains, timing, cycles):
    width = 1 + len(PROBES) + len(LINES) + len(NODES)
    points = []
    for index, gain in enumerate(gains):
        first = width * index
        current = settled_current(cycle_charges(time, columns[first], timing.period, cycles), timing.period)
        probes = dict(zip(PROBES, columns[first + 1:first + 1 + len(PROBES)]))
        lines = dict(zip(LINES, columns[first + 1 + len(PROBES):first + 1 + len(PROBES) + len(LINES)]))
        voltages = dict(zip(NODES, columns[first + 1 + len(PROBES) + len(LINES):first + width]))
        points.append(Point(gain, current, reverse_charge(time, list(probes.values()), timing.period, cycles),
                            forward_bias(time, voltages, timing.period, cycles),
                            control_swings(time, voltages, timing.period, cycles),
                            settling(time, probes, timing, cycles),
                            line_charges(time, lines, timing.period, cycles)))
    return points


def run_batch(header, netlist, probes, timing, gains, folder, batch, log=None):
    """Points at several levels of OUT, run longer until every mean current settles."""
    width = 1 + len(PROBES) + len(LINES) + len(NODES)
    for cycles in CYCLES:
        name = f"batch{batch}_{cycles}"
        deck = transient_deck(header, netlist, probes, timing, gains, cycles, f"{name}.txt")
        (data,) = simulate(deck, folder, name, [f"{name}.txt"])
        time, *columns = read_table(data, 1 + width * len(gains))
        try:
            points = _points(time, columns, gains, timing, cycles)
        except NotSettled as error:
            if log:
                log(f"{cycles} cycles: {error}")
            continue
        if log:
            for point in points:
                name, bias = worst_junction(point.junctions)
                log(f"OUT - IN = {point.gain:.4f} V, {cycles} cycles: {point.current * 1e6:.4f} uA, "
                    f"{point.reverse * 1e12:.5f} pC back a cycle, {bias:.4f} V forward on {name}")
        return points
    raise BenchError(f"the levels {', '.join(f'{gain:.4f}' for gain in gains)} V had not settled after "
                     f"{CYCLES[-1]} cycles")


def gain_at_load(header, netlist, probes, timing, folder, log=None):
    """The point at the load current and the output resistance there, from the levels of OUT around it."""
    gains = [share * timing.vin for share in FIRST]
    points = []
    for batch in range(BATCHES):
        points += run_batch(header, netlist, probes, timing, gains, folder, batch, log)
        gains = next_gains(points, timing.vin)
        if not gains:
            return interpolate(points), output_resistance(points)
    raise BenchError(f"the levels of OUT did not close in on {LOAD * 1e6:g} uA within {BATCHES} batches")


def capacitance(header, netlist, probes, vin, vb, frequency, folder):
    """(C, Cs) of node A, each the mean of the two pump phases, with the pocket diode of A."""
    deck = capacitance_deck(header, netlist, probes, vin, vb, frequency, "capacitance.txt")
    (data,) = simulate(deck, folder, "capacitance", ["capacitance.txt"])
    columns = read_table(data, 9)
    if len(columns[0]) != 1:
        raise BenchError(f"{data} holds {len(columns[0])} frequencies, not one")
    measured, *values = (column[0] for column in columns)
    low = pump_and_stray(values[1], values[3], measured)
    high = pump_and_stray(values[5], values[7], measured)
    return (low[0] + high[0]) / 2, (low[1] + high[1]) / 2


def measure(header, netlist, timing, folder, layout=LAYOUT, log=None):
    """Every figure of the bench, by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wells = wells_of(layout)
    probes = folder / "stage_probed.spice"
    probes.write_text(probed(Path(netlist).read_text(), diodes(wells)))
    pump, stray = capacitance(header, netlist, probes, timing.vin, timing.vb, timing.frequency, folder)
    point, resistance = gain_at_load(header, netlist, probes, timing, folder, log)
    junction, bias = worst_junction(point.junctions)
    budget = equation_8(timing.vin, pump, stray, timing.frequency)
    if log:
        log(f"largest forward bias at {LOAD * 1e6:g} uA: {bias:.4f} V on {junction}")
    figures = {
        "gain_v": point.gain,
        "budget_v": budget,
        "budget_ratio": point.gain / budget,
        "rout_kohm": resistance / 1e3,
        "c_pf": pump * 1e12,
        "cs_pf": stray * 1e12,
        "cs_ratio": stray / pump,
        "reverse_pc": point.reverse * 1e12,
        "junction_v": bias,
        "transfer_tau": point.settling["transfer"],
        "refill_tau": point.settling["refill"],
        "swing_ratio": min(point.swings.values()) / timing.vb,
    }
    figures |= {f"swing_{node.lower()}_v": point.swings[node] for node in CONTROL}
    figures |= {f"charge_{line.lower()}_pc": point.charges[line] * 1e12 for line in LINES}
    figures |= {f"pocket_{name.lower()}_um2": wells[name][0] for name in POCKETS}
    figures["dnwell_um2"] = wells["DNW"][0]
    figures |= timing.figures()
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sculpt.benches.stage", description=__doc__)
    parser.add_argument("--frequency", type=float, required=True, help="Hz")
    parser.add_argument("--edge", type=float, required=True, help="s, 10 to 90 %% of every line")
    parser.add_argument("--overlap", type=float, required=True, help="s, both pump lines fully high")
    parser.add_argument("--layout", default=str(LAYOUT), help="GDS of the stage, for its well diodes")
    options = parser.parse_args(arguments)

    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"sculpt.benches.stage: {', '.join(missing)} not set; run it from signoff", file=sys.stderr)
        return 1
    corner = f"{os.environ['SIGNOFF_CORNER']} at {os.environ['SIGNOFF_TEMP']} C"

    def log(text):
        print(f"{corner}: {text}", file=sys.stderr)

    try:
        vin = float(os.environ["SIGNOFF_VDD"])
        timing = Timing(options.frequency, options.edge, options.overlap, vin, 2 * vin)
        figures = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], timing,
                          os.environ["SIGNOFF_DIR"], options.layout, log)
    except (BenchError, OSError, ValueError) as error:
        print(f"sculpt.benches.stage: {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
