import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

from sculpt import cells, tech
from sculpt.checks import guard_rings
from tests.cases import guard_ring_cases as cases

ROOT = Path(__file__).resolve().parent.parent


def found(report):
    return {(failure.rule, failure.item, round(failure.x, 3), round(failure.y, 3)) for failure in report.failures}


class GuardRingTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def check(self, built, name="case"):
        layout, positions = built
        return guard_rings.check(cases.write(layout, self.folder, name)), positions

    def assertPasses(self, built):
        report, _ = self.check(built)
        self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))
        self.assertGreater(report.transistors, 0)
        return report

    def assertFailsWith(self, built, expected):
        """`expected` holds (rule, item, position name) and must match the failures exactly."""
        report, positions = self.check(built)
        wanted = {(rule, item) + positions[where] for rule, item, where in expected}
        self.assertEqual(found(report), wanted, "\n".join(map(str, report.failures)))
        return report

    def cli(self, *paths):
        return subprocess.run([sys.executable, "-m", "sculpt.checks.guard_rings", *map(str, paths)],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)


# COMPLETE RINGS


class CompleteRings(GuardRingTest):
    def test_pocket_in_deep_nwell_in_substrate(self):
        report = self.assertPasses(cases.pocket_nmos())
        self.assertEqual((report.transistors, report.deep_wells), (1, 1))

    def test_pmos_in_nwell_ring(self):
        report = self.assertPasses(cases.nwell_pmos())
        self.assertEqual((report.transistors, report.deep_wells), (1, 0))

    def test_deep_nwell_with_nothing_inside(self):
        report, _ = self.check(cases.bare_deep_nwell())
        self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))
        self.assertEqual((report.transistors, report.deep_wells), (0, 1))

    def test_gate_in_two_halves_is_one_transistor(self):
        report = self.assertPasses(cases.split_gate())
        self.assertEqual(report.transistors, 1)

    def test_nmos_in_substrate_ring(self):
        report = self.assertPasses(cases.substrate_nmos())
        self.assertEqual((report.transistors, report.deep_wells), (1, 0))


# MISSING RINGS


class MissingRings(GuardRingTest):
    def test_pocket_ring_missing(self):
        # The deep n-well and substrate rings still enclose the device and must not count.
        self.assertFailsWith(cases.pocket_nmos(pocket="missing"), {("guard.pocket", "NMOS gate", "device")})

    def test_nwell_ring_missing(self):
        self.assertFailsWith(cases.nwell_pmos(nwell="missing"), {("guard.nwell", "PMOS gate", "device")})

    def test_deep_nwell_ring_missing(self):
        self.assertFailsWith(cases.pocket_nmos(dnwell="missing"), {("guard.dnwell", "deep n-well", "deep well")})

    def test_substrate_ring_missing_around_deep_nwell(self):
        self.assertFailsWith(cases.pocket_nmos(substrate="missing"), {("guard.substrate", "deep n-well", "deep well")})

    def test_deep_nwell_ring_missing_with_nothing_inside(self):
        self.assertFailsWith(cases.bare_deep_nwell(dnwell="missing"), {("guard.dnwell", "deep n-well", "deep well")})

    def test_nwell_ring_missing_in_deep_nwell(self):
        # The deep n-well's own n+ ring lies in another n-well and must not count.
        self.assertFailsWith(cases.pmos_in_deep_nwell(), {("guard.nwell", "PMOS gate", "device")})

    def test_p_tap_outside_deep_nwell_ring(self):
        self.assertFailsWith(cases.stray_pocket_tap(), {("guard.dnwell", "deep n-well", "deep well")})

    def test_substrate_ring_missing_around_nmos(self):
        self.assertFailsWith(cases.substrate_nmos(substrate="missing"), {("guard.substrate", "NMOS gate", "device")})


# ONE GRID STEP


class Gaps(GuardRingTest):
    SCENES = {
        "pocket": (lambda style: cases.pocket_nmos(pocket=style), ("guard.pocket", "NMOS gate", "device")),
        "dnwell": (lambda style: cases.pocket_nmos(dnwell=style), ("guard.dnwell", "deep n-well", "deep well")),
        "substrate around deep n-well": (lambda style: cases.pocket_nmos(substrate=style),
                                         ("guard.substrate", "deep n-well", "deep well")),
        "substrate": (lambda style: cases.substrate_nmos(substrate=style), ("guard.substrate", "NMOS gate", "device")),
        "nwell": (lambda style: cases.nwell_pmos(nwell=style), ("guard.nwell", "PMOS gate", "device")),
    }

    def test_gap_of_one_grid_step_fails(self):
        for name, (scene, failure) in self.SCENES.items():
            with self.subTest(ring=name):
                self.assertFailsWith(scene("gap"), {failure})

    def test_notch_leaving_one_grid_step_passes(self):
        for name, (scene, _) in self.SCENES.items():
            with self.subTest(ring=name):
                self.assertPasses(scene("notch"))


# GATES ACROSS A WELL EDGE


class Straddling(GuardRingTest):
    def test_gate_across_deep_nwell_edge(self):
        self.assertFailsWith(cases.straddling(tech.DNWELL),
                             {("guard.pocket", "NMOS gate", "device"), ("guard.dnwell", "deep n-well", "well")})

    def test_gate_across_nwell_edge(self):
        self.assertFailsWith(cases.straddling(tech.NWELL),
                             {("guard.implant", "gate", "device"), ("guard.nwell", "PMOS gate", "device")})


# WRONG KIND


class WrongKind(GuardRingTest):
    def test_n_tap_pocket_ring(self):
        self.assertFailsWith(cases.pocket_nmos(pocket="swapped"), {("guard.pocket", "NMOS gate", "device")})

    def test_nwell_ring_around_pocket_nmos(self):
        self.assertFailsWith(cases.pocket_nmos(pocket="nwell"), {("guard.implant", "gate", "device")})

    def test_p_tap_deep_nwell_ring(self):
        self.assertFailsWith(cases.pocket_nmos(dnwell="swapped"), {("guard.dnwell", "deep n-well", "deep well")})

    def test_n_tap_substrate_ring(self):
        self.assertFailsWith(cases.substrate_nmos(substrate="swapped"), {("guard.substrate", "NMOS gate", "device")})

    def test_substrate_ring_around_pmos(self):
        self.assertFailsWith(cases.nwell_pmos(nwell="substrate"), {("guard.nwell", "PMOS gate", "device")})

    def test_p_tap_in_deep_nwell_band_is_no_pocket_ring(self):
        self.assertFailsWith(cases.pocket_nmos(pocket="missing", dnwell="swapped"),
                             {("guard.pocket", "NMOS gate", "device"), ("guard.dnwell", "deep n-well", "deep well")})

    def test_n_tap_outside_nwell_is_no_deep_nwell_ring(self):
        self.assertFailsWith(cases.pocket_nmos(pocket="swapped", dnwell="missing"),
                             {("guard.pocket", "NMOS gate", "device"), ("guard.dnwell", "deep n-well", "deep well")})

    def test_p_tap_in_nwell_is_no_substrate_ring(self):
        style = ("dnwell", "swapped", "no dnwell")
        self.assertFailsWith(cases.substrate_nmos(substrate=style), {("guard.substrate", "NMOS gate", "device")})

    def test_p_tap_nwell_ring(self):
        self.assertFailsWith(cases.nwell_pmos(nwell="swapped"), {("guard.nwell", "PMOS gate", "device")})


# TWO DEVICES


class Pairs(GuardRingTest):
    FAILURES = {
        "substrate": ("guard.substrate", "NMOS gate"),
        "nwell": ("guard.nwell", "PMOS gate"),
        "pocket": ("guard.pocket", "NMOS gate"),
    }

    def test_bare_device_is_named_in_every_order(self):
        for scene, (rule, item) in self.FAILURES.items():
            for ringed_first in (True, False):
                for mirrored in (False, True):
                    with self.subTest(scene=scene, ringed_first=ringed_first, mirrored=mirrored):
                        report = self.assertFailsWith(cases.pair(scene, ringed_first, mirrored), {(rule, item, "bare")})
                        self.assertEqual(report.transistors, 2)


# CANNOT RUN


class CannotRun(GuardRingTest):
    def files(self):
        good = cases.write(cases.substrate_nmos()[0], self.folder, "good")
        return {
            "missing file": self.folder / "absent.gds",
            "directory": self.folder,
            "random bytes": cases.garbled(self.folder, "random"),
            "random bytes behind a GDS header": cases.garbled(self.folder, "headed", header=guard_rings.GDS_HEADER),
            "truncated stream": cases.truncated(good, self.folder, "truncated"),
            "empty file": cases.garbled(self.folder, "zero", size=0),
            "OASIS stream": cases.write(cases.substrate_nmos()[0], self.folder, "oasis", "OASIS"),
            "empty top cell": cases.write(cases.nothing(with_metal=False), self.folder, "empty"),
            "metal only": cases.write(cases.nothing(), self.folder, "metal"),
            "two top cells": cases.write(cases.two_tops(), self.folder, "two_tops"),
        }

    def test_check_raises(self):
        for name, path in self.files().items():
            with self.subTest(file=name):
                with self.assertRaises(guard_rings.CheckError):
                    guard_rings.check(path)

    def test_cli_exits_2(self):
        for name, path in self.files().items():
            with self.subTest(file=name):
                result = self.cli(path)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn("cannot run", result.stdout)
                self.assertNotIn(": pass,", result.stdout)


# COMMAND LINE


class CommandLine(GuardRingTest):
    def test_exit_codes(self):
        good = cases.write(cases.pocket_nmos()[0], self.folder, "good")
        bad = cases.write(cases.pocket_nmos(pocket="missing")[0], self.folder, "bad")
        absent = self.folder / "absent.gds"
        for paths, status in (((good,), 0), ((bad,), 1), ((good, bad), 1), ((bad, absent), 2), ((absent, good), 2)):
            with self.subTest(files=[path.name for path in paths]):
                result = self.cli(*paths)
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)

    def test_report_lines(self):
        bad = cases.write(cases.pocket_nmos(pocket="missing")[0], self.folder, "bad")
        lines = self.cli(bad).stdout.splitlines()
        self.assertEqual(len(lines), 2, lines)
        self.assertIn("guard.pocket: NMOS gate at (3.000, -2.000) um", lines[0])
        self.assertIn("FAIL, 1 failures, 1 transistors and 1 deep n-wells checked", lines[1])

    def test_crash_exits_2(self):
        good = cases.write(cases.pocket_nmos()[0], self.folder, "good")
        output = io.StringIO()
        with mock.patch.object(guard_rings, "check", side_effect=ValueError("injected")), redirect_stdout(output):
            status = guard_rings.main([str(good)])
        self.assertEqual(status, 2)
        self.assertIn("cannot run, the check crashed", output.getvalue())

    def test_no_file_is_a_usage_error(self):
        self.assertEqual(self.cli().returncode, 2)


# BUILT CELLS


class BuiltCells(GuardRingTest):
    def built(self, name):
        return cells.build(name, Path(self.folder) / f"{name}.gds")

    def test_switch_pair_passes(self):
        report = guard_rings.check(self.built("sculpt_switch_pair"))
        self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))
        self.assertEqual((report.transistors, report.deep_wells), (4, 1))

    def test_switch_pair_sizes_pass(self):
        for name in ("sculpt_switch_pair_smallest", "sculpt_switch_pair_largest"):
            with self.subTest(cell=name):
                report = guard_rings.check(self.built(name))
                self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))

    def test_stage_passes(self):
        report = guard_rings.check(self.built("sculpt_stage"))
        self.assertEqual(report.failures, [], "\n".join(map(str, report.failures)))
        self.assertEqual((report.transistors, report.deep_wells), (12, 1))

    def test_switch_pair_without_pocket_tap_fails(self):
        path = cases.without_pocket_tap(self.built("sculpt_switch_pair"), self.folder, "no_pocket")
        report = guard_rings.check(path)
        self.assertEqual({failure.rule for failure in report.failures}, {"guard.pocket"})
        self.assertEqual(len(report.failures), report.transistors)

    def test_switch_pair_with_substrate_gap_fails(self):
        path = cases.with_substrate_gap(self.built("sculpt_switch_pair"), self.folder, "substrate_gap")
        report = guard_rings.check(path)
        self.assertEqual([(failure.rule, failure.item) for failure in report.failures],
                         [("guard.substrate", "deep n-well")])


if __name__ == "__main__":
    unittest.main()
