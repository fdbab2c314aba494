import math
import unittest
from pathlib import Path

from sculpt.benches import clock
from sculpt.benches.clock import CW_LAG, NEST, OVERLAP, PULSE
from sculpt.spice import BenchError, read_table

CASES = Path(__file__).resolve().parent / "cases"

# SYNTHETIC LINES
# Trapezoids of ramp r from 0 to 1 (shares of VB). A pulse starting its rise at a passes 10 % at a + 0.1 r and
# 90 % at a + 0.9 r, so each rule's margin can be placed exactly.

STEP = 0.05e-9


def trapezoid(moment, rise, fall, ramp, period):
    """1 between rise and fall (start of each ramp), repeating with the period."""
    moment = (moment - rise) % period
    high = fall - rise
    if moment < ramp:
        return moment / ramp
    if moment < high:
        return 1.0
    if moment < high + ramp:
        return 1 - (moment - high) / ramp
    return 0.0


def lines(frequency=4e6, ramp=2e-9, cycles=6, overlap=None, nest_before=None, nest_after=None, cw_lead=None,
          cw_lag=None, first=0.0):
    """Six line signals whose margins are given per rule, each a pair (first pulse pair, second pulse pair)
    for CP2 in CK1's low stretch and CP1 in CK2's, and the margin over the rule's limit."""
    overlap = overlap or (5e-9, 5e-9)
    nest_before = nest_before or (3e-9, 3e-9)
    nest_after = nest_after or (3e-9, 3e-9)
    cw_lead = cw_lead or (1e-9, 1e-9)
    cw_lag = cw_lag or (2e-9, 2e-9)
    period, half = 1 / frequency, 0.5 / frequency
    offset = 2 * period
    shapes = {}

    # CK1 rises at 0 and CK2 at the half period; each falls one overlap after the other has risen.
    ck1_fall = half + OVERLAP + overlap[0] + 0.8 * ramp
    ck2_fall = period + OVERLAP + overlap[1] + 0.8 * ramp
    shapes["CK1"] = (0.0, ck1_fall, False)
    shapes["CK2"] = (half, ck2_fall, False)
    for index, (control, complement, fell, rises) in enumerate((("CP2", "CW2", ck1_fall, period),
                                                                 ("CP1", "CW1", ck2_fall, period + half))):
        start = fell + 0.8 * ramp + NEST + nest_before[index]
        end = rises - 0.8 * ramp - NEST - nest_after[index]
        shapes[control] = (start, end, False)
        shapes[complement] = (start - 0.8 * ramp - cw_lead[index], end + cw_lag[index], True)

    time = [first + STEP * index for index in range(int((cycles * period) / STEP) + 1)]
    waves = {}
    for name, (rise, fall, inverted) in shapes.items():
        if inverted:
            wave = [1 - trapezoid(moment - offset, rise, fall, ramp, period) for moment in time]
        else:
            wave = [trapezoid(moment - offset, rise, fall, ramp, period) for moment in time]
        waves[name] = wave
    return time, waves


def worst(**changes):
    time, waves = lines(**changes)
    return clock.worst_margins(clock.rule_margins(time, waves))


# RULES

class Rules(unittest.TestCase):
    def test_nominal_margins_are_as_placed(self):
        margins = worst()
        self.assertAlmostEqual(margins["overlap"].margin, 5e-9, delta=0.1e-9)
        self.assertAlmostEqual(margins["nest_before"].margin, 3e-9, delta=0.1e-9)
        self.assertAlmostEqual(margins["nest_after"].margin, 3e-9, delta=0.1e-9)
        self.assertAlmostEqual(margins["cw_lead"].margin, 1e-9, delta=0.1e-9)
        self.assertAlmostEqual(margins["cw_late"].margin, CW_LAG - 2e-9, delta=0.1e-9)
        self.assertAlmostEqual(margins["cw_early"].margin, 2e-9, delta=0.1e-9)
        self.assertGreater(margins["pulse"].margin, 0)

    def test_each_rule_just_past_its_limit_fails_and_just_inside_passes(self):
        cases = {
            "overlap": ("overlap", -0.2e-9, 0.2e-9),
            "nest_before": ("nest_before", -0.2e-9, 0.2e-9),
            "nest_after": ("nest_after", -0.2e-9, 0.2e-9),
            "cw_lead": ("cw_lead", -0.2e-9, 0.2e-9),
            "cw_early": ("cw_lag", -0.2e-9, 0.2e-9),
            "cw_late": ("cw_lag", CW_LAG + 0.2e-9, CW_LAG - 0.2e-9),
        }
        for rule, (argument, past, inside) in cases.items():
            with self.subTest(rule=rule):
                self.assertLess(worst(**{argument: (past, past)})[rule].margin, 0)
                self.assertGreater(worst(**{argument: (inside, inside)})[rule].margin, 0)

    def test_a_pulse_just_short_of_the_refill_time_fails(self):
        # The flat top is the half period less the overlap, both nesting margins and four ramps' worth of edges.
        period, ramp = 1 / 8e6, 2e-9
        spare = period / 2 - OVERLAP - 5e-9 - 3e-9 - 2 * NEST - 3.2 * ramp - PULSE
        for extra, broken in ((spare + 0.2e-9, True), (spare - 0.2e-9, False)):
            with self.subTest(extra=extra):
                margin = worst(frequency=8e6, nest_after=(extra, extra))["pulse"].margin
                self.assertEqual(margin < 0, broken)

    def test_the_worst_of_two_unequal_pulses_is_picked_in_either_order(self):
        for pair in ((1e-9, 4e-9), (4e-9, 1e-9)):
            with self.subTest(pair=pair):
                self.assertAlmostEqual(worst(nest_before=pair)["nest_before"].margin, 1e-9, delta=0.1e-9)
                self.assertAlmostEqual(worst(overlap=pair)["overlap"].margin, 1e-9, delta=0.1e-9)
                self.assertAlmostEqual(worst(cw_lead=pair)["cw_lead"].margin, 1e-9, delta=0.1e-9)

    def test_a_control_pulse_over_a_high_line_fails(self):
        time, waves = lines()
        waves["CK1"] = [1.0] * len(time)
        margins = clock.worst_margins(clock.rule_margins(time, waves))
        self.assertLess(margins["nest_before"].margin, 0)

    def test_cw_still_high_when_cp_rises_fails(self):
        self.assertLess(worst(cw_lead=(-3e-9, 1e-9))["cw_lead"].margin, -2e-9)

    def test_a_window_cut_between_cw_falling_and_cp_rising_judges_the_later_pulses(self):
        time, waves = lines()
        fall = clock.crossings(time, waves["CW2"], clock.LOW, False)[0]
        cut = next(index for index, moment in enumerate(time) if moment > fall + 0.1e-9)
        rise = clock.crossings(time, waves["CP2"], clock.LOW, True)[0]
        self.assertLess(time[cut], rise)
        cut_waves = {name: wave[cut:] for name, wave in waves.items()}
        margins = clock.worst_margins(clock.rule_margins(time[cut:], cut_waves))
        self.assertAlmostEqual(margins["cw_lead"].margin, 1e-9, delta=0.1e-9)

    def test_excursions_that_turn_back_are_flattened(self):
        wave = [0.0, 0.0, 0.5, 1.0, 1.0, 0.85, 0.5, 0.95, 1.0, 0.3, 0.0, 0.05, 0.15, 0.02, 0.0, 0.6, 1.0]
        self.assertEqual(clock.without_excursions(wave),
                         [0.0, 0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 0.95, 1.0, 0.3, 0.0, 0.05, 0.05, 0.02, 0.0, 0.6, 1.0])

    def test_a_dip_just_past_low_is_a_fall_and_stays(self):
        wave = [1.0, 0.5, 0.09, 0.5, 1.0]
        self.assertEqual(clock.without_excursions(wave), wave)
        wave = [1.0, 0.5, 0.11, 0.5, 1.0]
        self.assertEqual(clock.without_excursions(wave), [1.0, 1.0, 1.0, 1.0, 1.0])

    def test_a_missing_line_fails(self):
        time, waves = lines()
        del waves["CW2"]
        with self.assertRaisesRegex(BenchError, "CW2"):
            clock.rule_margins(time, waves)

    def test_lines_with_no_pulse_fail(self):
        time, waves = lines()
        flat = {name: [0.0] * len(time) for name in waves}
        with self.assertRaises(BenchError):
            clock.worst_margins(clock.rule_margins(time, flat))

    def test_a_garbled_wave_fails(self):
        time, waves = lines()
        waves["CP1"][10] = math.nan
        with self.assertRaises(BenchError):
            clock.rule_margins(time, waves)

    def test_pump_lines_never_both_low(self):
        time, waves = lines()
        self.assertEqual(clock.both_low(time, waves, 0.0), 0.0)
        waves["CK2"] = [0.0] * len(time)
        self.assertGreater(clock.both_low(time, waves, 0.0), 100e-9)


# FREQUENCY

def square(frequency, cycles, stop_after=None, step=1e-9):
    time = [step * index for index in range(int(cycles / frequency / step) + 1)]
    wave = []
    for moment in time:
        running = stop_after is None or moment < stop_after
        wave.append(1.0 if running and (moment * frequency) % 1 < 0.5 else 0.0)
    return time, wave


class Frequency(unittest.TestCase):
    def test_a_square_wave(self):
        time, wave = square(5e6, 10)
        self.assertAlmostEqual(clock.frequency(time, wave, 0.5) / 5e6, 1.0, delta=1e-3)

    def test_a_wave_that_stops_after_a_few_cycles_fails(self):
        time, wave = square(5e6, 20, stop_after=6 / 5e6)
        with self.assertRaisesRegex(BenchError, "stopped"):
            clock.frequency(time, wave, 0.5)

    def test_too_few_edges_fail(self):
        time, wave = square(5e6, 3)
        with self.assertRaisesRegex(BenchError, "too few"):
            clock.frequency(time, wave, 0.5)

    def test_a_flat_wave_fails(self):
        with self.assertRaises(BenchError):
            clock.frequency([0.0, 1e-9, 2e-9], [0.2, 0.2, 0.2], 0.5)

    def test_a_stored_ring_wave_against_a_count_of_its_edges(self):
        # tests/cases/ring_wave.txt is written by tests/cases/ring_wave.sp: a 3-stage ring on 0.9 V at tt.
        time, wave = read_table(CASES / "ring_wave.txt", 2)
        measured = clock.frequency(time, wave, 0.45)

        # Second method: whole cycles counted by the sign of the sampled wave, over the span they cover.
        signs = [value > 0.45 for value in wave]
        rises = [index for index in range(1, len(signs)) if signs[index] and not signs[index - 1]]
        counted = (len(rises) - 1) / (time[rises[-1]] - time[rises[0]])
        self.assertAlmostEqual(measured / counted, 1.0, delta=0.01)

    def test_the_mean_of_a_ramp(self):
        time = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(clock.mean(time, [0.0, 1.0, 2.0], 0.5, 1.5), 1.0)
        with self.assertRaises(BenchError):
            clock.mean(time, [0.0, 1.0, 2.0], 1.5, 2.5)


# HAND-OVER AND FIRST PULSES

class Handover(unittest.TestCase):
    def test_run_rising_gives_time_and_vb(self):
        time = [index * 1e-9 for index in range(101)]
        vb = [0.9] * 101
        run = [0.0] * 50 + [0.9] * 51
        moment, level = clock.handover(time, run, vb)
        self.assertAlmostEqual(moment, 49.5e-9, delta=0.1e-9)
        self.assertEqual(level, 0.9)

    def test_run_below_the_floor_does_not_count(self):
        time = [index * 1e-9 for index in range(101)]
        vb = [0.3] * 50 + [0.9] * 51
        run = [0.2] * 30 + [0.0] * 30 + [0.9] * 41
        moment, level = clock.handover(time, run, vb, 0.45)
        self.assertAlmostEqual(moment, 59.5e-9, delta=0.1e-9)

    def test_run_that_never_rises_fails(self):
        time = [index * 1e-9 for index in range(10)]
        with self.assertRaisesRegex(BenchError, "never rose"):
            clock.handover(time, [0.0] * 10, [0.9] * 10)

    def test_a_supply_at_0_v_fails(self):
        with self.assertRaises(BenchError):
            clock.ratio([0.1, 0.2], [0.9, 0.0])

    def test_first_pulses_keep_their_width(self):
        time, waves = lines(cycles=8)
        shares = clock.first_pulses(time, waves, 0.0)
        self.assertGreater(min(shares.values()), 0.98)

    def test_a_shortened_first_pulse_is_seen(self):
        time, waves = lines(cycles=8)
        start = next(index for index, value in enumerate(waves["CK1"]) if value > 0.5)
        cut = start + int(0.5e-6 / 8 / STEP)
        waves["CK1"] = [0.0 if start + 10 < index < cut else value for index, value in enumerate(waves["CK1"])]
        shares = clock.first_pulses(time, waves, 0.0)
        self.assertLess(shares["CK1"], clock.SHORTEST)

    def test_too_few_pulses_after_the_change_over_fail(self):
        time, waves = lines(cycles=3)
        with self.assertRaisesRegex(BenchError, "too few"):
            clock.first_pulses(time, waves, 0.0)


# START SEARCH

class StartSearch(unittest.TestCase):
    def test_the_search_finds_the_threshold_within_its_steps(self):
        calls = []

        def starts(supply):
            calls.append(supply)
            return supply >= 0.3712

        found = clock.lowest_start(starts, 0.2, 0.45, 8)
        self.assertGreaterEqual(found, 0.3712)
        self.assertLess(found - 0.3712, 0.25 / 2 ** 8)
        self.assertEqual(len(calls), 10)

    def test_no_start_at_the_top_fails(self):
        with self.assertRaisesRegex(BenchError, "does not start"):
            clock.lowest_start(lambda supply: False, 0.2, 0.45, 4)

    def test_a_start_at_the_bottom_fails(self):
        with self.assertRaisesRegex(BenchError, "no lower bound"):
            clock.lowest_start(lambda supply: True, 0.2, 0.45, 4)


# A WHOLE RUN
# A made-up run of the study's columns: VB ramps to 0.9 V by 2 us, DET and RUN rise at 1.5 and 2 us, the lines
# run at 4 MHz from RUN, the start ring at 5 MHz until DET, and each supply current is a known constant.

def study():
    import importlib.util

    path = Path(__file__).resolve().parent.parent / "study/clock/osc.py"
    spec = importlib.util.spec_from_file_location("clock_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.STOP, module.TIMES, module.AVERAGE, module.SETTLE = 6e-6, (1e-6, 6e-6), 1e-6, 0.5e-6
    return module


def made_up_run(module):
    time, lines_ = lines(cycles=24, first=0.0)
    shift = int(2e-6 / STEP)
    columns = {"time": time, "v(vin)": [0.45] * len(time)}
    columns["v(vb)"] = [min(0.9, 0.45 * moment / 1e-6) if moment < 2e-6 else 0.9 for moment in time]
    for line, wave in lines_.items():
        columns[f"v({line.lower()})"] = [0.0] * shift + [0.9 * value for value in wave[:len(time) - shift]]
    columns["v(det)"] = [0.9 if moment >= 1.5e-6 else 0.0 for moment in time]
    columns["v(x1.run)"] = [0.9 if moment >= 2e-6 else 0.0 for moment in time]
    ring = [0.45 if (moment * 5e6) % 1 < 0.5 and moment < 1.5e-6 else 0.0 for moment in time]
    columns[f"v(x1.{module.RING.lower()})"] = ring
    columns[f"v(x1.{module.PHASE.lower()})"] = ring
    currents = {}
    for number, part in enumerate(module.PARTS, start=1):
        currents[f"i(v.x1.vprobe_vin_{part.lower()})"] = number * 1e-6
        currents[f"i(v.x1.vprobe_vb_{part.lower()})"] = -number * 0.1e-6
    for name, value in currents.items():
        columns[name] = [value] * len(time)
    columns["i(vin)"] = [-6e-6] * len(time)
    return [columns[name] for name in ["time"] + module.columns()]


class WholeRun(unittest.TestCase):
    def test_figures_of_a_made_up_run(self):
        module = study()
        figures = module.measure(made_up_run(module))
        self.assertAlmostEqual(figures["det_us"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["handover_us"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["vb_at_handover"], 0.9)
        self.assertAlmostEqual(figures["start_mhz"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["run_mhz"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["margin_overlap_ns"], 5.0, delta=0.1)
        self.assertAlmostEqual(figures["margin_nest_before_ns"], 3.0, delta=0.1)
        self.assertEqual(figures["both_low_ns"], 0.0)
        self.assertGreater(figures["first_pulse_share"], 0.98)
        self.assertAlmostEqual(figures["vb_settled"], 0.9)
        self.assertAlmostEqual(figures["i_vin_s_ua"], 1.0)
        self.assertAlmostEqual(figures["i_vb_r_ua"], -0.3)
        self.assertAlmostEqual(figures["i_vin_ua"], 6.0)

    def test_a_run_whose_run_never_rises_reports_it(self):
        module = study()
        table = made_up_run(module)
        table[module.columns().index("v(x1.run)") + 1] = [0.0] * len(table[0])
        figures = module.measure(table)
        self.assertEqual(figures["handover_error"], "RUN never rose")
        self.assertNotIn("run_mhz", figures)

    def test_a_short_table_fails(self):
        module = study()
        table = [column[:10] for column in made_up_run(module)]
        with self.assertRaises(BenchError):
            module.measure(table)


# SUPPLY SPLIT

NETLIST = """* two parts
.subckt cell VIN VB OUT VSS
XSA OUT VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt
+ W=1 L=0.35
XRB OUT VB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35
XRC VB VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
"""


class Supplies(unittest.TestCase):
    def test_each_part_draws_through_its_own_probe(self):
        text = clock.split_supplies(NETLIST, "cell", {"S": "start", "R": "run"})
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt cell_probed VIN VB OUT VSS")
        self.assertIn("XSA OUT VIN_S VIN_S VIN_S sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35", lines)
        self.assertIn("XRB OUT VB_R VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35", lines)
        self.assertIn("XRC VB_R VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2", lines)
        for probe in ("vprobe_vin_s VIN VIN_S 0", "vprobe_vb_s VB VB_S 0", "vprobe_vin_r VIN VIN_R 0",
                      "vprobe_vb_r VB VB_R 0"):
            self.assertIn(probe, lines)
        self.assertEqual(lines[-1], ".ends")

    def test_a_device_goes_to_the_longest_part_its_name_starts_with(self):
        text = clock.split_supplies(NETLIST, "cell", {"S": "start", "R": "run", "RB": "run buffer"})
        lines = text.splitlines()
        self.assertIn("XRB OUT VB_RB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35", lines)
        self.assertIn("XRC VB_R VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2", lines)
        self.assertIn("vprobe_vb_rb VB VB_RB 0", lines)

    def test_a_device_of_no_part_fails(self):
        with self.assertRaisesRegex(BenchError, "XRB belongs to no part"):
            clock.split_supplies(NETLIST, "cell", {"S": "start", "D": "doubler"})

    def test_a_part_with_no_device_fails(self):
        with self.assertRaisesRegex(BenchError, "no device of the part D"):
            clock.split_supplies(NETLIST, "cell", {"S": "start", "R": "run", "D": "doubler"})

    def test_a_missing_cell_or_end_fails(self):
        with self.assertRaisesRegex(BenchError, "no subcircuit"):
            clock.split_supplies(NETLIST, "other", {"S": "start", "R": "run"})
        with self.assertRaisesRegex(BenchError, "no .ends"):
            clock.split_supplies(NETLIST.replace(".ends", ""), "cell", {"S": "start", "R": "run"})


if __name__ == "__main__":
    unittest.main()
