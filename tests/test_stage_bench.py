import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from sculpt.benches import stage as bench
from sculpt.benches.stage import DRIFT, LOAD, PERIOD, RAMP, RESOLUTION, BenchError, NotSettled, Point
from sculpt.blocks.stage import SIZES

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "stage_standin.spice"
SCHEMATIC = ROOT / "xschem" / "sculpt_stage.sch"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 0.45
VPHI = 2 * VDD

# STAND-IN ANSWERS
STANDIN_PUMP = 2 * 2e-15 * 10 * 10  # two ideal 10 um units at 2 fF/um2


def standin_gain(swing, rtransfer):
    """Each transfer resistor carries (swing·CK - gain)/R, and CK1 + CK2 = Vphi."""
    return (swing * VPHI - rtransfer * LOAD) / 2


def standin_reverse(swing, rtransfer, rinput):
    """Backward charge a cycle: the transfer resistors while swing·CK is below the gain, the input resistors always."""
    gain, top = standin_gain(swing, rtransfer), swing * VPHI
    transfer = 2 * (gain * (PERIOD / 2 - RAMP) + gain ** 2 * RAMP / top) / rtransfer
    return transfer + top * PERIOD / rinput


# KIT VALUES at tt from the model cards of nfet_01v8_lvt and pfet_01v8_lvt, in fF and um
EPSILON_OXIDE = 3.9 * 8.854e-3  # fF/um
KIT = {
    "n": {"cox": EPSILON_OXIDE / 4.148e-3, "overlap": 0.2393, "cj": 1.21, "mj": 0.42197, "pb": 0.7477,
          "cjsw": 0.0323, "mjsw": 1e-3, "pbsw": 0.1, "cjswg": 0.1795, "mjswg": 0.8, "pbswg": 0.79644},
    "p": {"cox": EPSILON_OXIDE / 4.23e-3, "overlap": 0.02, "cj": 0.7711, "mj": 0.3362, "pb": 0.6587,
          "cjsw": 0.0919, "mjsw": 0.2659, "pbsw": 0.7418, "cjswg": 0.2401, "mjswg": 0.9274, "pbswg": 1.4338},
}


def junction(kind, width, reverse):
    """One nf = 1 diffusion as the schematic draws it (0.29 um long), reverse biased by `reverse` volts."""
    kit = KIT[kind]
    area, side = 0.29 * width, 2 * 0.29 + width
    return (kit["cj"] * area / (1 + reverse / kit["pb"]) ** kit["mj"]
            + kit["cjsw"] * side / (1 + reverse / kit["pbsw"]) ** kit["mjsw"]
            + kit["cjswg"] * width / (1 + reverse / kit["pbswg"]) ** kit["mjswg"])


def hand_cs(sizes, wiring=0.0):
    """Cs of node A in fF by hand, the mean of the two clock phases, for nf = 1 devices.

    An off device counts only its overlaps, an on or accumulated one its whole oxide. With CK1 low, GA follows A
    through MXNA, so the capacitance of GA to everything but A counts too."""
    def size(key):
        return sizes[key]["w"] * sizes[key]["nf"], sizes[key]["l"]

    (wi, li), (wt, lt), (wn, ln), (wp, lp) = size("input"), size("transfer"), size("aux_n"), size("aux_p")
    n, p = KIT["n"], KIT["p"]
    low = (junction("n", wi, 0) + n["cox"] * wi * li / 2 + n["overlap"] * wi  # MNA drain, on
           + 2 * n["overlap"] * wi  # MNB gate, off
           + junction("n", wt, VPHI) + n["overlap"] * wt  # MSA source junction, and its gate to OUT through GA
           + junction("p", wp, VPHI) + p["overlap"] * wp  # MXPA drain on GA
           + n["cox"] * wn * ln + 2 * n["overlap"] * wn  # MXNA, on between GA and A
           + n["cox"] * wn * ln + 2 * n["overlap"] * wn  # MXNB gate, accumulated
           + p["cox"] * wp * lp + 2 * p["overlap"] * wp)  # MXPB gate, on
    high = (junction("n", wi, VPHI) + n["overlap"] * wi  # MNA drain, off
            + n["cox"] * wi * li + 2 * n["overlap"] * wi  # MNB gate, on
            + n["cox"] * wt * lt / 2 + n["overlap"] * wt + junction("n", wt, 0)  # MSA, on
            + n["overlap"] * wn + junction("n", wn, VPHI) + n["cox"] * wn * ln  # MXNA, accumulated
            + n["cox"] * wn * ln + 2 * n["overlap"] * wn  # MXNB gate, on
            + 2 * p["overlap"] * wp)  # MXPB gate, off
    return (low + high) / 2 + wiring


def wiring_on(netlist, node="A", pump="CK1"):
    """The capacitors of an extracted netlist between node and any net but the pump clock, in fF."""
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


# SYNTHETIC WAVEFORMS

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


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)


# INTERPOLATION TO 1 uA

class Interpolation(unittest.TestCase):
    POINTS = [Point(0.3, 2e-6, 1e-13), Point(0.5, 0.0, 3e-13)]

    def test_midway_on_a_straight_line(self):
        point = bench.interpolate(self.POINTS)
        self.assertAlmostEqual(point.gain, 0.4, places=12)
        self.assertAlmostEqual(point.reverse, 2e-13, places=25)

    def test_order_of_the_points_does_not_matter(self):
        forward, backward = bench.interpolate(self.POINTS), bench.interpolate(self.POINTS[::-1])
        self.assertEqual((forward.gain, forward.reverse), (backward.gain, backward.reverse))

    def test_the_highest_of_two_crossings_is_taken(self):
        # The current rises with the gain below its peak, as the transfer switch gets more drive.
        points = [Point(0.3, 0.5e-6, 0), Point(0.4, 1.5e-6, 0), Point(0.6, 3e-6, 0), Point(0.7, 2e-6, 0),
                  Point(0.8, -1e-6, 0)]
        for ordered in (points, points[::-1], points[2:] + points[:2]):
            with self.subTest(first=ordered[0].gain):
                self.assertAlmostEqual(bench.interpolate(ordered).gain, 0.7 + 0.1 / 3, places=12)

    def test_a_point_exactly_at_the_load_is_the_answer(self):
        point = bench.interpolate([Point(0.3, 2e-6, 0), Point(0.42, LOAD, 0), Point(0.5, 0.0, 0)])
        self.assertAlmostEqual(point.gain, 0.42, places=12)

    def test_highest_level_just_above_the_load_is_not_bracketed(self):
        with self.assertRaises(BenchError):
            bench.interpolate([Point(0.3, 2e-6, 0), Point(0.5, LOAD * 1.0001, 0)])

    def test_highest_level_just_below_the_load_is_bracketed(self):
        point = bench.interpolate([Point(0.3, 2e-6, 0), Point(0.5, LOAD * 0.9999, 0)])
        self.assertLess(point.gain, 0.5)
        self.assertGreater(point.gain, 0.4999)

    def test_output_resistance_is_the_slope_across_the_crossing(self):
        points = [Point(0.1, 5e-6, 0), Point(0.3, 2e-6, 0), Point(0.5, 0.0, 0)]
        self.assertAlmostEqual(bench.output_resistance(points) / 100e3, 1.0, places=9)
        self.assertAlmostEqual(bench.output_resistance(points[::-1]) / 100e3, 1.0, places=9)

    def test_every_level_below_the_load_fails(self):
        with self.assertRaises(BenchError):
            bench.interpolate([Point(0.3, 0.5e-6, 0), Point(0.5, 0.9e-6, 0)])

    def test_junction_biases_follow_the_gain(self):
        points = [Point(0.3, 2e-6, 0, {"V(A) - V(OUT)": 0.5, "V(IN) - V(A)": 0.1}),
                  Point(0.5, 0.0, 0, {"V(A) - V(OUT)": 0.3, "V(IN) - V(A)": 0.2})]
        for ordered in (points, points[::-1]):
            with self.subTest(first=ordered[0].gain):
                junctions = bench.interpolate(ordered).junctions
                self.assertAlmostEqual(junctions["V(A) - V(OUT)"], 0.4, places=12)
                self.assertAlmostEqual(junctions["V(IN) - V(A)"], 0.15, places=12)

    def test_levels_with_different_junctions_fail(self):
        with self.assertRaises(BenchError):
            bench.interpolate([Point(0.3, 2e-6, 0, {"V(A) - V(OUT)": 0.5}), Point(0.5, 0.0, 0, {"V(B) - V(OUT)": 0.3})])


class Search(unittest.TestCase):
    def test_a_stage_that_delivers_at_the_top_level_is_run_higher(self):
        gains = bench.next_gains([Point(0.5, 3e-6, 0), Point(0.8, 1.2e-6, 0)], VPHI)
        self.assertTrue(gains and min(gains) > 0.8 and max(gains) <= bench.HIGHEST * VPHI)

    def test_the_search_stops_at_its_highest_level(self):
        with self.assertRaises(BenchError):
            bench.next_gains([Point(0.5, 3e-6, 0), Point(bench.HIGHEST * VPHI, 1.2e-6, 0)], VPHI)

    def test_a_stage_that_never_delivers_the_load_fails(self):
        with self.assertRaises(BenchError):
            bench.next_gains([Point(0.3, 0.2e-6, 0), Point(0.6, 0.9e-6, 0), Point(0.9, -1e-6, 0)], VPHI)

    def test_a_bracket_of_the_resolution_ends_the_search(self):
        self.assertEqual(bench.next_gains([Point(0.6, 1.1e-6, 0), Point(0.6 + RESOLUTION, 0.9e-6, 0)], VPHI), [])

    def test_a_bracket_just_wider_is_narrowed_inside_it(self):
        wide = RESOLUTION * 1.01
        gains = bench.next_gains([Point(0.6, 1.1e-6, 0), Point(0.6 + wide, 0.9e-6, 0)], VPHI)
        self.assertTrue(gains)
        self.assertTrue(all(0.6 < gain < 0.6 + wide for gain in gains))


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
            bench.cycle_charges([moment * (1 - 1e-6) for moment in time], current, PERIOD, 8)
        self.assertEqual(len(bench.cycle_charges(time, current, PERIOD, 8)), 8)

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
            bench.settled_current([LOAD * PERIOD] * (2 * bench.WINDOW - 1), PERIOD)


# REVERSE CHARGE

class ReverseCharge(unittest.TestCase):
    def test_a_crossing_segment_keeps_only_its_negative_triangle(self):
        self.assertAlmostEqual(bench.backward_charge([0, 1, 2], [1.0, -1.0, -1.0], 0, 2), 0.25 + 1.0, places=12)
        self.assertAlmostEqual(bench.backward_charge([0, 1, 2], [-1.0, 1.0, 1.0], 0, 2), 0.25, places=12)

    def test_forward_current_carries_none(self):
        self.assertEqual(bench.backward_charge([0, 1, 2], [0.0, 2.0, 1.0], 0, 2), 0.0)

    def test_a_window_inside_the_run_is_cut_at_its_ends(self):
        self.assertAlmostEqual(bench.backward_charge([0, 4], [-1.0, -1.0], 1, 3), 2.0, places=12)

    def test_a_current_and_its_negative_add_to_the_whole_area(self):
        time = [PERIOD * step / 1000 for step in range(1001)]
        current = [math.sin(2 * math.pi * moment / PERIOD) + 0.3 for moment in time]
        total = sum((abs(a) + abs(b)) / 2 * (later - earlier)
                    for earlier, later, a, b in zip(time, time[1:], current, current[1:]))
        negative = [-value for value in current]
        both = bench.backward_charge(time, current, 0, PERIOD) + bench.backward_charge(time, negative, 0, PERIOD)
        self.assertAlmostEqual(both / total, 1.0, delta=1e-4)

    def test_a_window_past_the_run_fails(self):
        with self.assertRaises(BenchError):
            bench.backward_charge([0, 1], [-1.0, -1.0], 0, 1.000001)

    def test_reverse_charge_adds_probes_and_divides_by_the_window(self):
        time, forward = clock_current(8, 3e-6, -1e-6)
        _, backward = clock_current(8, -2e-6, 0.0)
        charge = bench.reverse_charge(time, [forward, backward], PERIOD, 8)
        self.assertAlmostEqual(charge / ((1e-6 + 2e-6) * PERIOD / 2), 1.0, places=6)


# JUNCTION BIAS

class JunctionBias(unittest.TestCase):
    CYCLES = 8

    def biases(self, *changes):
        time, voltages = stage_voltages(self.CYCLES, changes)
        return bench.forward_bias(time, voltages, PERIOD, self.CYCLES)

    def test_equal_nodes_give_zero_on_every_junction(self):
        biases = self.biases()
        self.assertEqual(set(biases), {f"V({anode}) - V({cathode})" for anode, cathode in bench.JUNCTIONS})
        self.assertTrue(all(bias == 0 for bias in biases.values()))

    def test_each_junction_is_forward_with_its_p_side_high(self):
        for anode, cathode in bench.JUNCTIONS:
            name = f"V({anode}) - V({cathode})"
            with self.subTest(junction=name):
                self.assertAlmostEqual(self.biases((anode, 6, 0.1))[name], 0.1, places=12)
                self.assertAlmostEqual(self.biases((cathode, 6, -0.1))[name], 0.1, places=12)
                self.assertEqual(self.biases((cathode, 6, 0.1))[name], 0.0)

    def test_the_worst_junction_is_picked_in_either_order(self):
        for ha, hb in ((0.25, 0.2), (0.2, 0.25)):
            with self.subTest(ha=ha, hb=hb):
                name, bias = bench.worst_junction(self.biases(("HA", 6, -ha), ("HB", 7, -hb)))
                self.assertEqual(name, "V(GA) - V(HA)" if ha > hb else "V(GB) - V(HB)")
                self.assertAlmostEqual(bias, max(ha, hb), places=12)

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
        biases = self.biases(("OUT", self.CYCLES - bench.WINDOW - 1, -0.5), ("OUT", 6, -0.1))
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
            time[-1] *= 1 - 1e-6

        for damage in (short, not_a_number, empty, out_of_order, cut_short):
            with self.subTest(damage=damage.__name__), self.assertRaises(BenchError):
                time, voltages = stage_voltages(self.CYCLES)
                damage(time, voltages)
                bench.forward_bias(time, voltages, PERIOD, self.CYCLES)

    def test_no_junction_has_no_worst(self):
        with self.assertRaises(BenchError):
            bench.worst_junction({})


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


# NETLIST

class Netlist(unittest.TestCase):
    def test_every_switch_gets_its_probe_in_either_terminal_order(self):
        text = bench.probed(STANDIN.read_text())
        for probe in ("vsa", "vsb", "vna", "vnb"):
            self.assertEqual(len(re.findall(rf"(?im)^{probe} ", text)), 1)
        self.assertRegex(text, r"(?m)^XMSB OUT_vsb GB B B ")
        self.assertRegex(text, r"(?m)^XMNA A B IN_vna IN ")

    def test_the_transfer_gates_become_ports_as_spelled(self):
        ports = r"(?m)^\.subckt sculpt_stage_probed IN OUT A B HA HB CK1 CK2 VSS {} {}$"
        self.assertRegex(bench.probed(STANDIN.read_text()), ports.format("GA", "GB"))
        extracted = re.sub(r"\bG([AB])\b", lambda match: "g" + match[1].lower(), STANDIN.read_text())
        self.assertRegex(bench.probed(extracted), ports.format("ga", "gb"))

    def test_a_transfer_gate_on_a_port_fails(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("XMSA A GA OUT A", "XMSA A B OUT A"))

    def test_both_transfer_gates_on_one_net_fail(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("XMSB OUT GB B B", "XMSB OUT GA B B"))

    def test_a_missing_subcircuit_fails(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("sculpt_stage", "other_stage"))

    def test_ports_out_of_order_fail(self):
        with self.assertRaises(BenchError):
            bench.probed(STANDIN.read_text().replace("IN OUT A B HA", "OUT IN A B HA"))

    def test_a_missing_transfer_switch_fails(self):
        with self.assertRaises(BenchError):
            bench.probed(re.sub(r"(?m)^XMSA .*\n", "", STANDIN.read_text()))


# NGSPICE OUTPUT

class Output(Folder):
    def test_a_garbled_line_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a)\n 0 1e-6\n 1e-9 1.2e-6x\n")
        with self.assertRaises(BenchError):
            bench.read_table(path, 2)

    def test_a_short_line_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a) i(b)\n 0 1e-6 2e-6\n 1e-9 1.2e-6\n")
        with self.assertRaises(BenchError):
            bench.read_table(path, 3)

    def test_a_missing_file_fails(self):
        with self.assertRaises(BenchError):
            bench.read_table(self.folder / "none.txt", 2)

    def test_a_header_alone_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a)\n")
        with self.assertRaises(BenchError):
            bench.read_table(path, 2)

    def test_a_deck_with_an_error_fails(self):
        deck = "* broken\nxone a 0 nothing_here\n.control\ntran 1n 10n\nwrdata out.txt v(a)\n.endc\n.end\n"
        with self.assertRaises(BenchError):
            bench.simulate(deck, self.folder, "broken", ["out.txt"])

    def test_a_deck_that_writes_nothing_fails(self):
        deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with self.assertRaises(BenchError):
            bench.simulate(deck, self.folder, "quiet", ["out.txt"])

    def test_no_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}), self.assertRaises(BenchError):
            bench.simulate("* none\n.end\n", self.folder, "none", ["out.txt"])


# STAND-IN RUNS

class StandIn(Folder):
    def measure(self, log=None, **values):
        settings = {"swing": 1, "rtransfer": "100k", "rinput": "100k", "cstray": "50f", "idrift": 0, "tdrift": "100n"}
        settings |= values
        line = ".param " + " ".join(f"{name}={value}" for name, value in settings.items())
        netlist = self.folder / "stage.spice"
        netlist.write_text(re.sub(r"(?m)^\.param .*$", line, STANDIN.read_text()))
        header = self.folder / "header.spice"
        header.write_text(f".temp 27\n.param vdd={VDD}\n")
        return bench.measure(header, netlist, VDD, self.folder / "runs", log)

    def test_known_gain_capacitance_and_reverse_charge(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["gain_v"], standin_gain(1, 100e3), delta=1e-4)
        self.assertAlmostEqual(figures["rout_kohm"], 50, delta=0.05)
        self.assertAlmostEqual(figures["c_pf"], STANDIN_PUMP * 1e12, delta=1e-6)
        self.assertAlmostEqual(figures["cs_pf"], 0.05, delta=1e-6)
        self.assertAlmostEqual(figures["cs_ratio"], 0.05e-12 / STANDIN_PUMP, delta=1e-6)
        self.assertAlmostEqual(figures["reverse_pc"] / (standin_reverse(1, 100e3, 100e3) * 1e12), 1.0, delta=2e-3)

    def test_gain_just_each_side_of_the_row(self):
        for gain, below in ((0.499, True), (0.501, False)):
            with self.subTest(gain=gain):
                resistance = (2 * VPHI - 2 * gain) / LOAD
                figures = self.measure(swing=2, rtransfer=resistance)
                self.assertEqual(figures["gain_v"] < 0.5, below)

    def test_cs_ratio_just_each_side_of_the_row(self):
        for share, above in ((0.0399, False), (0.0401, True)):
            with self.subTest(share=share):
                figures = self.measure(cstray=share * STANDIN_PUMP)
                self.assertEqual(figures["cs_ratio"] > 0.04, above)

    def test_reverse_charge_just_each_side_of_the_row(self):
        # A steep clock on a weak transfer resistor keeps the transfer part small, and the input resistor sets the rest.
        swing, rtransfer = 9.8, 8e6
        transfer = standin_reverse(swing, rtransfer, math.inf)
        for charge, above in ((0.0399e-12, False), (0.0401e-12, True)):
            with self.subTest(charge=charge):
                rinput = swing * VPHI * PERIOD / (charge - transfer)
                figures = self.measure(swing=swing, rtransfer=rtransfer, rinput=rinput)
                self.assertEqual(figures["reverse_pc"] > 0.04, above)

    def test_junction_bias_against_the_hand_value(self):
        # A peaks at IN + swing·Vphi and OUT is held at IN + gain, so V(A) - V(OUT) peaks at swing·Vphi - gain.
        swing, rtransfer = 1.2, 200e3
        lines = []
        figures = self.measure(log=lines.append, swing=swing, rtransfer=rtransfer)
        self.assertAlmostEqual(figures["junction_v"], swing * VPHI - standin_gain(swing, rtransfer), delta=3e-3)
        self.assertRegex(lines[-1], r"on V\([AB]\) - V\(OUT\)$")

    def test_a_current_still_settling_is_run_longer_and_then_fails(self):
        with self.assertRaisesRegex(BenchError, "not settled"):
            self.measure(idrift="1u", tdrift="20u")

    def test_a_current_that_settles_early_gives_the_answer(self):
        figures = self.measure(idrift="1u", tdrift="50n")
        self.assertAlmostEqual(figures["gain_v"], standin_gain(1, 100e3), delta=1e-4)

    def test_a_garbled_netlist_fails(self):
        netlist = self.folder / "stage.spice"
        netlist.write_text(STANDIN.read_text().replace("rchannel d s {r}", "rchannel d s {r"))
        header = self.folder / "header.spice"
        header.write_text(f".temp 27\n.param vdd={VDD}\n")
        with self.assertRaises(BenchError):
            bench.measure(header, netlist, VDD, self.folder / "runs")

    def test_the_command_fails_without_its_environment(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run(["python3", "-m", "sculpt.benches.stage"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


# CS BY HAND

class StrayByHand(Folder):
    """The bench's Cs of the schematic netlist at tt and 27 C against a hand sum, once with added wiring.

    The hand sum reads 10 to 30 % high on the schematic, so the bounds of 0.7 and 1.4 still catch a factor of 2."""

    def test_cs_agrees_with_the_hand_sum(self):
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                        "set top_is_subckt 1; set undo_type memory", "-o", str(self.folder), "-N", "stage.spice",
                        str(SCHEMATIC)], check=True, capture_output=True, timeout=120,
                       env=os.environ | {"HOME": str(self.folder)})
        schematic = (self.folder / "stage.spice").read_text()
        wired = schematic.replace(".ends", "Cwire0 A VSS 12f\nCwire1 A OUT 0.004p\nCwire2 A CK1 30f\n.ends")
        header = self.folder / "header.spice"
        header.write_text(f".lib {LIBRARY} tt\n.temp 27\n.param vdd={VDD}\n")
        for name, text in (("schematic", schematic), ("wired", wired)):
            with self.subTest(netlist=name):
                path = self.folder / f"{name}.spice"
                path.write_text(text)
                _, stray = bench.capacitance(header, path, VDD, self.folder)
                by_hand = hand_cs(SIZES, wiring_on(text))
                self.assertGreater(stray * 1e15 / by_hand, 0.7)
                self.assertLess(stray * 1e15 / by_hand, 1.4)


if __name__ == "__main__":
    unittest.main()
