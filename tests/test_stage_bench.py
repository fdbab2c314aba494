import concurrent.futures
import contextlib
import io
import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

from sculpt import spice, tech
from sculpt.benches import stage as bench
from sculpt.benches.stage import DRIFT, LOAD, RESOLUTION, SETTLED, WINDOW, BenchError, NotSettled, Point, Timing
from sculpt.blocks.stage import PORTS, SIZES, TRANSISTORS

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "stage_standin.spice"
SCHEMATIC = ROOT / "xschem" / "sculpt_stage.sch"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
VIN = 0.45
VB = 2 * VIN
PERIOD = 500e-9
SLOW = Timing(2e6, 10e-9, 20e-9, VIN, VB)
FAST = Timing(8e6, 5e-9, 10e-9, VIN, VB)
WORKERS = 2  # ngspice runs at a time

# POCKET DIODE from the kit's card sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor, in F/um2, F/um and V
DIODE = {"cj": 0.00038945e-12, "mj": 0.33982, "pb": 0.58758, "cjsw": 3.743e-16, "mjsw": 0.23357, "php": 0.5348}
TT_AREA_MULT = 0.0003824 / 0.00038945  # sw_pw_dnw_cj at tt over the card's own cj


def pocket_capacitance(area, perimeter, reverse, area_mult=1.0):
    return (DIODE["cj"] * area_mult * area / (1 + reverse / DIODE["pb"]) ** DIODE["mj"]
            + DIODE["cjsw"] * perimeter / (1 + reverse / DIODE["php"]) ** DIODE["mjsw"])


# SYNTHETIC LAYOUTS, boxes in um as (left, bottom, right, top)

def draw_wells(path, deep, pockets, labels, top=bench.CELL, hidden=()):
    """A GDS of deep n-well boxes, n-well everywhere inside them but the pockets, and met1 labels.

    `pockets` holds a list of boxes for each pocket, `labels` (text, x, y) for the top cell and `hidden` the same
    for a child cell."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(top)
    deep_region = db.Region()
    for box in deep:
        deep_region.insert(db.DBox(*box).to_itype(layout.dbu))
    holes = db.Region()
    for boxes in pockets:
        for box in boxes:
            holes.insert(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(layout.layer(*tech.DNWELL)).insert(deep_region)
    cell.shapes(layout.layer(*tech.NWELL)).insert(deep_region - holes)
    label_layer = layout.layer(*tech.LABEL[tech.MET1])
    for text, x, y in labels:
        cell.shapes(label_layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if hidden:
        child = layout.create_cell(f"{top}_child")
        for text, x, y in hidden:
            child.shapes(label_layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


# An L-shaped IN pocket, A and B as plain boxes, and an OUT label on the n-well between them
WELLS = {
    "deep": [(0, 0, 50, 20)],
    "pockets": [[(2, 2, 20, 18), (2, 2, 30, 8)], [(32, 2, 40, 10)], [(42, 2, 48, 18)]],
    "labels": [("IN", 5, 15), ("A", 36, 6), ("B", 45, 10), ("OUT", 31, 15)],
}
WELLS_BY_HAND = {"IN": (348.0, 88.0), "A": (64.0, 32.0), "B": (96.0, 44.0), "DNW": (1000.0, 140.0)}

# The stand-in's pockets A and B are kept small, so that their diodes hardly load the pumped nodes.
STANDIN_WELLS = {
    "deep": [(0, 0, 40, 12)],
    "pockets": [[(2, 2, 18, 10)], [(20, 2, 22, 4)], [(24, 2, 26, 4)]],
    "labels": [("IN", 5, 5), ("A", 21, 3), ("B", 25, 3)],
}
STANDIN_POCKET = (4.0, 8.0)  # area and perimeter of pockets A and B
STANDIN_DEEP = (480.0, 104.0)

# STAND-IN STAGE
# The bench loads the kit's pocket diode card from PDK_ROOT and reads two parameters of the combined models for its
# multipliers. The stand-in header gives those two at the card's own values and the deep n-well diode a stand-in, so
# that no run loads the kit's models.
STANDIN_HEADER = """.temp 27
.param sw_pw_dnw_cj=0.00038945 sw_func_pw_dnw_cj=1
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c area=1 perim=1
cdeep a c {area*1e-15}
.ends
"""
KIT_HEADER = f""".lib "{LIBRARY}" tt
.temp 27
"""
PUMP = 2 * 2e-15 * 20 * 20  # two ideal 20 um units at 2 fF/um2 on each pumped node
CONTROL_P = 2e-15 * 10 * 10
CONTROL_Q = 2e-15 * 8 * 8
SWITCH_ON = 1.0  # ohm, the ideal switch in series with each channel resistor

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def standin_parameters():
    text = STANDIN.read_text()
    words = [word for line in re.findall(r"(?m)^\.param (.*)$", text) for word in line.split()]
    return {name: value for name, value in (word.split("=") for word in words)}


def standin_text(**values):
    """The stand-in netlist with some of its parameters changed."""
    text = STANDIN.read_text()
    settings = standin_parameters()
    unknown = set(values) - set(settings)
    if unknown:
        raise KeyError(f"the stand-in has no parameter {', '.join(sorted(unknown))}")
    settings |= {name: f"{value:.10g}" if isinstance(value, float) else str(value) for name, value in values.items()}
    lines = re.findall(r"(?m)^\.param .*$", text)
    text = text.replace(lines[0], ".param " + " ".join(f"{name}={value}" for name, value in settings.items()), 1)
    for line in lines[1:]:
        text = text.replace(line + "\n", "", 1)
    return text


class Expected:
    """The stand-in's figures by hand.

    Each pumped node is an ideal capacitor that the switches meet only while they conduct, for the same time in every
    phase, so a transfer leaves (1 - es) of the node's excess over OUT and a refill (1 - er) of its deficit under IN.
    The steady state of those two steps gives the charge a transfer carries, and from it the gain at the load."""

    def __init__(self, timing, **values):
        parameters = {name: spice_number(value) for name, value in standin_parameters().items()}
        parameters |= {"vt": timing.vin} | values
        self.timing = timing
        self.parameters = parameters
        vin, vb, period = timing.vin, timing.vb, timing.period

        # CAPACITANCE OF A, the pocket diode taken at the two biases of the capacitance run
        self.pump = PUMP
        self.stray = parameters["cstray"] + (pocket_capacitance(*STANDIN_POCKET, vin)
                                             + pocket_capacitance(*STANDIN_POCKET, 0)) / 2
        self.total = self.pump + self.stray
        self.share = self.pump / self.total

        # SWITCH TIMES: on while the control line is vt above the source on its ramps
        threshold = parameters["vt"] / (parameters["kpa"] * vb)
        self.conducting = timing.pulse + 2 * timing.ramp * (1 - threshold)
        self.span = timing.pulse + timing.ramp * (1 - threshold)  # from switching on to the end of the window
        self.tau_transfer = (parameters["rtransfer"] + SWITCH_ON) * self.total
        self.tau_refill = (parameters["rinput"] + SWITCH_ON) * self.total
        self.es = math.exp(-self.conducting / self.tau_transfer)
        self.er = math.exp(-self.conducting / self.tau_refill)

        # FIGURES
        self.rout = period * (1 - self.es * self.er) / (2 * self.total * (1 - self.es) * (1 - self.er))
        self.gain = vin * self.share - LOAD * self.rout
        self.budget = vin * self.share - LOAD / (2 * self.total * timing.frequency)
        self.junction = LOAD * period / (2 * self.total * (1 - max(self.es, self.er)))
        self.transfer_tau = min(self.span / self.tau_transfer, math.log(1 / SETTLED))
        self.refill_tau = min(self.span / self.tau_refill, math.log(1 / SETTLED))
        self.reverse = parameters["iback"] * (parameters["wback"] + 1e-9)
        self.swings = {node: parameters[f"k{node.lower()}"] * vb for node in bench.CONTROL}
        pump_line = self.pump * (1 - self.share) * vin + self.share * LOAD * period / 2
        self.charges = {"CK1": pump_line, "CK2": pump_line,
                        "CP1": CONTROL_P * (1 - parameters["kpa"]) * vb, "CP2": CONTROL_P * (1 - parameters["kpb"]) * vb,
                        "CW1": CONTROL_Q * (1 - parameters["kqa"]) * vb, "CW2": CONTROL_Q * (1 - parameters["kqb"]) * vb}

    def transfer_for_es(self, es):
        return -self.conducting / math.log(es) / self.total - SWITCH_ON

    def rtransfer_for_gain(self, gain):
        """The transfer resistance that gives this gain at the load."""
        factor = (self.timing.vin * self.share - gain) * 2 * self.total / (LOAD * self.timing.period)
        factor *= 1 - self.er
        return self.transfer_for_es((factor - 1) / (factor - self.er))

    def rtransfer_for_junction(self, bias):
        return self.transfer_for_es(1 - LOAD * self.timing.period / (2 * self.total * bias))

    def resistance_for_count(self, count):
        return self.span / count / self.total - SWITCH_ON


def case(timing=SLOW, job="measure", cycles=None, damage=(), **values):
    return {"timing": (timing.frequency, timing.edge, timing.overlap, timing.vin), "job": job, "cycles": cycles,
            "damage": damage, "values": values}


def run_case(settings):
    """Run one stand-in case in a folder of its own; (figures, error, log lines), figures (C, Cs) for a kit job."""
    timing = Timing(*settings["timing"], 2 * settings["timing"][3])
    values = {"vt": timing.vin, "period": timing.period} | settings["values"]
    text = standin_text(**values)
    for old, new in settings["damage"]:
        if old not in text:
            raise ValueError(f"the stand-in holds no {old!r} to damage")
        text = text.replace(old, new)
    lines = []
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        layout = draw_wells(folder / "wells.gds", **STANDIN_WELLS)
        netlist = folder / "stage.spice"
        header = folder / "header.spice"
        try:
            if settings["job"] == "kit":
                # The kit defines the nfet, pfet and MIM names too, so the stand-in's own go by other names here.
                text = re.sub(r"sky130_fd_pr__(nfet_01v8_lvt|pfet_01v8_lvt|cap_mim_m3_1)\b", r"standin_\1", text)
                netlist.write_text(text)
                header.write_text(KIT_HEADER)
                probes = folder / "probed.spice"
                probes.write_text(bench.probed(text, bench.diodes(bench.wells_of(layout))))
                figures = bench.capacitance(header, netlist, probes, timing.vin, timing.vb, timing.frequency, folder)
            else:
                netlist.write_text(text)
                header.write_text(STANDIN_HEADER)
                with mock.patch.object(bench, "CYCLES", settings["cycles"] or bench.CYCLES):
                    figures = bench.measure(header, netlist, timing, folder / "runs", layout, lines.append)
        except BenchError as error:
            return None, f"{type(error).__name__}: {error}", lines
    return figures, None, lines


# Every stand-in case is started when the class is set up, two at a time, and each test reads its own.
HIGH = Timing(2e6, 10e-9, 20e-9, 0.7, 1.4)  # a higher VIN, for gains near 0.5 V and junctions near 0.3 V
AT_RATIO = Expected(SLOW)
AT_HIGH = Expected(HIGH)
CASES = {
    "known": case(),
    "known_fast": case(FAST, rtransfer=3e3, rinput=1.5e3),
    "gain_below": case(HIGH, rtransfer=AT_HIGH.rtransfer_for_gain(0.499)),
    "gain_above": case(HIGH, rtransfer=AT_HIGH.rtransfer_for_gain(0.501)),
    "cs_below": case(cstray=0.0399 * PUMP - (AT_RATIO.stray - AT_RATIO.parameters["cstray"])),
    "cs_above": case(cstray=0.0401 * PUMP - (AT_RATIO.stray - AT_RATIO.parameters["cstray"])),
    "reverse_below": case(iback=0.0399e-12 / 21e-9),
    "reverse_above": case(iback=0.0401e-12 / 21e-9),
    "junction_below": case(HIGH, rtransfer=AT_HIGH.rtransfer_for_junction(0.297)),
    "junction_above": case(HIGH, rtransfer=AT_HIGH.rtransfer_for_junction(0.303)),
    "budget_below": case(rtransfer=AT_RATIO.rtransfer_for_gain(0.948 * AT_RATIO.budget)),
    "budget_above": case(rtransfer=AT_RATIO.rtransfer_for_gain(0.952 * AT_RATIO.budget)),
    "transfer_slow": case(rtransfer=AT_RATIO.resistance_for_count(2.97), rinput=AT_RATIO.resistance_for_count(3.03)),
    "refill_slow": case(rtransfer=AT_RATIO.resistance_for_count(3.03), rinput=AT_RATIO.resistance_for_count(2.97)),
    "swing_pa_low": case(kpa=0.899, kqb=0.901),
    "swing_qb_low": case(kpa=0.901, kqb=0.899),
    "swing_above": case(kpa=0.901, kqb=0.905),
    "drifting": case(cycles=(8, 12), idrift="1u", tdrift="20u"),
    "drift_ends": case(idrift="1u", tdrift="50n"),
    "garbled": case(damage=[("rchannel channel s {r}", "rchannel channel s {r")]),
    "kit": case(job="kit"),
}


def schematic_netlist(folder):
    return spice.netlist(SCHEMATIC, folder, "stage.spice").read_text()


# SYNTHETIC WAVEFORMS

SETTLES = {"transfer": 5.0, "refill": 5.0}


def point(gain, current, reverse=0.0, junctions=None, swings=None, settling=SETTLES, charges=None):
    return Point(gain, current, reverse, junctions or {}, swings or {}, settling, charges or {})


def clock_current(cycles, high, low):
    """A current at `high` for the first half of every cycle and `low` for the second, with sharp steps."""
    time, current = [], []
    for cycle in range(cycles):
        start = cycle * PERIOD
        time += [start, start + PERIOD / 2, start + PERIOD / 2, start + PERIOD]
        current += [high, high, low, low]
    return time, current


def stage_voltages(cycles, changes=()):
    """Every node of the stage at 1 V on quarter-cycle points, each (node, cycle, offset) moving one node mid-cycle."""
    time = [step * PERIOD / 4 for step in range(4 * cycles + 1)]
    voltages = {node: [1.0] * len(time) for node in bench.NODES}
    for node, cycle, offset in changes:
        voltages[node][4 * cycle + 2] += offset
    return time, voltages


def window_currents(timing, cycles, taus):
    """Probe currents that start at 1 at the opening of each of their windows and decay with the time constant given
    for that probe, or for that probe in one cycle, and are zero outside their windows."""
    start, stop = timing.window
    half = timing.period / 2
    shifts = {"vsa": 0.0, "vnb": 0.0, "vsb": half, "vna": half}
    moments = {step * timing.period / 400 for step in range(400 * cycles + 1)}
    for cycle in range(cycles):
        for shift in set(shifts.values()):
            moments |= {cycle * timing.period + shift + start, cycle * timing.period + shift + stop}
    time = sorted(moment for moment in moments if moment <= cycles * timing.period)
    probes = {}
    for probe, shift in shifts.items():
        column = []
        for moment in time:
            cycle = math.floor((moment - shift - start) / timing.period + 1e-12)
            phase = moment - shift - cycle * timing.period
            tau = taus[probe]
            if isinstance(tau, dict):
                tau = tau.get(cycle, tau["rest"])
            inside = cycle >= 0 and start - 1e-18 <= phase <= stop + 1e-18
            column.append(math.exp(-(phase - start) / tau) if inside and tau else 0.0)
        probes[probe] = column
    return time, probes


def pulse_values(text):
    match = re.fullmatch(r"pulse\(([^)]*)\)", text)
    return [float(word) for word in match[1].split()]


def level(values, moment):
    """The value of an ngspice pulse at one moment."""
    first, second, delay, rise, fall, width, period = values
    if moment < delay:
        return first
    phase = (moment - delay) % period
    if phase < rise:
        return first + (second - first) * phase / rise
    if phase < rise + width:
        return second
    if phase < rise + width + fall:
        return second + (first - second) * (phase - rise - width) / fall
    return first


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)


# CLOCK TIMING

# Hand timelines in ns: first and second level, delay, rise, fall, width and period of each line
TIMELINES = {
    "2 MHz": (SLOW, {"ramp": 12.5, "margin": 10, "delay": 55, "pulse": 160, "window": (55, 227.5)}, {
        "CK1": (0, VIN, 0, 12.5, 12.5, 270, 500),
        "CK2": (VIN, 0, 32.5, 12.5, 12.5, 205, 500),
        "CP1": (0, VB, 55, 12.5, 12.5, 160, 500),
        "CP2": (0, VB, 305, 12.5, 12.5, 160, 500),
        "CW1": (VB, 0, 55, 12.5, 12.5, 160, 500),
        "CW2": (VB, 0, 305, 12.5, 12.5, 160, 500),
    }),
    "8 MHz": (FAST, {"ramp": 6.25, "margin": 5, "delay": 27.5, "pulse": 17.5, "window": (27.5, 51.25)}, {
        "CK1": (0, VIN, 0, 6.25, 6.25, 72.5, 125),
        "CK2": (VIN, 0, 16.25, 6.25, 6.25, 40, 125),
        "CP1": (0, VB, 27.5, 6.25, 6.25, 17.5, 125),
        "CP2": (0, VB, 90, 6.25, 6.25, 17.5, 125),
        "CW1": (VB, 0, 27.5, 6.25, 6.25, 17.5, 125),
        "CW2": (VB, 0, 90, 6.25, 6.25, 17.5, 125),
    }),
}


def in_seconds(values):
    first, second, *times = values
    return [first, second, *(value * 1e-9 for value in times)]


class Clocks(unittest.TestCase):
    def test_edges_overlap_margin_pulse_and_window_against_the_hand_timeline(self):
        for name, (timing, hand, _) in TIMELINES.items():
            with self.subTest(timing=name):
                self.assertAlmostEqual(timing.ramp * 1e9, hand["ramp"], places=9)
                self.assertAlmostEqual(timing.overlap * 1e9, 20 if timing is SLOW else 10, places=9)
                self.assertAlmostEqual(timing.margin * 1e9, hand["margin"], places=9)
                self.assertAlmostEqual(timing.delay * 1e9, hand["delay"], places=9)
                self.assertAlmostEqual(timing.pulse * 1e9, hand["pulse"], places=9)
                for value, want in zip(timing.window, hand["window"]):
                    self.assertAlmostEqual(value * 1e9, want, places=9)

    def test_every_line_has_the_hand_pulse(self):
        for name, (timing, _, lines) in TIMELINES.items():
            for line, hand in lines.items():
                with self.subTest(timing=name, line=line):
                    values = pulse_values(timing.pulse_of(line))
                    for value, want in zip(values, in_seconds(hand), strict=True):
                        self.assertAlmostEqual(value, want, delta=abs(want) * 1e-6 + 1e-18)

    def test_a_level_lifts_both_ends_of_a_pulse_only(self):
        lifted = pulse_values(SLOW.pulse_of("CP1", 1.2))
        plain = pulse_values(SLOW.pulse_of("CP1"))
        self.assertAlmostEqual(lifted[0], 1.2, places=9)
        self.assertAlmostEqual(lifted[1], 1.2 + VB, places=9)
        self.assertEqual(lifted[2:], plain[2:])

    def test_the_sources_drive_the_six_lines(self):
        sources = SLOW.sources().splitlines()
        self.assertEqual([line.split()[:3] for line in sources], [[f"v{name}", name, "0"] for name in
                                                                    ("ck1", "ck2", "cp1", "cp2", "cw1", "cw2")])
        self.assertEqual(sources[2].split(None, 3)[3], SLOW.pulse_of("CP1"))

    def test_the_figures_name_the_timing(self):
        figures = FAST.figures()
        want = {"frequency_mhz": 8, "edge_ns": 5, "overlap_ns": 10, "margin_ns": 5, "pulse_ns": 17.5}
        self.assertEqual(set(figures), set(want))
        for name, value in want.items():
            self.assertAlmostEqual(figures[name], value, places=9)

    def test_the_control_line_nests_inside_the_pump_phases(self):
        for name, (timing, _, _) in TIMELINES.items():
            with self.subTest(timing=name):
                lines = {line: pulse_values(timing.pulse_of(line)) for line in bench.LINES}
                cp1, cw1, ck2 = lines["CP1"], lines["CW1"], lines["CK2"]

                # CW1 starts to rise as CP1 starts to fall, and CP1 is down one edge before CK2 rises.
                self.assertAlmostEqual(cw1[2] + cw1[3] + cw1[5], cp1[2] + cp1[3] + cp1[5], delta=1e-15)
                cp1_down = cp1[2] + cp1[3] + cp1[5] + cp1[4]
                ck2_rises = ck2[2] + ck2[3] + ck2[5]
                self.assertAlmostEqual(ck2_rises - cp1_down, timing.edge, delta=1e-15)
                self.assertAlmostEqual(ck2_rises, timing.period / 2, delta=1e-15)

                # Sampled over two periods
                step = timing.period / 4000
                both_high = 0
                for index in range(8000):
                    moment = index * step
                    value = {line: level(lines[line], moment) for line in bench.LINES}
                    self.assertAlmostEqual(max(value["CK1"], value["CK2"]), timing.vin, delta=1e-12)
                    self.assertAlmostEqual(value["CP1"] + value["CW1"], timing.vb, delta=1e-12)
                    self.assertAlmostEqual(value["CP2"] + value["CW2"], timing.vb, delta=1e-12)
                    self.assertFalse(value["CP1"] > 0 and value["CP2"] > 0)
                    if value["CP1"] > 0:
                        self.assertEqual((value["CK1"], value["CK2"]), (timing.vin, 0))
                    if value["CP2"] > 0:
                        self.assertEqual((value["CK1"], value["CK2"]), (0, timing.vin))
                    both_high += value["CK1"] == value["CK2"] == timing.vin
                self.assertAlmostEqual(both_high * step / 4, timing.overlap, delta=2 * step)

    def test_a_timing_that_leaves_no_pulse_fails(self):
        # At 8 MHz with 5 ns edges the pulse is 27.5 ns less the overlap.
        self.assertAlmostEqual(Timing(8e6, 5e-9, 27.4e-9, VIN, VB).pulse * 1e9, 0.1, places=6)
        for overlap in (27.5e-9 * (1 + 1e-6), 40e-9):
            with self.subTest(overlap=overlap), self.assertRaisesRegex(BenchError, "no control pulse"):
                Timing(8e6, 5e-9, overlap, VIN, VB)
        with self.assertRaises(BenchError):
            Timing(2e6, 10e-9, 180e-9 * (1 + 1e-6), VIN, VB)

    def test_a_missing_or_bad_number_fails(self):
        good = {"frequency": 2e6, "edge": 10e-9, "overlap": 20e-9, "vin": VIN, "vb": VB}
        for name in good:
            for bad in (0, -1.0, math.nan, math.inf, None, "2e6", True):
                with self.subTest(name=name, value=bad), self.assertRaises(BenchError):
                    Timing(**good | {name: bad})


# SETTLING IN TIME CONSTANTS

class TimeConstants(unittest.TestCase):
    def decay(self, tau, stop=400e-9, step=0.1e-9):
        time = [index * step for index in range(round(stop / step) + 1)]
        return time, [math.exp(-moment / tau) for moment in time]

    def test_an_exponential_gives_window_over_tau(self):
        for tau, start, stop in ((40e-9, 10e-9, 130e-9), (25e-9, 0.0, 172.5e-9), (100e-9, 33.33e-9, 333.3e-9)):
            with self.subTest(tau=tau):
                time, current = self.decay(tau)
                count = bench.time_constants(time, current, start, stop)
                self.assertAlmostEqual(count / ((stop - start) / tau), 1.0, delta=0.01)

    def test_a_current_still_high_at_the_end_gives_few(self):
        time, current = self.decay(2e-6)
        self.assertAlmostEqual(bench.time_constants(time, current, 0, 100e-9), 0.05, delta=1e-4)
        self.assertEqual(bench.time_constants(time, [1e-6] * len(time), 0, 100e-9), 0.0)

    def test_a_current_that_ends_at_zero_or_below_counts_as_settled(self):
        time = [index * 1e-9 for index in range(101)]
        for end in (0.0, -0.2e-6):
            with self.subTest(end=end):
                current = [1e-6 + (end - 1e-6) * moment / 100e-9 for moment in time]
                self.assertAlmostEqual(bench.time_constants(time, current, 0, 100e-9), math.log(1 / SETTLED),
                                       places=12)

    def test_an_end_just_above_the_settled_share_is_counted(self):
        time = [0.0, 100e-9]
        count = bench.time_constants(time, [1.0, SETTLED * 1.01], 0, 100e-9)
        self.assertAlmostEqual(count, math.log(1 / SETTLED) - math.log(1.01), places=9)

    def test_a_window_without_forward_current_gives_none(self):
        time = [index * 1e-9 for index in range(101)]
        for current in ([0.0] * 101, [-1e-6] * 101, [-1e-6 + 1e-8 * index for index in range(101)]):
            self.assertIsNone(bench.time_constants(time, current, 0, 100e-9))

    def test_a_peak_before_the_window_is_left_out(self):
        time = [0.0, 10e-9, 20e-9, 50e-9]
        count = bench.time_constants(time, [5.0, 1.0, 1.0, math.exp(-3)], 10e-9, 50e-9)
        self.assertAlmostEqual(count, 3.0, places=9)

    def test_a_window_outside_the_run_or_between_two_points_fails(self):
        time, current = self.decay(40e-9)
        for start, stop in ((-1e-9, 100e-9), (0, 401e-9), (10.01e-9, 10.09e-9)):
            with self.subTest(start=start, stop=stop), self.assertRaises(BenchError):
                bench.time_constants(time, current, start, stop)


class Settling(unittest.TestCase):
    CYCLES = 8
    SPAN = SLOW.window[1] - SLOW.window[0]

    def counts(self, **taus):
        taus = {"vsa": 40e-9, "vsb": 40e-9, "vna": 40e-9, "vnb": 40e-9} | taus
        time, probes = window_currents(SLOW, self.CYCLES, taus)
        return bench.settling(time, probes, SLOW, self.CYCLES)

    def test_equal_switches_give_window_over_tau(self):
        counts = self.counts()
        self.assertEqual(set(counts), {"transfer", "refill"})
        for kind in counts:
            self.assertAlmostEqual(counts[kind], self.SPAN / 40e-9, places=6)

    def test_the_slower_transfer_switch_sets_the_count_in_either_order(self):
        for slow in ("vsa", "vsb"):
            with self.subTest(slow=slow):
                counts = self.counts(**{slow: 60e-9})
                self.assertAlmostEqual(counts["transfer"], self.SPAN / 60e-9, places=6)
                self.assertAlmostEqual(counts["refill"], self.SPAN / 40e-9, places=6)

    def test_the_slower_refill_switch_sets_the_count_in_either_order(self):
        for slow in ("vna", "vnb"):
            with self.subTest(slow=slow):
                counts = self.counts(**{slow: 55e-9})
                self.assertAlmostEqual(counts["refill"], self.SPAN / 55e-9, places=6)
                self.assertAlmostEqual(counts["transfer"], self.SPAN / 40e-9, places=6)

    def test_the_worst_window_of_the_last_cycles_is_taken(self):
        for cycle in range(self.CYCLES - WINDOW, self.CYCLES):
            with self.subTest(cycle=cycle):
                counts = self.counts(vsb={cycle: 50e-9, "rest": 40e-9})
                self.assertAlmostEqual(counts["transfer"], self.SPAN / 50e-9, places=6)

    def test_a_slow_window_before_the_last_cycles_is_left_out(self):
        counts = self.counts(vna={self.CYCLES - WINDOW - 1: 80e-9, "rest": 40e-9})
        self.assertAlmostEqual(counts["refill"], self.SPAN / 40e-9, places=6)

    def test_an_idle_switch_in_one_window_gives_none(self):
        for probe in bench.PROBES:
            with self.subTest(probe=probe):
                self.assertIsNone(self.counts(**{probe: {self.CYCLES - 2: 0, "rest": 40e-9}}))

    def test_a_missing_probe_or_a_short_run_fails(self):
        time, probes = window_currents(SLOW, self.CYCLES, dict.fromkeys(bench.PROBES, 40e-9))
        with self.assertRaises(BenchError):
            bench.settling(time, {name: probes[name] for name in ("vsa", "vsb", "vna")}, SLOW, self.CYCLES)
        with self.assertRaises(BenchError):
            bench.settling(time, probes, SLOW, self.CYCLES + 1)


# INTERPOLATION TO 1 uA

class Interpolation(unittest.TestCase):
    POINTS = [point(0.3, 2e-6, 1e-13), point(0.5, 0.0, 3e-13)]

    def test_midway_on_a_straight_line(self):
        found = bench.interpolate(self.POINTS)
        self.assertAlmostEqual(found.gain, 0.4, places=12)
        self.assertAlmostEqual(found.reverse, 2e-13, places=25)
        self.assertEqual(found.current, LOAD)

    def test_order_of_the_points_does_not_matter(self):
        forward, backward = bench.interpolate(self.POINTS), bench.interpolate(self.POINTS[::-1])
        self.assertEqual((forward.gain, forward.reverse), (backward.gain, backward.reverse))

    def test_the_highest_of_two_crossings_is_taken(self):
        # The current rises with the gain below its peak, as the transfer switch gets more drive.
        points = [point(0.3, 0.5e-6), point(0.4, 1.5e-6), point(0.6, 3e-6), point(0.7, 2e-6), point(0.8, -1e-6)]
        for ordered in (points, points[::-1], points[2:] + points[:2]):
            with self.subTest(first=ordered[0].gain):
                self.assertAlmostEqual(bench.interpolate(ordered).gain, 0.7 + 0.1 / 3, places=12)
                low, high = bench.bracket(ordered)
                self.assertEqual((low.gain, high.gain), (0.7, 0.8))

    def test_no_crossing_has_no_bracket(self):
        self.assertIsNone(bench.bracket([point(0.3, 0.5e-6), point(0.5, 0.9e-6)]))

    def test_a_point_exactly_at_the_load_is_the_answer(self):
        found = bench.interpolate([point(0.3, 2e-6), point(0.42, LOAD), point(0.5, 0.0)])
        self.assertAlmostEqual(found.gain, 0.42, places=12)

    def test_highest_level_just_above_the_load_is_not_bracketed(self):
        with self.assertRaises(BenchError):
            bench.interpolate([point(0.3, 2e-6), point(0.5, LOAD * 1.0001)])

    def test_highest_level_just_below_the_load_is_bracketed(self):
        found = bench.interpolate([point(0.3, 2e-6), point(0.5, LOAD * 0.9999)])
        self.assertLess(found.gain, 0.5)
        self.assertGreater(found.gain, 0.4999)

    def test_output_resistance_is_the_slope_across_the_crossing(self):
        points = [point(0.1, 5e-6), point(0.3, 2e-6), point(0.5, 0.0)]
        self.assertAlmostEqual(bench.output_resistance(points) / 100e3, 1.0, places=9)
        self.assertAlmostEqual(bench.output_resistance(points[::-1]) / 100e3, 1.0, places=9)

    def test_every_level_below_the_load_fails(self):
        with self.assertRaises(BenchError):
            bench.interpolate([point(0.3, 0.5e-6), point(0.5, 0.9e-6)])

    def test_junctions_swings_and_charges_follow_the_gain(self):
        low = point(0.3, 2e-6, junctions={"V(A) - V(OUT)": 0.5, "V(IN) - V(A)": 0.1}, swings={"PA": 0.8},
                    charges={"CK1": 1e-12})
        high = point(0.5, 0.0, junctions={"V(A) - V(OUT)": 0.3, "V(IN) - V(A)": 0.2}, swings={"PA": 0.9},
                     charges={"CK1": 2e-12})
        for ordered in ([low, high], [high, low]):
            with self.subTest(first=ordered[0].gain):
                found = bench.interpolate(ordered)
                self.assertAlmostEqual(found.junctions["V(A) - V(OUT)"], 0.4, places=12)
                self.assertAlmostEqual(found.junctions["V(IN) - V(A)"], 0.15, places=12)
                self.assertAlmostEqual(found.swings["PA"], 0.85, places=12)
                self.assertAlmostEqual(found.charges["CK1"], 1.5e-12, places=24)

    def test_levels_with_different_junctions_fail(self):
        with self.assertRaises(BenchError):
            bench.interpolate([point(0.3, 2e-6, junctions={"V(A) - V(OUT)": 0.5}),
                               point(0.5, 0.0, junctions={"V(B) - V(OUT)": 0.3})])

    def test_settling_is_the_worse_of_the_two_levels_in_either_order(self):
        low = point(0.3, 2e-6, settling={"transfer": 4.0, "refill": 6.0})
        high = point(0.5, 0.0, settling={"transfer": 5.0, "refill": 3.0})
        for ordered in ([low, high], [high, low]):
            with self.subTest(first=ordered[0].gain):
                self.assertEqual(bench.interpolate(ordered).settling, {"transfer": 4.0, "refill": 3.0})

    def test_a_level_with_an_idle_switch_leaves_settling_to_the_other(self):
        for idle in (0, 1):
            with self.subTest(idle=idle):
                points = [point(0.3, 2e-6, settling={"transfer": 4.0, "refill": 6.0}),
                          point(0.5, 0.0, settling={"transfer": 5.0, "refill": 3.0})]
                points[idle] = point(points[idle].gain, points[idle].current, settling=None)
                self.assertEqual(bench.interpolate(points).settling, points[1 - idle].settling)

    def test_both_levels_with_an_idle_switch_fail(self):
        with self.assertRaises(BenchError):
            bench.interpolate([point(0.3, 2e-6, settling=None), point(0.5, 0.0, settling=None)])

    def test_a_level_outside_the_pair_does_not_count_for_settling(self):
        points = [point(0.1, 5e-6, settling={"transfer": 0.5, "refill": 0.5}), *self.POINTS]
        self.assertEqual(bench.interpolate(points).settling, SETTLES)


class Search(unittest.TestCase):
    def test_a_stage_that_delivers_at_the_top_level_is_run_higher(self):
        gains = bench.next_gains([point(0.3, 3e-6), point(0.4, 1.2e-6)], VIN)
        self.assertTrue(gains and min(gains) > 0.4 and max(gains) <= bench.HIGHEST * VIN)

    def test_the_search_stops_at_its_highest_level(self):
        with self.assertRaises(BenchError):
            bench.next_gains([point(0.3, 3e-6), point(bench.HIGHEST * VIN, 1.2e-6)], VIN)

    def test_a_stage_that_never_delivers_the_load_fails(self):
        with self.assertRaises(BenchError):
            bench.next_gains([point(0.2, 0.2e-6), point(0.3, 0.9e-6), point(0.4, -1e-6)], VIN)

    def test_a_bracket_of_the_resolution_ends_the_search(self):
        self.assertEqual(bench.next_gains([point(0.3, 1.1e-6), point(0.3 + RESOLUTION, 0.9e-6)], VIN), [])

    def test_a_bracket_just_wider_is_narrowed_inside_it(self):
        wide = RESOLUTION * 1.01
        gains = bench.next_gains([point(0.3, 1.1e-6), point(0.3 + wide, 0.9e-6)], VIN)
        self.assertTrue(gains)
        self.assertTrue(all(0.3 < gain < 0.3 + wide for gain in gains))


# MEAN CURRENT AND DRIFT

class MeanCurrent(unittest.TestCase):
    def test_a_square_current_has_its_mean(self):
        time, current = clock_current(8, 2e-6, 0.0)
        charges = bench.cycle_charges(time, current, PERIOD, 8)
        for charge in charges:
            self.assertAlmostEqual(charge / (LOAD * PERIOD), 1.0, places=9)
        self.assertAlmostEqual(bench.settled_current(charges, PERIOD) / LOAD, 1.0, places=9)

    def test_a_run_just_short_of_its_cycles_fails(self):
        time, current = clock_current(8, 2e-6, 0.0)
        with self.assertRaises(BenchError):
            bench.cycle_charges([moment * (1 - 2 * bench.ROUNDING) for moment in time], current, PERIOD, 8)
        self.assertEqual(len(bench.cycle_charges(time, current, PERIOD, 8)), 8)

        # wrdata prints the last time to a few digits, which may leave it a little short of the run.
        rounded = [moment * (1 - bench.ROUNDING / 2) for moment in time]
        self.assertEqual(len(bench.cycle_charges(rounded, current, PERIOD, 8)), 8)

    def test_time_out_of_order_fails(self):
        time, current = clock_current(8, 2e-6, 0.0)
        time[5], time[8] = time[8], time[5]
        with self.assertRaises(BenchError):
            bench.cycle_charges(time, current, PERIOD, 8)

    def drifting(self, step):
        """Eight cycles whose last four carry `step` more current than the four before."""
        return [LOAD * PERIOD] * 4 + [(LOAD + step) * PERIOD] * 4

    def test_drift_just_inside_the_limit_passes(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                self.assertAlmostEqual(bench.settled_current(self.drifting(sign * DRIFT * 0.99), PERIOD),
                                       LOAD + sign * DRIFT * 0.99, places=15)

    def test_drift_just_past_the_limit_fails_either_way(self):
        for sign in (1, -1):
            with self.subTest(sign=sign), self.assertRaises(NotSettled):
                bench.settled_current(self.drifting(sign * DRIFT * 1.01), PERIOD)

    def test_too_few_cycles_for_two_windows_fail(self):
        with self.assertRaises(BenchError):
            bench.settled_current([LOAD * PERIOD] * (2 * WINDOW - 1), PERIOD)


# CHARGE OF ONE SIGN

class Charge(unittest.TestCase):
    def test_a_crossing_segment_keeps_only_its_triangle_of_each_sign(self):
        self.assertAlmostEqual(bench.backward_charge([0, 1, 2], [1.0, -1.0, -1.0], 0, 2), 0.25 + 1.0, places=12)
        self.assertAlmostEqual(bench.backward_charge([0, 1, 2], [-1.0, 1.0, 1.0], 0, 2), 0.25, places=12)
        self.assertAlmostEqual(bench.signed_charge([0, 1, 2], [1.0, -1.0, -1.0], 0, 2, 1), 0.25, places=12)
        self.assertAlmostEqual(bench.signed_charge([0, 1, 2], [-1.0, 1.0, 1.0], 0, 2, 1), 0.25 + 1.0, places=12)

    def test_an_uneven_crossing_splits_at_its_zero(self):
        # From 3 to -1 over 4 s, zero at 3 s: 4.5 forward and 0.5 backward.
        self.assertAlmostEqual(bench.signed_charge([0, 4], [3.0, -1.0], 0, 4, 1), 4.5, places=12)
        self.assertAlmostEqual(bench.backward_charge([0, 4], [3.0, -1.0], 0, 4), 0.5, places=12)

    def test_forward_current_carries_no_backward_charge(self):
        self.assertEqual(bench.backward_charge([0, 1, 2], [0.0, 2.0, 1.0], 0, 2), 0.0)
        self.assertEqual(bench.signed_charge([0, 1, 2], [0.0, -2.0, -1.0], 0, 2, 1), 0.0)

    def test_a_window_inside_the_run_is_cut_at_its_ends(self):
        self.assertAlmostEqual(bench.backward_charge([0, 4], [-1.0, -1.0], 1, 3), 2.0, places=12)
        self.assertAlmostEqual(bench.signed_charge([0, 4], [0.0, 4.0], 1, 3, 1), 4.0, places=12)

    def test_both_signs_add_to_the_whole_area(self):
        time = [PERIOD * step / 1000 for step in range(1001)]
        current = [math.sin(2 * math.pi * moment / PERIOD) + 0.3 for moment in time]
        total = sum((abs(a) + abs(b)) / 2 * (later - earlier)
                    for earlier, later, a, b in zip(time, time[1:], current, current[1:]))
        both = bench.backward_charge(time, current, 0, PERIOD) + bench.signed_charge(time, current, 0, PERIOD, 1)
        self.assertAlmostEqual(both / total, 1.0, delta=1e-4)

    def test_a_window_past_the_run_or_empty_fails(self):
        for start, stop in ((0, 1 + 2 * bench.ROUNDING), (-0.1, 1), (0.5, 0.5), (0.6, 0.4)):
            with self.subTest(start=start, stop=stop), self.assertRaises(BenchError):
                bench.signed_charge([0, 1], [-1.0, -1.0], start, stop, 1)

    def test_a_window_a_rounding_past_the_run_stops_at_its_end(self):
        charge = bench.signed_charge([0, 1], [-1.0, -1.0], 0, 1 + bench.ROUNDING / 2, -1)
        self.assertAlmostEqual(charge, 1.0, places=12)

    def test_reverse_charge_adds_probes_and_divides_by_the_window(self):
        time, forward = clock_current(8, 3e-6, -1e-6)
        _, backward = clock_current(8, -2e-6, 0.0)
        charge = bench.reverse_charge(time, [forward, backward], PERIOD, 8)
        self.assertAlmostEqual(charge / ((1e-6 + 2e-6) * PERIOD / 2), 1.0, places=6)

    def test_line_charges_keep_the_forward_part_of_the_last_window(self):
        time, pump = clock_current(8, 3e-6, -1e-6)
        _, control = clock_current(8, -2e-6, 0.5e-6)
        pump[4 * (8 - WINDOW) - 2] = 100e-6  # a spike in the cycle before the window
        charges = bench.line_charges(time, {"CK1": pump, "CP1": control}, PERIOD, 8)
        self.assertAlmostEqual(charges["CK1"] / (3e-6 * PERIOD / 2), 1.0, places=9)
        self.assertAlmostEqual(charges["CP1"] / (0.5e-6 * PERIOD / 2), 1.0, places=9)
        self.assertEqual(set(charges), {"CK1", "CP1"})


# JUNCTION BIAS

class JunctionBias(unittest.TestCase):
    CYCLES = 8

    def biases(self, *changes):
        time, voltages = stage_voltages(self.CYCLES, changes)
        return bench.forward_bias(time, voltages, PERIOD, self.CYCLES)

    def test_equal_nodes_give_zero_on_every_junction(self):
        biases = self.biases()
        self.assertEqual(set(biases), {f"V({anode}) - V({cathode})" for anode, cathode in bench.JUNCTIONS})
        self.assertTrue(all(bias == 0 for name, bias in biases.items() if "VSS" not in name))
        self.assertEqual(biases["V(VSS) - V(OUT)"], -1.0)

    def test_each_junction_is_forward_with_its_p_side_high(self):
        for anode, cathode in bench.JUNCTIONS:
            if anode == "VSS":
                continue
            name = f"V({anode}) - V({cathode})"
            with self.subTest(junction=name):
                self.assertAlmostEqual(self.biases((anode, 6, 0.1))[name], 0.1, places=12)
                self.assertAlmostEqual(self.biases((cathode, 6, -0.1))[name], 0.1, places=12)
                self.assertEqual(self.biases((cathode, 6, 0.1))[name], 0.0)

    def test_the_substrate_junction_counts_out_against_ground(self):
        self.assertAlmostEqual(self.biases(("OUT", 6, -1.2))["V(VSS) - V(OUT)"], 0.2, places=12)

    def test_the_worst_junction_is_picked_in_either_order(self):
        for ha, hb in ((0.25, 0.2), (0.2, 0.25)):
            with self.subTest(ha=ha, hb=hb):
                name, bias = bench.worst_junction(self.biases(("HA", 6, -ha), ("HB", 7, -hb)))
                self.assertEqual(name, "V(GA) - V(HA)" if ha > hb else "V(GB) - V(HB)")
                self.assertAlmostEqual(bias, max(ha, hb), places=12)

    def test_a_tie_goes_to_the_first_junction_listed(self):
        self.assertEqual(bench.worst_junction({"V(A) - V(OUT)": 0.2, "V(B) - V(OUT)": 0.2}), ("V(A) - V(OUT)", 0.2))
        self.assertEqual(bench.worst_junction({"V(B) - V(OUT)": 0.2, "V(A) - V(OUT)": 0.2}), ("V(B) - V(OUT)", 0.2))

    def test_the_higher_peak_of_a_junction_is_taken_in_either_order(self):
        for first, second in ((0.1, 0.2), (0.2, 0.1)):
            with self.subTest(first=first):
                biases = self.biases(("OUT", 5, -first), ("OUT", 7, -second))
                self.assertAlmostEqual(biases["V(A) - V(OUT)"], 0.2, places=12)

    def test_bias_just_each_side_of_the_row(self):
        for bias, above in ((0.2999, False), (0.3001, True)):
            with self.subTest(bias=bias):
                self.assertEqual(bench.worst_junction(self.biases(("OUT", 6, -bias)))[1] > 0.3, above)

    def test_a_peak_before_the_settled_cycles_is_left_out(self):
        biases = self.biases(("OUT", self.CYCLES - WINDOW - 1, -0.5), ("OUT", 6, -0.1))
        self.assertAlmostEqual(max(biases.values()), 0.1, places=12)

    def test_a_missing_node_fails(self):
        for node in bench.NODES:
            with self.subTest(node=node), self.assertRaises(BenchError):
                time, voltages = stage_voltages(self.CYCLES)
                del voltages[node]
                bench.forward_bias(time, voltages, PERIOD, self.CYCLES)

    def test_garbled_or_empty_columns_fail(self):
        def short(time, voltages):
            voltages["GA"].pop()

        def not_a_number(time, voltages):
            voltages["GB"][9] = math.nan

        def empty(time, voltages):
            time.clear()
            for column in voltages.values():
                column.clear()

        def out_of_order(time, voltages):
            time[9], time[10] = time[10], time[9]

        def cut_short(time, voltages):
            time[-1] *= 1 - 2 * bench.ROUNDING

        for damage in (short, not_a_number, empty, out_of_order, cut_short):
            with self.subTest(damage=damage.__name__), self.assertRaises(BenchError):
                time, voltages = stage_voltages(self.CYCLES)
                damage(time, voltages)
                bench.forward_bias(time, voltages, PERIOD, self.CYCLES)

    def test_no_junction_has_no_worst(self):
        with self.assertRaises(BenchError):
            bench.worst_junction({})


# CONTROL SWINGS

class ControlSwings(unittest.TestCase):
    CYCLES = 8

    def swings(self, *changes):
        time, voltages = stage_voltages(self.CYCLES, changes)
        return bench.control_swings(time, voltages, PERIOD, self.CYCLES)

    def test_each_control_node_reads_its_own_peak_above_in(self):
        swings = self.swings(("PA", 5, 0.8), ("PB", 6, 0.85), ("QA", 6, 0.9), ("QB", 7, 0.95))
        self.assertEqual(set(swings), set(bench.CONTROL))
        for node, want in zip(bench.CONTROL, (0.8, 0.85, 0.9, 0.95)):
            self.assertAlmostEqual(swings[node], want, places=12)

    def test_the_swing_is_taken_against_in_at_the_same_moment(self):
        swings = self.swings(("PA", 6, 0.8), ("IN", 6, -0.1), ("QA", 7, 0.8), ("IN", 5, 0.1))
        self.assertAlmostEqual(swings["PA"], 0.9, places=12)
        self.assertAlmostEqual(swings["QA"], 0.8, places=12)
        self.assertAlmostEqual(swings["PB"], 0.1, places=12)

    def test_a_peak_before_the_settled_cycles_is_left_out(self):
        swings = self.swings(("PB", self.CYCLES - WINDOW - 1, 1.5), ("PB", 6, 0.9))
        self.assertAlmostEqual(swings["PB"], 0.9, places=12)

    def test_a_missing_or_garbled_node_fails(self):
        for node in ("IN", *bench.CONTROL):
            with self.subTest(node=node), self.assertRaises(BenchError):
                time, voltages = stage_voltages(self.CYCLES)
                del voltages[node]
                bench.control_swings(time, voltages, PERIOD, self.CYCLES)
        time, voltages = stage_voltages(self.CYCLES)
        voltages["QB"][10] = math.inf
        with self.assertRaises(BenchError):
            bench.control_swings(time, voltages, PERIOD, self.CYCLES)


# CAPACITANCE ARITHMETIC

class Capacitance(unittest.TestCase):
    OMEGA = 2 * math.pi * 2.5e6

    def test_pump_and_stray_from_the_two_currents(self):
        pump, stray = bench.pump_and_stray(self.OMEGA * 2e-12, -self.OMEGA * 2.08e-12, 2.5e6)
        self.assertAlmostEqual(pump * 1e12, 2.0, places=9)
        self.assertAlmostEqual(stray * 1e12, 0.08, places=9)

    def test_no_stray_is_zero(self):
        self.assertEqual(bench.pump_and_stray(self.OMEGA * 2e-12, -self.OMEGA * 2e-12, 2.5e6)[1], 0.0)

    def test_a_node_just_below_its_pump_capacitance_fails(self):
        with self.assertRaises(BenchError):
            bench.pump_and_stray(self.OMEGA * 2e-12, -self.OMEGA * 2e-12 * (1 - 1e-9), 2.5e6)

    def test_no_pump_current_fails(self):
        for pump in (0.0, -self.OMEGA * 1e-12, float("nan")):
            with self.subTest(pump=pump), self.assertRaises(BenchError):
                bench.pump_and_stray(pump, -self.OMEGA * 2e-12, 2.5e6)

    def test_equation_8_against_the_hand_value(self):
        # 0.45 V · 2.5/2.6 less 1 uA/(2 · 2.6 pF · 2 MHz): 0.4326923 - 0.0961538
        self.assertAlmostEqual(bench.equation_8(0.45, 2.5e-12, 0.1e-12, 2e6), 0.3365385, places=6)
        self.assertAlmostEqual(bench.equation_8(0.45, 2.5e-12, 0.1e-12, 2e6, load=2e-6), 0.2403846, places=6)


# NETLIST

class Netlist(Folder):
    def test_every_switch_gets_its_probe_in_either_terminal_order(self):
        text = bench.probed(STANDIN.read_text())
        for probe in bench.PROBES:
            self.assertEqual(len(re.findall(rf"(?im)^{probe} ", text)), 1)
        self.assertRegex(text, r"(?m)^XMSB B GB OUT_vsb B ")
        self.assertRegex(text, r"(?m)^XMNA A PB IN_vna IN ")
        self.assertRegex(text, r"(?m)^vsa OUT_vsa OUT 0$")
        self.assertRegex(text, r"(?m)^vna IN IN_vna 0$")
        swapped = bench.probed(STANDIN.read_text().replace("XMSB B GB OUT B", "XMSB OUT GB B B"))
        self.assertRegex(swapped, r"(?m)^XMSB OUT_vsb GB B B ")

    def test_the_rest_of_a_switch_line_is_kept(self):
        text = bench.probed(STANDIN.read_text())
        self.assertRegex(text, r"(?m)^XMSA A GA OUT_vsa A sky130_fd_pr__nfet_01v8_lvt L=0\.35 W=3\.5 nf=1 "
                               r"r=\{rtransfer\} iback=\{iback\}$")
        self.assertRegex(text, r"(?m)^XMSB B GB OUT_vsb B sky130_fd_pr__nfet_01v8_lvt L=0\.35 W=3\.5 nf=1 "
                               r"r=\{rtransfer\}$")

    def test_the_transfer_gates_become_ports_as_spelled(self):
        ports = rf"(?m)^\.subckt sculpt_stage_probed {' '.join(PORTS)} {{}} {{}}$"
        self.assertRegex(bench.probed(STANDIN.read_text()), ports.format("GA", "GB"))
        extracted = re.sub(r"\bG([AB])\b", lambda match: "g" + match[1].lower(), STANDIN.read_text())
        self.assertRegex(bench.probed(extracted), ports.format("ga", "gb"))

    def test_nets_split_by_extraction_count_as_the_net(self):
        text = STANDIN.read_text().replace("XMSA A GA OUT A", "XMSA A__2 GA OUT__1 A")
        self.assertRegex(bench.probed(text), r"(?m)^XMSA A__2 GA OUT_vsa A ")

    def test_two_fingers_share_one_probe(self):
        finger = "XMSA2 A GA OUT A sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3.5 nf=1 r={rtransfer}\n"
        text = bench.probed(STANDIN.read_text().replace("XMSB B GB", finger + "XMSB B GB"))
        self.assertRegex(text, r"(?m)^XMSA2 A GA OUT_vsa A ")
        self.assertEqual(len(re.findall(r"(?m)^vsa ", text)), 1)

    def test_fingers_with_different_gates_fail(self):
        finger = "XMSA2 A GX OUT A sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3.5 nf=1\n"
        with self.assertRaisesRegex(BenchError, "gates"):
            bench.probed(STANDIN.read_text().replace("XMSB B GB", finger + "XMSB B GB"))

    def test_a_transfer_gate_on_a_port_fails(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("XMSA A GA OUT A", "XMSA A HA OUT A"))

    def test_both_transfer_gates_on_one_net_fail(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("XMSB B GB OUT B", "XMSB B GA OUT B"))

    def test_a_missing_subcircuit_or_end_fails(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("sculpt_stage", "other_stage"))
        cut = STANDIN.read_text()
        cut = cut[:cut.rindex(".ends")]
        with self.assertRaisesRegex(BenchError, ".ends"):
            bench.probed(cut)

    def test_wrong_ports_fail(self):
        old = "IN OUT A B HA HB CK1 CK2 VSS"
        line = f".subckt sculpt_stage {' '.join(PORTS)}"
        for ports in ("OUT IN " + " ".join(PORTS[2:]), old, " ".join(PORTS[:-1]), " ".join(PORTS) + " GA"):
            with self.subTest(ports=ports), self.assertRaises(BenchError):
                bench.probed(STANDIN.read_text().replace(line, f".subckt sculpt_stage {ports}"))

    def test_each_missing_switch_fails(self):
        for device in ("XMSA", "XMSB", "XMNA", "XMNB"):
            with self.subTest(device=device), self.assertRaises(BenchError):
                text = re.sub(rf"(?m)^{device} .*\n(\+.*\n)*", "", STANDIN.read_text())
                bench.probed(text)

    def test_a_pfet_is_no_switch(self):
        text = STANDIN.read_text().replace("XMSA A GA OUT A sky130_fd_pr__nfet_01v8_lvt",
                                           "XMSA A GA OUT A sky130_fd_pr__pfet_01v8_lvt")
        with self.assertRaises(BenchError):
            bench.probed(text)

    def test_the_well_lines_go_inside_the_subcircuit(self):
        wells = {"IN": (10.0, 14.0), "A": (4.0, 8.0), "B": (5.5, 9.5), "DNW": (100.0, 40.0)}
        lines = bench.diodes(wells)
        self.assertEqual(lines, [
            f"dw_in IN OUT {bench.POCKET_DIODE} area=10.0000 pj=14.0000",
            f"dw_a A OUT {bench.POCKET_DIODE} area=4.0000 pj=8.0000",
            f"dw_b B OUT {bench.POCKET_DIODE} area=5.5000 pj=9.5000",
            "xdw_sub VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=100.0000 perim=40.0000",
        ])
        text = bench.probed(STANDIN.read_text(), lines)
        self.assertTrue(text.endswith("\n".join(lines) + "\n.ends\n"))

    def test_the_diode_card_comes_from_the_kit(self):
        models = bench.diode_models()
        card = Path(re.search(r'(?m)^\.include "(.*)"$', models)[1])
        self.assertEqual(card, PDK_ROOT / "sky130A/libs.tech/ngspice/parasitics" / f"{bench.POCKET_DIODE}.model.spice")
        self.assertTrue(card.is_file(), card)
        self.assertIn(f".model {bench.POCKET_DIODE} d", card.read_text())
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(self.folder)}):
            self.assertIn(f'.include "{self.folder}/sky130A/', bench.diode_models())

    def test_the_schematic_netlist_gets_its_probes(self):
        text = bench.probed(schematic_netlist(self.folder))
        for probe in bench.PROBES:
            self.assertEqual(len(re.findall(rf"(?m)^{probe} ", text)), 1)
        self.assertRegex(text, rf"(?m)^\.subckt sculpt_stage_probed {' '.join(PORTS)} GA GB$")

    def test_the_stage_after_follows_the_lines_from_its_out(self):
        deck = bench.transient_deck("header.spice", "stage.spice", "probed.spice", SLOW, [0.2, 0.3], 12, "data.txt")
        for index, gain in enumerate((0.2, 0.3)):
            after = VIN + 3 * gain
            for source, line in (("vha", "CP1"), ("vhb", "CP2"), ("vxa", "CW1"), ("vxb", "CW2")):
                with self.subTest(gain=gain, source=source):
                    self.assertIn(f"{source}{index} {source[1:]}{index} 0 {SLOW.pulse_of(line, after)}\n", deck)
            self.assertIn(f"vmid{index} mid{index} 0 {VIN + gain}\n", deck)
            self.assertIn(f"vout{index} out{index} 0 {VIN + 2 * gain}\n", deck)
        self.assertIn(f"tran 5e-10 {12 * SLOW.period}", deck)
        self.assertEqual(len(re.findall(r"(?m)^xdut\d ", deck)), 2)


# WELLS FROM THE LAYOUT

class Wells(Folder):
    def wells(self, **changes):
        return bench.wells_of(draw_wells(self.folder / "wells.gds", **WELLS | changes))

    def test_pockets_and_deep_well_against_the_hand_areas(self):
        wells = self.wells()
        self.assertEqual(set(wells), set(WELLS_BY_HAND))
        for name, (area, perimeter) in WELLS_BY_HAND.items():
            with self.subTest(well=name):
                self.assertAlmostEqual(wells[name][0], area, places=6)
                self.assertAlmostEqual(wells[name][1], perimeter, places=6)

    def test_no_or_two_deep_wells_fail(self):
        for deep in ([], [(0, 0, 50, 20), (60, 0, 80, 20)]):
            with self.subTest(deep=len(deep)), self.assertRaisesRegex(BenchError, "deep n-well"):
                self.wells(deep=deep)

    def test_a_pocket_without_a_label_fails(self):
        with self.assertRaisesRegex(BenchError, "none"):
            self.wells(labels=[label for label in WELLS["labels"] if label[0] != "B"])

    def test_a_pocket_with_two_labels_fails(self):
        with self.assertRaisesRegex(BenchError, "'A', 'IN'"):
            self.wells(labels=WELLS["labels"] + [("A", 5, 5)])

    def test_two_pockets_with_one_name_fail(self):
        labels = [("B", 36, 6) if label[0] == "A" else label for label in WELLS["labels"]]
        with self.assertRaisesRegex(BenchError, "two pockets labelled B"):
            self.wells(labels=labels)

    def test_a_missing_pocket_fails(self):
        with self.assertRaisesRegex(BenchError, "no pocket labelled B"):
            self.wells(pockets=WELLS["pockets"][:2], labels=WELLS["labels"][:2])

    def test_a_label_in_a_subcell_is_not_read(self):
        labels = [label for label in WELLS["labels"] if label[0] != "A"]
        with self.assertRaises(BenchError):
            self.wells(labels=labels, hidden=[("A", 36, 6)])

    def test_an_unreadable_missing_or_other_layout_fails(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not the rest of a stream")
        for broken in (path, self.folder / "none.gds"):
            with self.subTest(path=broken.name), self.assertRaises(BenchError):
                bench.wells_of(broken)
        with self.assertRaisesRegex(BenchError, "no cell"):
            self.wells(top="other_stage")


class StageWells(unittest.TestCase):
    """The wells the bench reads from the stage as drawn, against the drawn boxes of its wells."""

    @classmethod
    def setUpClass(cls):
        from sculpt import cells

        cls.folder = tempfile.TemporaryDirectory()
        cls.path = cells.build(bench.CELL, Path(cls.folder.name) / "stage.gds")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def boxes(self, top, spec):
        layout = top.layout()
        index = layout.find_layer(*spec)
        found = []
        for shape in top.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon.transformed(shape.trans())
            self.assertTrue(polygon.is_box(), f"a {spec} shape is no box: {polygon}")
            found.append(polygon.bbox().to_dtype(layout.dbu))
        return found

    def test_pockets_and_deep_well_against_the_drawn_boxes(self):
        layout = db.Layout()
        layout.read(str(self.path))
        top = layout.cell(bench.CELL)
        (deep,) = self.boxes(top, tech.DNWELL)
        walls = [box for box in self.boxes(top, tech.NWELL) if box.overlaps(deep)]
        index = layout.find_layer(*tech.LABEL[tech.MET1])
        labels = {shape.text.string: shape.text.to_dtype(layout.dbu).trans.disp
                  for shape in top.shapes(index).each() if shape.is_text() and shape.text.string in bench.POCKETS}
        self.assertEqual(set(labels), set(bench.POCKETS))

        # Each pocket runs from its label to the nearest n-well box on every side.
        by_hand = {"DNW": (deep.width() * deep.height(), 2 * (deep.width() + deep.height()))}
        for name, at in labels.items():
            across = [box for box in walls if box.bottom <= at.y <= box.top]
            along = [box for box in walls if box.left <= at.x <= box.right]
            left = max([box.right for box in across if box.right <= at.x] + [deep.left])
            right = min([box.left for box in across if box.left >= at.x] + [deep.right])
            bottom = max([box.top for box in along if box.top <= at.y] + [deep.bottom])
            top_edge = min([box.bottom for box in along if box.bottom >= at.y] + [deep.top])
            width, height = right - left, top_edge - bottom
            by_hand[name] = (width * height, 2 * (width + height))

        wells = bench.wells_of(self.path)
        self.assertEqual(set(wells), set(by_hand))
        for name, (area, perimeter) in by_hand.items():
            with self.subTest(well=name):
                self.assertAlmostEqual(wells[name][0] / area, 1.0, delta=0.01)
                self.assertAlmostEqual(wells[name][1] / perimeter, 1.0, delta=0.01)


# COMMAND

class Command(Folder):
    ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "stage.spice", "SIGNOFF_VDD": "0.45",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}

    def run_main(self, arguments):
        """(status, stdout, stderr) of the command run in this process with a complete environment."""
        environment = self.ENVIRONMENT | {"SIGNOFF_DIR": str(self.folder)}
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                status = bench.main(arguments)
            except SystemExit as error:
                status = error.code
        return status, out.getvalue(), err.getvalue()

    def test_the_command_fails_without_its_environment(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run(["python3", "-m", "sculpt.benches.stage", "--frequency", "2e6", "--edge", "10e-9",
                               "--overlap", "20e-9"], cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("SIGNOFF_HEADER", done.stderr)

    def test_one_missing_variable_fails(self):
        for name in self.ENVIRONMENT:
            environment = self.ENVIRONMENT | {"SIGNOFF_DIR": str(self.folder), name: ""}
            with self.subTest(name=name), mock.patch.dict(os.environ, environment):
                out, err = io.StringIO(), io.StringIO()
                with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                    status = bench.main(["--frequency", "2e6", "--edge", "10e-9", "--overlap", "20e-9"])
                self.assertEqual(status, 1)
                self.assertEqual(out.getvalue(), "")

    def test_a_missing_timing_option_fails(self):
        options = {"--frequency": "2e6", "--edge": "10e-9", "--overlap": "20e-9"}
        for left_out in options:
            arguments = [word for option, value in options.items() if option != left_out for word in (option, value)]
            with self.subTest(left_out=left_out):
                status, out, _ = self.run_main(arguments)
                self.assertNotEqual(status, 0)
                self.assertEqual(out, "")

    def test_a_bad_timing_option_fails(self):
        options = {"--frequency": "2e6", "--edge": "10e-9", "--overlap": "20e-9"}
        for option in options:
            for bad in ("abc", "0", "-2e6", "nan", "inf", ""):
                arguments = [f"{name}={value}" for name, value in (options | {option: bad}).items()]
                with self.subTest(option=option, value=bad):
                    status, out, err = self.run_main(arguments)
                    self.assertNotEqual(status, 0)
                    self.assertEqual(out, "")
                    self.assertRegex(err, r"invalid float|not a positive number|leave no control pulse")

    def test_an_overlap_that_leaves_no_pulse_fails(self):
        status, out, err = self.run_main(["--frequency", "8e6", "--edge", "5e-9", "--overlap", "27.6e-9"])
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("no control pulse", err)


# STAND-IN RUNS

class StandIn(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.pool = concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS)
        cls.runs = {name: cls.pool.submit(run_case, settings) for name, settings in CASES.items()}

    @classmethod
    def tearDownClass(cls):
        cls.pool.shutdown(cancel_futures=True)

    def figures(self, name):
        figures, error, _ = self.runs[name].result()
        if error:
            self.fail(f"the stand-in case {name} failed: {error}")
        return figures

    def failure(self, name):
        figures, error, lines = self.runs[name].result()
        self.assertIsNone(figures, f"the stand-in case {name} gave figures")
        return error, lines

    def expected(self, name):
        settings = CASES[name]
        timing = Timing(*settings["timing"], 2 * settings["timing"][3])
        values = {key: spice_number(value) if isinstance(value, str) else value
                  for key, value in settings["values"].items()}
        return Expected(timing, **values)

    def check_known(self, name, settling):
        figures, hand = self.figures(name), self.expected(name)
        self.assertAlmostEqual(figures["gain_v"], hand.gain, delta=2e-4)
        self.assertAlmostEqual(figures["rout_kohm"] / (hand.rout / 1e3), 1.0, delta=2e-3)
        self.assertAlmostEqual(figures["c_pf"] / (hand.pump * 1e12), 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["cs_pf"] / (hand.stray * 1e12), 1.0, delta=1e-5)
        self.assertAlmostEqual(figures["cs_ratio"] / (hand.stray / hand.pump), 1.0, delta=1e-5)
        self.assertAlmostEqual(figures["budget_v"] / hand.budget, 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["budget_ratio"] / (hand.gain / hand.budget), 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["reverse_pc"], 0.0, delta=1e-5)
        self.assertAlmostEqual(figures["junction_v"] / hand.junction, 1.0, delta=2e-3)
        self.assertAlmostEqual(figures["transfer_tau"] / hand.transfer_tau, 1.0, delta=settling)
        self.assertAlmostEqual(figures["refill_tau"] / hand.refill_tau, 1.0, delta=settling)
        self.assertAlmostEqual(figures["swing_ratio"], 1.0, delta=1e-6)
        for node in bench.CONTROL:
            self.assertAlmostEqual(figures[f"swing_{node.lower()}_v"], hand.swings[node], delta=1e-6)
        for line in ("CK1", "CK2"):
            self.assertAlmostEqual(figures[f"charge_{line.lower()}_pc"] / (hand.charges[line] * 1e12), 1.0,
                                   delta=1e-3)
        for line in ("CP1", "CP2", "CW1", "CW2"):
            self.assertAlmostEqual(figures[f"charge_{line.lower()}_pc"], 0.0, delta=1e-6)
        self.assertEqual(figures["pocket_a_um2"], STANDIN_POCKET[0])
        self.assertEqual(figures["pocket_b_um2"], STANDIN_POCKET[0])
        self.assertEqual(figures["pocket_in_um2"], 128.0)
        self.assertEqual(figures["dnwell_um2"], STANDIN_DEEP[0])
        for key, value in hand.timing.figures().items():
            self.assertEqual(figures[key], value)

    def test_known_answers_at_2_mhz(self):
        self.check_known("known", settling=0.01)

    def test_known_answers_at_8_mhz(self):
        # The switches turn on between two time points, so the peak is read up to 0.2 ns late on a 5 ns decay.
        self.check_known("known_fast", settling=0.05)

    def test_the_figures_are_the_bench_rows_and_no_more(self):
        names = {"gain_v", "budget_v", "budget_ratio", "rout_kohm", "c_pf", "cs_pf", "cs_ratio", "reverse_pc",
                 "junction_v", "transfer_tau", "refill_tau", "swing_ratio", "pocket_in_um2", "pocket_a_um2",
                 "pocket_b_um2", "dnwell_um2", "frequency_mhz", "edge_ns", "overlap_ns", "margin_ns", "pulse_ns"}
        names |= {f"swing_{node.lower()}_v" for node in bench.CONTROL}
        names |= {f"charge_{line.lower()}_pc" for line in bench.LINES}
        figures = self.figures("known")
        self.assertEqual(set(figures), names)
        self.assertTrue(all(math.isfinite(value) for value in figures.values()))

    def test_gain_just_each_side_of_the_row(self):
        for name, below in (("gain_below", True), ("gain_above", False)):
            with self.subTest(case=name):
                figures = self.figures(name)
                self.assertAlmostEqual(figures["gain_v"], 0.499 if below else 0.501, delta=2e-4)
                self.assertEqual(figures["gain_v"] < 0.5, below)

    def test_cs_ratio_just_each_side_of_the_row(self):
        for name, above in (("cs_below", False), ("cs_above", True)):
            with self.subTest(case=name):
                figures = self.figures(name)
                self.assertAlmostEqual(figures["cs_ratio"], 0.0401 if above else 0.0399, delta=1e-6)
                self.assertEqual(figures["cs_ratio"] > 0.04, above)

    def test_reverse_charge_just_each_side_of_the_row(self):
        # A 1.9 uA pulse of 20 ns with 1 ns edges runs from OUT back into A while both of A's switches are off.
        for name, above in (("reverse_below", False), ("reverse_above", True)):
            with self.subTest(case=name):
                figures = self.figures(name)
                self.assertAlmostEqual(figures["reverse_pc"] / (self.expected(name).reverse * 1e12), 1.0, delta=1e-3)
                self.assertEqual(figures["reverse_pc"] > 0.04, above)

    def test_junction_just_each_side_of_the_row(self):
        for name, above in (("junction_below", False), ("junction_above", True)):
            with self.subTest(case=name):
                figures = self.figures(name)
                self.assertAlmostEqual(figures["junction_v"], 0.303 if above else 0.297, delta=1.5e-3)
                self.assertEqual(figures["junction_v"] > 0.3, above)

    def test_budget_ratio_just_each_side_of_the_row(self):
        for name, below in (("budget_below", True), ("budget_above", False)):
            with self.subTest(case=name):
                figures = self.figures(name)
                self.assertAlmostEqual(figures["budget_ratio"], 0.948 if below else 0.952, delta=5e-4)
                self.assertEqual(figures["budget_ratio"] < 0.95, below)

    def test_settling_just_each_side_of_both_rows_in_either_order(self):
        for name, slow in (("transfer_slow", "transfer"), ("refill_slow", "refill")):
            fast = "refill" if slow == "transfer" else "transfer"
            with self.subTest(case=name):
                figures, hand = self.figures(name), self.expected(name)
                self.assertAlmostEqual(figures[f"{slow}_tau"], 2.97, delta=0.015)
                self.assertAlmostEqual(figures[f"{fast}_tau"], 3.03, delta=0.015)
                self.assertLess(figures[f"{slow}_tau"], 3)
                self.assertGreater(figures[f"{fast}_tau"], 3)
                self.assertAlmostEqual(figures["gain_v"], hand.gain, delta=2e-4)
                self.assertAlmostEqual(figures["junction_v"] / hand.junction, 1.0, delta=2e-3)

    def test_the_slower_switch_sets_the_worst_junction(self):
        # A slow transfer leaves A high above OUT, a slow refill leaves A low under IN.
        for name, pattern in (("transfer_slow", r"V\([AB]\) - V\((OUT|G[AB])\)$"),
                              ("refill_slow", r"V\(IN\) - V\([AB]\)$")):
            with self.subTest(case=name):
                _, _, lines = self.runs[name].result()
                self.assertRegex(lines[-1], r"^largest forward bias at 1 uA: ")
                self.assertRegex(lines[-1], pattern)

    # A control node that swings less than its line draws its capacitor's current through the 1 ohm drive, which
    # moves its peak by about 1.5 uV.
    def test_swing_ratio_is_the_least_swing_in_either_order(self):
        for name, least in (("swing_pa_low", "PA"), ("swing_qb_low", "QB")):
            with self.subTest(case=name):
                figures, hand = self.figures(name), self.expected(name)
                for node in bench.CONTROL:
                    self.assertAlmostEqual(figures[f"swing_{node.lower()}_v"], hand.swings[node], delta=1e-5)
                self.assertAlmostEqual(figures["swing_ratio"], 0.899, delta=1e-5)
                self.assertEqual(min(bench.CONTROL, key=lambda node: figures[f"swing_{node.lower()}_v"]), least)
                self.assertLess(figures["swing_ratio"], 0.9)

    def test_swing_ratio_just_above_the_row(self):
        figures = self.figures("swing_above")
        self.assertAlmostEqual(figures["swing_ratio"], 0.901, delta=1e-5)
        self.assertGreater(figures["swing_ratio"], 0.9)

    def test_control_lines_carry_the_charge_of_their_capacitors(self):
        # A control node that swings less than its line leaves (1 - k)·VB across its capacitor to charge each cycle.
        for name in ("swing_pa_low", "swing_qb_low"):
            figures, hand = self.figures(name), self.expected(name)
            for line in ("CP1", "CP2", "CW1", "CW2"):
                with self.subTest(case=name, line=line):
                    self.assertAlmostEqual(figures[f"charge_{line.lower()}_pc"], hand.charges[line] * 1e12,
                                           delta=1e-6 + hand.charges[line] * 1e9)

    def test_a_current_still_settling_is_run_longer_and_then_fails(self):
        error, lines = self.failure("drifting")
        self.assertRegex(error, "not settled after 12 cycles")
        self.assertTrue(any(line.startswith("8 cycles: ") for line in lines))
        self.assertTrue(any(line.startswith("12 cycles: ") for line in lines))

    def test_a_current_that_settles_early_gives_the_answer(self):
        self.assertAlmostEqual(self.figures("drift_ends")["gain_v"], self.figures("known")["gain_v"], delta=1e-4)

    def test_a_garbled_netlist_fails(self):
        error, _ = self.failure("garbled")
        self.assertRegex(error, "ngspice")

    def test_the_pocket_diodes_load_a_with_the_kit_models(self):
        # The kit's tt corner gives sw_pw_dnw_cj = 0.0003824 F/m2 and sw_func_pw_dnw_cj = 1.
        pump, stray = self.figures("kit")
        hand = Expected(SLOW)
        diode = (pocket_capacitance(*STANDIN_POCKET, VIN, TT_AREA_MULT)
                 + pocket_capacitance(*STANDIN_POCKET, 0, TT_AREA_MULT)) / 2
        self.assertAlmostEqual(pump / PUMP, 1.0, delta=1e-6)
        self.assertAlmostEqual(stray / (hand.parameters["cstray"] + diode), 1.0, delta=1e-5)


# CS OF THE SCHEMATIC BY HAND

# Kit values at tt from the cards of nfet_01v8_lvt (nlowvt_model) and pfet_01v8_lvt (plowvt_model) at L = 0.35 um,
# with sw_func_nsd_pw_cj = 1 and sw_func_psd_nw_cj = 1.0038 applied, in fF, um and V
EPSILON_OXIDE = 3.9 * 8.854e-3  # fF/um
FET = {
    "n": {"cox": EPSILON_OXIDE / 4.148e-3, "overlap": 0.2393, "cj": 1.21, "mj": 0.42197, "pb": 0.7477,
          "cjsw": 0.0323, "mjsw": 1e-3, "pbsw": 0.1, "cjswg": 0.1795, "mjswg": 0.8, "pbswg": 0.79644},
    "p": {"cox": EPSILON_OXIDE / 4.23e-3, "overlap": 0.02, "cj": 0.7711, "mj": 0.3362, "pb": 0.6587,
          "cjsw": 0.0919, "mjsw": 0.2659, "pbsw": 0.7418, "cjswg": 0.2401, "mjswg": 0.9274, "pbswg": 1.4338},
}
DIFFUSION = 0.29  # um, the diffusion length in the schematic's ad, as, pd and ps

# The devices with a terminal on A or GA (drain, gate, source, body), as the hand sum takes them
ON_A = {
    "MNA": ("A", "PB", "IN", "IN"),
    "MSA": ("A", "GA", "OUT", "A"),
    "MXNA": ("GA", "XA", "A", "A"),
    "MXPA": ("GA", "XA", "HA", "HA"),
}
WIRING = "Cwire0 A VSS 12f\nCwire1 A OUT 0.004p\nCwire2 A CK1 30f\n"


def device_size(name):
    """(W·nf, L) of one device of the stage's table, in um."""
    key = next(row[1] for row in TRANSISTORS if row[0] == name)
    return SIZES[key]["w"] * SIZES[key]["nf"], SIZES[key]["l"]


def junction(kind, width, reverse):
    """One diffusion of an nf = 1 device as the schematic draws it, reverse biased by `reverse` volts, in fF."""
    kit = FET[kind]
    area, side = DIFFUSION * width, 2 * DIFFUSION + width
    return (kit["cj"] * area / (1 + reverse / kit["pb"]) ** kit["mj"]
            + kit["cjsw"] * side / (1 + reverse / kit["pbsw"]) ** kit["mjsw"]
            + kit["cjswg"] * width / (1 + reverse / kit["pbswg"]) ** kit["mjswg"])


def hand_cs(pocket, wiring=0.0):
    """Cs of node A as a closed-form sum of kit values at tt, one term for each element, in fF.

    Each term is the mean of the two phases of the bench's capacitance run. IN sits at VIN, OUT and HA at 2·VIN and
    XA at 2·VIN + VB, so MXNA is on and GA follows A, while MNA (gate PB at IN) and MXPA are off. MSA's drain
    junction, its gate to drain and body, MXNA's source junction and its drain junction then have both ends on A and
    are left out. The gate overlaps take cgdo alone, without the kit's fringe (cf) or bias-dependent overlap (cgdl)."""
    n, p = FET["n"], FET["p"]
    (input_width, _), (transfer_width, _) = device_size("MNA"), device_size("MSA")
    (aux_width, aux_length), (pmos_width, _) = device_size("MXNA"), device_size("MXPA")
    out = 2 * VIN
    terms = {}
    for a in (VIN, out):  # CK1 low, CK1 high
        phase = {
            "MNA drain junction": junction("n", input_width, a - VIN),  # A in pocket IN
            "MNA gate-drain overlap": n["overlap"] * input_width,  # to PB
            "MSA source junction": junction("n", transfer_width, out - a),  # OUT in pocket A
            "MSA gate-source overlap": n["overlap"] * transfer_width,  # GA to OUT
            "MXNA channel": n["cox"] * aux_width * aux_length,  # on, to XA
            "MXNA overlaps": 2 * n["overlap"] * aux_width,  # GA and A to XA
            "MXPA drain junction": junction("p", pmos_width, out - a),  # GA in the n-well at HA
            "MXPA gate-drain overlap": p["overlap"] * pmos_width,  # GA to XA
            "pocket A diode": pocket_capacitance(*pocket, out - a, TT_AREA_MULT) * 1e15,  # A to OUT
        }
        for name, value in phase.items():
            terms[name] = terms.get(name, 0.0) + value / 2
    if wiring:
        terms["wiring"] = wiring
    return terms


def wiring_on(netlist, node="A", pump="CK1"):
    """The capacitors of a netlist between node and any net but the pump line, in fF."""
    scale = {"": 1e15, "f": 1, "p": 1e3, "n": 1e6, "u": 1e9}
    total = 0.0
    for line in bench._logical_lines(netlist):
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c":
            ends = {bench._net(words[1]), bench._net(words[2])}
            if node in ends and pump not in ends:
                value = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnu]?)", words[3].lower())
                total += float(value[1]) * scale[value[2]]
    return total


class StrayByHand(Folder):
    """The bench's Cs of the schematic at tt and 27 C against the hand sum, once as drawn and once with wiring added.

    The bounds of 0.7 and 1.4 still catch a factor of 2 in Cs, and in the pocket diode, which is four fifths of it."""

    def test_cs_of_the_schematic_against_the_hand_sum(self):
        from sculpt import cells

        schematic = schematic_netlist(self.folder)
        devices = {}
        for line in bench._logical_lines(schematic):
            device = bench._transistor(line)
            if device and {"A", "GA"} & {bench._net(net) for net in device[1]}:
                devices[device[0].upper().removeprefix("X")] = tuple(bench._net(net) for net in device[1])
        self.assertEqual(devices, ON_A)

        wells = bench.wells_of(cells.build(bench.CELL, self.folder / "stage.gds"))
        header = self.folder / "header.spice"
        header.write_text(f".lib {LIBRARY} tt\n.temp 27\n")
        wired = schematic.replace(".ends", WIRING + ".ends")
        pumps = {}
        for name, text in (("schematic", schematic), ("wired", wired)):
            with self.subTest(netlist=name):
                folder = self.folder / name
                folder.mkdir()
                netlist = folder / "stage.spice"
                netlist.write_text(text)
                probes = folder / "stage_probed.spice"
                probes.write_text(bench.probed(text, bench.diodes(wells)))
                pumps[name], stray = bench.capacitance(header, netlist, probes, VIN, VB, SLOW.frequency, folder)
                terms = hand_cs(wells["A"], wiring_on(text))
                ratio = stray * 1e15 / sum(terms.values())
                described = ", ".join(f"{term} {value:.3f}" for term, value in terms.items())
                message = f"bench {stray * 1e15:.3f} fF, hand {sum(terms.values()):.3f} fF ({described})"
                self.assertGreater(ratio, 0.7, message)
                self.assertLess(ratio, 1.4, message)

        # The wire to CK1 joins C
        self.assertAlmostEqual((pumps["wired"] - pumps["schematic"]) * 1e15, 30.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
