import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

import klayout.db as db

from sculpt import magic, route, tech
from sculpt.checks import capm
from sculpt.checks.guard_rings import GDS_HEADER
from tests.cases import capm_cases as cases

ROOT = Path(__file__).resolve().parent.parent


def found(report):
    return {(failure.rule, failure.item, round(failure.x, 3), round(failure.y, 3)) for failure in report.failures}


class CapmTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def check(self, built, name="case"):
        layout, positions = built
        return capm.check(cases.write(layout, self.folder, name)), positions

    def assertPasses(self, built, units=1):
        report, _ = self.check(built)
        self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))
        self.assertEqual(report.units, units)
        return report

    def assertFailsWith(self, built, expected):
        """`expected` holds (layer, position name) and must match the failures exactly."""
        report, positions = self.check(built)
        wanted = {("capm.10", layer) + positions[where] for layer, where in expected}
        self.assertEqual(found(report), wanted, "\n".join(map(str, report.failures)))
        return report

    def cli(self, *paths):
        return subprocess.run([sys.executable, "-m", "sculpt.checks.capm", *map(str, paths)],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)


# STRADDLES


class Straddles(CapmTest):
    def test_each_layer_across_the_edge_fails(self):
        self.assertEqual(set(capm.LAYERS), set(cases.LAYERS))
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertFailsWith(cases.straddle(name), {(name, "crossing")})

    def test_met1_just_past_the_edge_fails(self):
        self.assertFailsWith(cases.met1_edge(tech.GRID), {("met1", "crossing")})

    def test_strip_across_two_units_fails_at_each(self):
        self.assertFailsWith(cases.bridge(), {("met1", "left"), ("met1", "right")})

    def test_enclosing_shape_with_one_edge_just_inside_fails(self):
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertFailsWith(cases.flush(-tech.GRID, name), {(name, "edge")})


# EDGES INSIDE A UNIT
# The kit's deck codes capm.10 as any edge of the layer inside capm, stricter than the rule's word "straddle".


class EdgesInside(CapmTest):
    def test_island_inside_a_unit_fails_on_every_layer(self):
        self.assertFailsWith(cases.island(), {(name, name) for name in cases.LAYERS})

    def test_island_says_its_edges_are_inside(self):
        report, _ = self.check(cases.island())
        self.assertTrue(report.failures)
        for failure in report.failures:
            self.assertIn("has its edges inside the capm shape centred at (0.000, 0.000) um", str(failure))

    def test_island_5nm_inside_the_edge_fails(self):
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertFailsWith(cases.enclosing(-tech.GRID, name), {(name, "unit")})

    def test_met1_ending_on_the_edge_from_inside_fails(self):
        # Its edge on the capm edge is not flagged, but its other three edges lie inside.
        self.assertFailsWith(cases.met1_edge(0.0), {("met1", "crossing")})


# LEGAL SHAPES


class Legal(CapmTest):
    def test_shape_enclosing_a_unit_passes(self):
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertPasses(cases.enclosing(2.0, name))

    def test_shape_5nm_past_the_edge_all_round_passes(self):
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertPasses(cases.enclosing(tech.GRID, name))

    def test_shape_with_every_edge_on_the_capm_edge_passes(self):
        # The deck removes capm's own edges, so an edge exactly on the capm edge is no error.
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertPasses(cases.enclosing(0.0, name))

    def test_enclosing_shape_with_one_edge_on_the_capm_edge_passes(self):
        for name in cases.LAYERS:
            with self.subTest(layer=name):
                self.assertPasses(cases.flush(0.0, name))

    def test_enclosing_shape_with_one_edge_just_outside_passes(self):
        self.assertPasses(cases.flush(tech.GRID))

    def test_met1_touching_from_outside_passes(self):
        self.assertPasses(cases.outside(0.0))

    def test_met1_clear_of_the_unit_passes(self):
        self.assertPasses(cases.outside(1.0))

    def test_no_capm_passes_with_nothing_checked(self):
        report = capm.check(cases.write(cases.no_capm(), self.folder, "metal"))
        self.assertEqual((report.failures, report.units), ([], 0))
        self.assertIn("pass, 0 failures, 0 capm shapes checked", report.summary())


# TWO UNITS


class Pairs(CapmTest):
    def test_both_straddles_are_named_in_every_order(self):
        for left_first in (True, False):
            for mirrored in (False, True):
                with self.subTest(left_first=left_first, mirrored=mirrored):
                    report = self.assertFailsWith(cases.pair(left_first, mirrored),
                                                  {("met1", "met1"), ("poly", "poly")})
                    self.assertEqual(report.units, 2)


# MAGIC'S OWN UNIT


class MagicUnit(CapmTest):
    def unit(self):
        layout = db.Layout()
        layout.dbu = tech.DBU
        cell = magic.place(layout, "cap_mim_m3_1", w=10.0, l=10.0)
        return layout, cell

    def test_cap_mim_m3_1_passes(self):
        layout, _ = self.unit()
        report = capm.check(cases.write(layout, self.folder, "mim"))
        self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))
        self.assertEqual(report.units, 1)

    def test_cap_mim_m3_1_with_met1_across_its_edge_fails(self):
        layout, cell = self.unit()
        box = db.Region(cell.begin_shapes_rec(layout.layer(*tech.CAPM))).bbox().to_dtype(layout.dbu)
        route.rect(cell, tech.MET1, box.right - 1.0, box.center().y - 1.0, box.right + 1.0, box.center().y + 1.0)
        report = capm.check(cases.write(layout, self.folder, "mim_met1"))
        self.assertEqual([(failure.rule, failure.item) for failure in report.failures], [("capm.10", "met1")])

    def test_cap_mim_m3_1_with_a_met1_island_inside_fails(self):
        layout, cell = self.unit()
        centre = db.Region(cell.begin_shapes_rec(layout.layer(*tech.CAPM))).bbox().to_dtype(layout.dbu).center()
        route.rect(cell, tech.MET1, centre.x - 1.0, centre.y - 1.0, centre.x + 1.0, centre.y + 1.0)
        report = capm.check(cases.write(layout, self.folder, "mim_island"))
        self.assertEqual([(failure.rule, failure.item, round(failure.x, 3), round(failure.y, 3))
                          for failure in report.failures],
                         [("capm.10", "met1", round(centre.x, 3), round(centre.y, 3))])


# CANNOT RUN


class CannotRun(CapmTest):
    def files(self):
        good = cases.write(cases.straddle("met1")[0], self.folder, "good")
        return {
            "missing file": self.folder / "absent.gds",
            "directory": self.folder,
            "text file": cases.text_file(self.folder, "text"),
            "random bytes behind a GDS header": cases.garbled(self.folder, "headed", header=GDS_HEADER),
            "truncated stream": cases.truncated(good, self.folder, "truncated"),
            "empty file": cases.garbled(self.folder, "zero", size=0),
            "OASIS stream": cases.write(cases.straddle("met1")[0], self.folder, "oasis", "OASIS"),
            "two top cells": cases.write(cases.two_tops(), self.folder, "two_tops"),
        }

    def test_check_raises(self):
        for name, path in self.files().items():
            with self.subTest(file=name):
                with self.assertRaises(capm.CheckError):
                    capm.check(path)

    def test_cli_exits_2(self):
        for name, path in self.files().items():
            with self.subTest(file=name):
                result = self.cli(path)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn("cannot run", result.stdout)
                self.assertNotIn(": pass,", result.stdout)


# COMMAND LINE


class CommandLine(CapmTest):
    def test_exit_codes(self):
        good = cases.write(cases.enclosing()[0], self.folder, "good")
        bad = cases.write(cases.straddle("poly")[0], self.folder, "bad")
        island = cases.write(cases.island()[0], self.folder, "island")
        absent = self.folder / "absent.gds"
        for paths, status in (((good,), 0), ((bad,), 1), ((island,), 1), ((good, bad), 1), ((bad, good), 1),
                              ((good, island), 1), ((bad, absent), 2), ((absent, good), 2)):
            with self.subTest(files=[path.name for path in paths]):
                result = self.cli(*paths)
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)

    def test_report_lines(self):
        bad = cases.write(cases.straddle("li1")[0], self.folder, "bad")
        lines = self.cli(bad).stdout.splitlines()
        self.assertEqual(len(lines), 2, lines)
        self.assertIn("capm.10: li1 at (4.500, 0.000) um crosses the edge of the capm shape", lines[0])
        self.assertIn("FAIL, 1 failures, 1 capm shapes checked", lines[1])

    def test_island_report_lines(self):
        path = cases.write(cases.island()[0], self.folder, "island")
        lines = self.cli(path).stdout.splitlines()
        self.assertEqual(len(lines), 7, lines)
        self.assertIn("capm.10: nwell at (0.000, 0.000) um has its edges inside the capm shape", "\n".join(lines))
        self.assertIn("FAIL, 6 failures, 1 capm shapes checked", lines[-1])

    def test_no_capm_line(self):
        path = cases.write(cases.no_capm(), self.folder, "metal")
        result = self.cli(path)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.strip(), f"{path}: pass, 0 failures, 0 capm shapes checked")

    def test_crash_exits_2(self):
        good = cases.write(cases.enclosing()[0], self.folder, "good")
        output = io.StringIO()
        with mock.patch.object(capm, "check", side_effect=ValueError("injected")), redirect_stdout(output):
            status = capm.main([str(good)])
        self.assertEqual(status, 2)
        self.assertIn("cannot run, the check crashed", output.getvalue())

    def test_no_file_is_a_usage_error(self):
        self.assertEqual(self.cli().returncode, 2)


if __name__ == "__main__":
    unittest.main()
