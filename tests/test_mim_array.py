import math
import os
import re
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

from sculpt import spice, tech
from sculpt.cells import CELLS
from sculpt.primitives.mim_array import capacitance_pf, mim_array, units_for

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mim_array_cap.sp"
STANDIN = ROOT / "tests" / "cases" / "mim_standin.spice"
GALLERY = ROOT / "signoff" / "gallery.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice"
CELL_NAMES = ["sculpt_mim_array_smallest", "sculpt_mim_array", "sculpt_mim_array_largest"]

# BY HAND at tt: camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um on the drawn side less 0.025 um (m3_dw), in pF
SMALLEST_PF = (2.00 * 1.975 ** 2 + 0.19 * 4 * 1.975) / 1000  # one unit of 2 um, 0.00930225
TYPICAL_PF = 2 * (2.00 * 24.815 ** 2 + 0.19 * 4 * 24.815) / 1000  # two units of 24.84 um, 2.5008557
LARGEST_UNIT_PF = (2.00 * 29.975 ** 2 + 0.19 * 4 * 29.975) / 1000  # one unit of 30 um, 1.81978225
LARGEST_PF = 16 * LARGEST_UNIT_PF  # 29.116516

# The kit's cap_mim_m3_1 alone, without the MOSFET models that take most of a library load.
MODELS = """.param mc_mm_switch=0 mc_pr_switch=0
.include {kit}/r+c/res_typical__cap_typical.spice
.include {kit}/r+c/res_typical__cap_typical__lin.spice
.include {kit}/sky130_fd_pr__model__r+c.model.spice
.include {kit}/capacitors/sky130_fd_pr__model__cap_mim.model.spice
"""


def run(deck_text):
    """Exit status and every 'name = number' the deck prints, by name."""
    status, figures = spice.printed(deck_text)
    return status, dict(figures)


def with_lines(*lines):
    head, tail = DECK.read_text().split("\n", 1)
    return "\n".join([head, *lines, tail])


def with_standin(**values):
    settings = " ".join(f"{name}={value}" for name, value in values.items())
    return with_lines(f".include {STANDIN}", f".param {settings}")


def row(name):
    with open(GALLERY, "rb") as stream:
        return next(spec for spec in tomllib.load(stream)["spec"] if spec["name"] == name)


class Capacitance(unittest.TestCase):
    def test_gallery_sizes_by_hand(self):
        self.assertAlmostEqual(capacitance_pf(2.0, 1), SMALLEST_PF, delta=1e-12)
        self.assertAlmostEqual(capacitance_pf(24.84, 2), TYPICAL_PF, delta=1e-9)
        self.assertAlmostEqual(capacitance_pf(30.0, 16), LARGEST_PF, delta=1e-9)

    def test_high_and_low_corners_by_hand(self):
        high = (2.231 * 29.9295 ** 2 + 0.35 * 4 * 29.9295) / 1000  # tol_m3 = -0.0455 um
        low = (1.778 * 30.0205 ** 2 + 0.03 * 4 * 30.0205) / 1000  # tol_m3 = +0.0455 um
        self.assertAlmostEqual(capacitance_pf(30.0, 1, "hh"), high, delta=1e-9)
        self.assertAlmostEqual(capacitance_pf(30.0, 1, "ll"), low, delta=1e-9)

    def test_side_at_and_past_each_limit(self):
        capacitance_pf(2.0, 1)
        capacitance_pf(30.0, 1)
        with self.assertRaises(ValueError):
            capacitance_pf(1.995, 1)
        with self.assertRaises(ValueError):
            capacitance_pf(30.005, 1)

    def test_garbled_input(self):
        for side, units, corner in [("2", 1, "tt"), (math.nan, 1, "tt"), (True, 1, "tt"), (-5.0, 1, "tt"),
                                    (10.001, 1, "tt"), (10.0, 0, "tt"), (10.0, 1.5, "tt"), (10.0, True, "tt"),
                                    (10.0, "2", "tt"), (10.0, 1, "ss"), (10.0, 1, None)]:
            with self.subTest(side=side, units=units, corner=corner):
                with self.assertRaises(ValueError):
                    capacitance_pf(side, units, corner)


class UnitsFor(unittest.TestCase):
    def test_pump_capacitor(self):
        self.assertEqual(units_for(2.5), (2, 24.84))
        # one grid step less falls short: 2 x (2.00 x 24.81^2 + 0.76 x 24.81) = 2499.8556 fF
        self.assertLess(2 * (2.00 * 24.81 ** 2 + 0.19 * 4 * 24.81) / 1000, 2.5)

    def test_one_more_unit_just_past_a_full_unit(self):
        self.assertEqual(units_for(LARGEST_UNIT_PF), (1, 30.0))
        units, side = units_for(LARGEST_UNIT_PF + 1e-6)
        self.assertEqual(units, 2)
        self.assertGreaterEqual(capacitance_pf(side, 2), LARGEST_UNIT_PF + 1e-6)
        self.assertLess(capacitance_pf(side - tech.GRID, 2), LARGEST_UNIT_PF + 1e-6)

    def test_smallest_unit_and_just_under_it(self):
        self.assertEqual(units_for(SMALLEST_PF), (1, 2.0))
        # a side of 1.995 um would hold 2.00 x 1.97^2 + 0.76 x 1.97 = 9.259 fF, under the generator's range
        self.assertEqual(units_for(0.009260), (1, 2.0))
        with self.assertRaises(ValueError):
            units_for(0.009259)

    def test_smaller_largest_side(self):
        # a unit of 10 um holds 2.00 x 9.975^2 + 0.76 x 9.975 = 206.58 fF, so 1 pF needs 5
        units, side = units_for(1.0, max_side=10)
        self.assertEqual(units, 5)
        self.assertLessEqual(side, 10.0)
        with self.assertRaises(ValueError):
            units_for(1.0, max_side=30.005)
        with self.assertRaises(ValueError):
            units_for(1.0, max_side=1.995)

    def test_sides_lie_on_the_grid(self):
        for target in (0.01, 0.3, 1.0, 2.5, 7.77, 29.0):
            with self.subTest(target=target):
                _, side = units_for(target)
                self.assertAlmostEqual(side / tech.GRID, round(side / tech.GRID), places=6)

    def test_garbled_target(self):
        for target in (-2.5, 0, 0.0, "2.5", math.nan, math.inf, None, True):
            with self.subTest(target=target):
                with self.assertRaises(ValueError):
                    units_for(target)


class DrawnArray(unittest.TestCase):
    def setUp(self):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU

    def draw(self, name, **sizes):
        return mim_array(self.layout, name, **sizes)

    def texts(self, cell, spec):
        return {shape.text_string for shape in cell.shapes(cell.layout().layer(*spec)).each() if shape.is_text()}

    def merged(self, cell, spec):
        return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()

    def test_gallery_cells_against_their_sizes(self):
        for name in CELL_NAMES:
            with self.subTest(cell=name):
                builder, sizes = CELLS[name]
                cell = builder(self.layout, name, **sizes)
                units = sizes["columns"] * sizes["rows"]
                capm = self.merged(cell, tech.CAPM)
                dbu = cell.layout().dbu
                self.assertEqual(capm.count(), units)
                self.assertAlmostEqual(capm.area() * dbu * dbu, units * sizes["side"] ** 2, places=3)
                for polygon in capm.each():
                    box = polygon.bbox().to_dtype(dbu)
                    self.assertAlmostEqual(box.width(), sizes["side"], places=3)
                    self.assertAlmostEqual(box.height(), sizes["side"], places=3)

                # one met3 sheet, and one met4 top net apart from each unit's bottom-plate strip
                self.assertEqual(self.merged(cell, tech.MET3).count(), 1)
                self.assertEqual(self.merged(cell, tech.MET4).count(), units + 1)
                self.assertEqual(self.texts(cell, tech.PIN[tech.MET4]), {"TOP"})
                self.assertEqual(self.texts(cell, tech.PIN[tech.MET3]), {"BOT"})
                self.assertEqual(self.texts(cell, tech.PIN[tech.MET1]), {"VSS"})

    def test_typical_cell_takes_its_size_from_units_for(self):
        units, side = units_for(2.5)
        _, sizes = CELLS["sculpt_mim_array"]
        self.assertEqual((sizes["columns"] * sizes["rows"], sizes["side"]), (units, side))

    def test_rows_are_three_percent_around_the_asked_value(self):
        for name, cell in [("cap_smallest", "sculpt_mim_array_smallest"), ("cap_typical", "sculpt_mim_array"),
                           ("cap_largest", "sculpt_mim_array_largest")]:
            with self.subTest(row=name):
                _, sizes = CELLS[cell]
                asked = capacitance_pf(sizes["side"], sizes["columns"] * sizes["rows"])
                spec = row(name)
                self.assertEqual(spec["cell"], cell)
                self.assertGreaterEqual(spec["min"], 0.97 * asked)
                self.assertLessEqual(spec["max"], 1.03 * asked)
                self.assertLess(spec["min"], 0.9701 * asked)
                self.assertGreater(spec["max"], 1.0299 * asked)

    def test_without_substrate_ring(self):
        cell = self.draw("bare", side=4.0, columns=3, rows=2, substrate_ring=False)
        self.assertEqual(self.merged(cell, tech.CAPM).count(), 6)
        self.assertEqual(self.merged(cell, tech.TAP).count(), 0)
        self.assertEqual(self.texts(cell, tech.PIN[tech.MET1]), set())
        self.assertEqual(self.texts(cell, tech.PIN[tech.MET4]) | self.texts(cell, tech.PIN[tech.MET3]), {"TOP", "BOT"})

    def test_bad_sizes(self):
        for sizes in [dict(side=1.995, columns=1, rows=1), dict(side=30.005, columns=1, rows=1),
                      dict(side=4.0, columns=0, rows=1), dict(side=4.0, columns=1, rows=1.5),
                      dict(side="4", columns=1, rows=1)]:
            with self.subTest(**sizes):
                with self.assertRaises(ValueError):
                    self.draw("bad", **sizes)


class CapacitanceBench(unittest.TestCase):
    def test_schematic_netlists_match_the_hand_calculation(self):
        netlists = []
        for cell in CELL_NAMES:
            target = f"build/netlist/{cell}.spice"
            result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True, timeout=120)
            self.assertEqual(result.returncode, 0, f"make {target}: {result.stderr.strip()}")
            netlists.append(f".include {ROOT / target}")
        status, figures = run(with_lines(MODELS.format(kit=KIT), *netlists))
        self.assertEqual(status, 0)
        for name, want in [("cap_smallest_pf", SMALLEST_PF), ("cap_typical_pf", TYPICAL_PF),
                           ("cap_largest_pf", LARGEST_PF)]:
            self.assertAlmostEqual(figures[name], want, delta=want * 0.01, msg=name)
        for name in ("bottom_smallest_ff", "bottom_typical_ff", "bottom_largest_ff"):
            self.assertEqual(figures[name], 0.0, name)

    def test_each_capacitance_is_read_from_its_own_source(self):
        status, figures = run(with_standin(cplates="1p", cbottom="10f", ctop="3f"))
        self.assertEqual(status, 0)
        expected = {"cap_smallest_pf": 0.01, "cap_typical_pf": 1.0, "cap_largest_pf": 10.0,
                    "bottom_smallest_ff": 0.1, "bottom_typical_ff": 10.0, "bottom_largest_ff": 100.0}
        self.assertEqual(set(figures), set(expected))
        for name, want in expected.items():
            self.assertAlmostEqual(figures[name], want, delta=want * 1e-4, msg=name)

    def test_unequal_values_in_the_other_order(self):
        _, figures = run(with_standin(cplates="10f", cbottom="1p", ctop="3f"))
        self.assertAlmostEqual(figures["cap_typical_pf"], 0.01, delta=1e-6)
        self.assertAlmostEqual(figures["bottom_typical_ff"], 1000.0, delta=0.1)

    def test_just_past_the_typical_row_either_way(self):
        spec = row("cap_typical")
        _, figures = run(with_standin(cplates=f"{1.031 * TYPICAL_PF}p"))
        self.assertGreater(figures["cap_typical_pf"], spec["max"])
        _, figures = run(with_standin(cplates=f"{0.969 * TYPICAL_PF}p"))
        self.assertLess(figures["cap_typical_pf"], spec["min"])

    def test_missing_cell_gives_no_figures(self):
        _, figures = run(DECK.read_text())
        self.assertEqual(figures, {})

    def test_garbled_cell_gives_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.spice"
            garbled.write_text("".join(f".subckt {cell} top bot vss\ncplates top\n" for cell in CELL_NAMES))
            _, figures = run(with_lines(f".include {garbled}"))
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
