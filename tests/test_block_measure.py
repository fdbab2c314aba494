import math
import unittest

from sculpt.benches import block
from sculpt.spice import BenchError

VIN = 0.45
STEP = 0.5e-9


def trapezoid(rises, falls, high=VIN, low=0.0, period=400e-9, dips=None, bounces=None):
    """One line over len(rises) cycles: low for a quarter period, a linear rise from low to high, high for half a
    period less the edges, a linear fall. A dip or bounce is a single sample at that level in the middle of the
    plateau of the cycle named."""
    time, wave = [], []
    moment = 0.0
    for cycle, (rise, fall) in enumerate(zip(rises, falls)):
        ramp_up, ramp_down = rise / 0.8, fall / 0.8
        start = cycle * period
        points = [(start, low), (start + period / 4, low), (start + period / 4 + ramp_up, high),
                  (start + 3 * period / 4, high), (start + 3 * period / 4 + ramp_down, low)]
        while moment < start + period:
            level = low
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= moment < t1:
                    level = v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
            if dips and cycle in dips and abs(moment - (start + period / 2)) < STEP / 2:
                level = dips[cycle]
            if bounces and cycle in bounces and abs(moment - (start + 0.9 * period)) < STEP / 2:
                level = bounces[cycle]
            time.append(moment)
            wave.append(level)
            moment += STEP
    time.append(moment)
    wave.append(low)
    return time, wave


class Lines(unittest.TestCase):
    def test_levels_and_edges_of_a_clean_line(self):
        time, wave = trapezoid([8e-9] * 6, [4e-9] * 6)
        figures = block.line_figures(time, wave, VIN, 0.0)
        self.assertAlmostEqual(figures["high"], VIN)
        self.assertAlmostEqual(figures["low"], 0.0)
        self.assertAlmostEqual(figures["amplitude"], VIN)
        self.assertAlmostEqual(figures["rise"], 8e-9, delta=0.05e-9)
        self.assertAlmostEqual(figures["fall"], 4e-9, delta=0.05e-9)

    def test_the_slowest_edge_is_kept_in_either_order(self):
        for rises in ([8e-9, 8e-9, 12e-9, 8e-9, 8e-9, 8e-9], [8e-9, 8e-9, 8e-9, 8e-9, 12e-9, 8e-9]):
            with self.subTest(rises=rises):
                figures = block.line_figures(*trapezoid(rises, [4e-9] * 6), VIN, 0.0)
                self.assertAlmostEqual(figures["rise"], 12e-9, delta=0.05e-9)

    def test_dip_and_bounce_are_the_worst_of_their_plateaus(self):
        for dips in ({3: 0.30, 4: 0.35}, {3: 0.35, 4: 0.30}):
            with self.subTest(dips=dips):
                figures = block.line_figures(*trapezoid([8e-9] * 6, [4e-9] * 6, dips=dips, bounces={4: 0.06}),
                                             VIN, 0.0)
                self.assertAlmostEqual(figures["dip"], 0.30)
                self.assertAlmostEqual(figures["bounce"], 0.06)
                self.assertAlmostEqual(figures["high"], VIN)

    def test_a_line_short_of_90_percent_fails(self):
        # 0.40 V is 88.9 % of the rail, just under HIGH
        time, wave = trapezoid([8e-9] * 6, [4e-9] * 6, high=0.40)
        with self.assertRaisesRegex(BenchError, "does not run from 10% to 90%"):
            block.line_figures(time, wave, VIN, 0.0)

    def test_a_line_just_over_90_percent_passes(self):
        time, wave = trapezoid([8e-9] * 6, [4e-9] * 6, high=0.41)
        self.assertAlmostEqual(block.line_figures(time, wave, VIN, 0.0)["high"], 0.41)

    def test_too_few_cycles_fail(self):
        time, wave = trapezoid([8e-9] * 3, [4e-9] * 3)
        with self.assertRaisesRegex(BenchError, "too few"):
            block.line_figures(time, wave, VIN, 0.0)

    def test_a_garbled_wave_fails(self):
        time, wave = trapezoid([8e-9] * 6, [4e-9] * 6)
        wave[100] = float("nan")
        with self.assertRaises(BenchError):
            block.line_figures(time, wave, VIN, 0.0)


class StartUp(unittest.TestCase):
    def rc(self, tau=10e-6, final=2.0, stop=100e-6, step=0.05e-6):
        time = [index * step for index in range(int(stop / step) + 1)]
        return time, [final * (1 - math.exp(-moment / tau)) for moment in time]

    def test_t90_of_an_rc_rise_by_hand(self):
        # t90 = tau ln 10 = 23.03 us; by 100 us the rise is 4.5e-5 short of its end
        time, vout = self.rc()
        figures = block.start_figures(time, vout, (20e-6, 50e-6), 0.4e-6)
        self.assertAlmostEqual(figures["t90"] * 1e6, 23.03, delta=0.05)
        self.assertTrue(figures["settled"])
        self.assertAlmostEqual(figures["at"][20e-6], 2.0 * (1 - math.exp(-1.98)), delta=0.002)

    def test_settling_just_past_its_limit(self):
        # The mean of 1 - exp(-t/tau) from a to b is 1 - tau/(b - a)·(exp(-a/tau) - exp(-b/tau)), so the last two
        # 0.4 us windows differ by 0.335 % of the final value at 26 us and by 0.270 % at 28 us.
        tau, window = 10e-6, 0.4e-6

        def mean(a, b):
            return 1 - tau / (b - a) * (math.exp(-a / tau) - math.exp(-b / tau))

        for stop, settled in ((26e-6, False), (28e-6, True)):
            with self.subTest(stop=stop):
                final = mean(stop - window, stop)
                change = (final - mean(stop - 2 * window, stop - window)) / final
                self.assertEqual(change <= block.SETTLED, settled)
                time, vout = self.rc(tau=tau, stop=stop, step=0.01e-6)
                figures = block.start_figures(time, vout, (), window)
                self.assertAlmostEqual(figures["change"], change, delta=2e-5)
                self.assertEqual(figures["settled"], settled)

    def test_a_start_from_above_has_no_t90(self):
        time, vout = self.rc()
        vout = [2.0 + 1.0 * math.exp(-moment / 10e-6) for moment in time]
        self.assertIsNone(block.start_figures(time, vout, (), 0.4e-6)["t90"])

    def test_an_output_at_or_below_0_v_fails(self):
        time, vout = self.rc(final=-0.1)
        with self.assertRaisesRegex(BenchError, "not above 0 V"):
            block.start_figures(time, vout, (), 0.4e-6)


class Currents(unittest.TestCase):
    def test_mask_by_line_level(self):
        time = [index * 1e-9 for index in range(101)]
        current = [1e-6 if index < 50 else -3e-6 for index in range(101)]
        line = [0.0 if index < 50 else 0.45 for index in range(101)]
        low = block.masked_mean(time, current, line, 0.045, True, 0, 100e-9)
        high = block.masked_mean(time, current, line, 0.045, False, 0, 100e-9)
        self.assertAlmostEqual(low * 1e6, 0.495, delta=0.01)
        self.assertAlmostEqual(high * 1e6, -1.515, delta=0.01)

    def test_drift_of_a_known_slope(self):
        # 20 pF rising 1 mV a microsecond carries 20 nA, 2 % of 1 uA
        time = [index * 0.1e-6 for index in range(101)]
        vout = [2.0 + 1e3 * moment for moment in time]
        self.assertAlmostEqual(block.drift(time, vout, 20e-12, 1e-6, 2e-6), 0.02, places=6)

    def test_drift_just_past_its_limit_in_either_sense(self):
        for share, moving in ((0.0201, True), (0.0199, False), (-0.0201, True), (-0.0199, False)):
            with self.subTest(share=share):
                self.assertEqual(block.drifting(share), moving)

    def test_a_mask_of_another_length_fails(self):
        with self.assertRaises(BenchError):
            block.masked_mean([0, 1, 2], [1, 1, 1], [0, 0], 0.1, True, 0, 2)


def supplies(**changes):
    values = dict(vin=VIN, source=7e-6, pump_in=1.2e-6, pull_up_high=5.5e-6, pull_up_low=0.3e-6, pull_up_drop=0.1e-6,
                  gate_restore=0.0,
                  kicks=0.15e-6, pull_downs=0.15e-6, control_lines=0.8e-6, rail_header=0.0, plates_pump=0.3e-6,
                  plates_control=0.01e-6)
    values.update(changes)
    return block.Supplies(**values)


class Losses(unittest.TestCase):
    def test_items_by_hand(self):
        # stand-in: VIN delivers 7 uA (3.15 uW) and VB 1.1 uA at 0.9 V a coulomb (0.99 uW), so 4.14 uW in;
        # 2.2 uW out is 53.14 %
        result = block.losses(supplies(vb_source=1.1e-6), 2.2, 1e-6)
        items = result["items"]
        self.assertAlmostEqual(result["pin"] * 1e6, 4.14)
        self.assertAlmostEqual(result["efficiency"] * 100, 53.14, places=2)
        self.assertAlmostEqual(items["pump"] * 1e6, 0.45 * (1.2 + 5.5 - 0.3) - 0.1 - 2.2)
        self.assertAlmostEqual(items["pull-up drop"] * 1e6, 0.1)
        self.assertAlmostEqual(items["control lines"] * 1e6, 0.9 * 0.79)
        self.assertAlmostEqual(items["MIM bottom plates"] * 1e6, 0.45 * 0.3 + 0.9 * 0.01)
        self.assertAlmostEqual(sum(items.values()) + result["pout"], result["pin"])

    def test_doubler_loss_is_its_vin_power_less_the_price_of_its_vb(self):
        # 6 uA from VIN (2.7 uW) for 2.5 uA of VB (2.25 uW at 0.9 V a coulomb) loses 0.45 uW
        result = block.losses(supplies(doubler_vin=6e-6, doubler_vb=-2.5e-6), 2.2, 1e-6)
        self.assertAlmostEqual(result["items"]["VB doubler"] * 1e6, 0.45)

    def test_a_load_of_zero_fails(self):
        with self.assertRaises(BenchError):
            block.losses(supplies(), 2.2, 0.0)

    def test_the_second_computation_by_hand(self):
        # 2.2 V x 1 uA for 4 us out, 7 uA x 4 us from 0.45 V and 1.1 uA x 4 us of VB at 0.9 V in: 53.14 %
        printed = [("charge_in", -28e-12), ("vout_mean", 2.2), ("charge_vb", -4.4e-12)]
        by_charge = block.efficiency_from_charges(printed, 1e-6, VIN, 4e-6)
        self.assertAlmostEqual(by_charge * 100, 53.14, places=2)
        by_items = block.losses(supplies(vb_source=1.1e-6), 2.2, 1e-6)["efficiency"]
        self.assertAlmostEqual(by_charge, by_items, places=9)

    def test_a_missing_or_empty_measure_fails(self):
        with self.assertRaisesRegex(BenchError, "printed no charge_in"):
            block.efficiency_from_charges([("vout_mean", 2.2)], 1e-6, VIN, 4e-6)
        with self.assertRaisesRegex(BenchError, "no charge"):
            block.efficiency_from_charges([("vout_mean", 2.2), ("charge_in", 1e-12)], 1e-6, VIN, 4e-6)


PLATES = {line: (10e-15, 0.8, 4e6) for line in block.LINES}


class Columns(unittest.TestCase):
    def wave(self, running=True):
        time = [index * 1e-9 for index in range(11)]
        wave = {"time": time, "i(vin)": [-8e-6] * 11, "i(vpump)": [1.2e-6] * 11,
                "v(ck1)": [0.0] * 5 + [0.45] * 6, "v(ck2)": [0.45] * 5 + [0.0] * 6}
        for part, value in (("u1", 3e-6), ("u2", 3e-6), ("g", 0.0)):
            wave[f"i(v.xdrv.vprobe_vin_{part})"] = [value] * 11
        for part, value in (("k", 0.2e-6), ("d", 0.1e-6), ("c", 0.8e-6), ("h", 1.15e-6)):
            wave[f"i(v.xdrv.vprobe_vb_{part})"] = [0.01e-6 if part != "h" else value] * 11
            wave[f"i(v.xdrv.vprobe_k_vl_{part})"] = [value - 0.01e-6 if part != "h" else -1.07e-6] * 11
        if running:
            for supply in ("vin", "vb"):
                for part in ("s", "d", "rd", "rr", "rh", "rp", "rc"):
                    wave[f"i(v.xosc.vprobe_{supply}_{part})"] = [-2e-6 if (supply, part) == ("vb", "d") else 1e-7] * 11
        else:
            wave["i(vvb)"] = [-1.1e-6] * 11
            for phase in ("k1", "k2", "p1", "p2", "w1", "w2"):
                wave[f"i(v{phase})"] = [0.0] * 11
        return wave

    def test_columns_map_to_supplies(self):
        found = block.supplies_of(self.wave(), VIN, 0.0, 10e-9, True, PLATES)
        self.assertAlmostEqual(found.source, 8e-6)
        self.assertAlmostEqual(found.pull_up_high + found.pull_up_low, 6e-6)
        # 3 uA through CK1's pull-up while its line is at 0.45 V, and through CK2's while its line is low
        self.assertAlmostEqual(found.pull_up_drop, 0.0)
        self.assertAlmostEqual(found.pull_up_low, 3e-6 * 4.5 / 10 + 3e-6 * 5.5 / 10, delta=0.35e-6)
        self.assertAlmostEqual(found.doubler_vb, -2e-6)
        self.assertAlmostEqual(found.phase_generator, 2e-7)
        # the header takes 1.15 uA and passes the 1.07 uA that the parts draw from the rail (their bodies take
        # another 0.03 uA from VB), so 0.08 uA is its own
        self.assertAlmostEqual(found.kicks, 0.2e-6)
        self.assertAlmostEqual(found.control_lines, 0.8e-6)
        self.assertAlmostEqual(found.rail_header, 1.15e-6 - 1.07e-6)
        stand_in = block.supplies_of(self.wave(False), VIN, 0.0, 10e-9, False, PLATES)
        self.assertAlmostEqual(stand_in.vb_source, 1.1e-6)

    def test_a_missing_column_fails(self):
        wave = self.wave()
        del wave["i(v.xosc.vprobe_vb_rr)"]
        with self.assertRaisesRegex(BenchError, "no column"):
            block.supplies_of(wave, VIN, 0.0, 10e-9, True, PLATES)
        with self.assertRaisesRegex(BenchError, "no column"):
            block.supplies_of(self.wave(), VIN, 0.0, 10e-9, False, PLATES)
        with self.assertRaisesRegex(BenchError, "no bottom plate of CW2"):
            block.supplies_of(self.wave(), VIN, 0.0, 10e-9, True,
                              {line: value for line, value in PLATES.items() if line != "CW2"})

    def test_bottom_plate_cost_against_c_v_squared_by_hand(self):
        # 143 fF swung 0.45 V at 2.5 MHz: C·V·f = 160.9 nA, and C·V²·f = 72.4 nW from VIN
        plates = dict(PLATES, CK1=(143e-15, 0.45, 2.5e6), CK2=(0.0, 0.45, 2.5e6))
        found = block.supplies_of(self.wave(), VIN, 0.0, 10e-9, True, plates)
        self.assertAlmostEqual(found.plates_pump * 1e9, 160.9, delta=0.1)
        items = block.losses(found, 2.2, 1e-6)["items"]
        control = 0.9 * found.plates_control
        self.assertAlmostEqual((items["MIM bottom plates"] - control) * 1e9, 72.4, delta=0.1)


if __name__ == "__main__":
    unittest.main()
