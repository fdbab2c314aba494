import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from sculpt import spice
from sculpt.spice import BenchError


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)


class Output(Folder):
    def test_a_garbled_line_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a)\n 0 1e-6\n 1e-9 1.2e-6x\n")
        with self.assertRaises(BenchError):
            spice.read_table(path, 2)

    def test_a_short_line_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a) i(b)\n 0 1e-6 2e-6\n 1e-9 1.2e-6\n")
        with self.assertRaises(BenchError):
            spice.read_table(path, 3)

    def test_a_value_that_is_not_finite_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a)\n 0 1e-6\n 1e-9 nan\n")
        with self.assertRaises(BenchError):
            spice.read_table(path, 2)

    def test_a_missing_file_fails(self):
        with self.assertRaises(BenchError):
            spice.read_table(self.folder / "none.txt", 2)

    def test_a_header_alone_fails(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a)\n")
        with self.assertRaises(BenchError):
            spice.read_table(path, 2)

    def test_a_table_reads_by_column(self):
        path = self.folder / "data.txt"
        path.write_text(" time i(a) i(b)\n 0 1e-6 2e-6\n 1e-9 1.5e-6 -2e-6\n")
        self.assertEqual(spice.read_table(path, 3), [[0.0, 1e-9], [1e-6, 1.5e-6], [2e-6, -2e-6]])

    def test_a_deck_with_an_error_fails(self):
        deck = "* broken\nxone a 0 nothing_here\n.control\ntran 1n 10n\nwrdata out.txt v(a)\n.endc\n.end\n"
        with self.assertRaises(BenchError):
            spice.simulate(deck, self.folder, "broken", ["out.txt"])

    def test_a_deck_that_writes_nothing_fails(self):
        deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with self.assertRaises(BenchError):
            spice.simulate(deck, self.folder, "quiet", ["out.txt"])

    def test_no_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}), self.assertRaises(BenchError):
            spice.simulate("* none\n.end\n", self.folder, "none", ["out.txt"])


class Kit(unittest.TestCase):
    def test_a_section_reads_with_whole_paths(self):
        text = spice.kit_header("ss", -20, "high", 0.45)
        self.assertIn(".temp -20", text)
        self.assertIn(".param vdd=0.45", text)
        includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        self.assertTrue(includes)
        for path in includes:
            with self.subTest(path=path):
                self.assertTrue(Path(path).is_file())
        self.assertTrue(any("res_high" in path for path in includes))

    def test_an_unknown_section_fails(self):
        with self.assertRaisesRegex(BenchError, "no section nokit"):
            spice.kit_header("nokit", 27, "nom", 0.45)


class Printed(unittest.TestCase):
    def test_figures_come_in_order_and_other_lines_are_left_out(self):
        text = "Circuit: x\nbeta = 2.5e-06\nalpha = -1\nnot = a number\n"
        self.assertEqual(spice.figures_of(text), [("beta", 2.5e-06), ("alpha", -1.0)])

    def test_no_figures_gives_an_empty_list(self):
        self.assertEqual(spice.figures_of("Error: no such vector\n"), [])


class Netlist(Folder):
    def test_a_missing_sheet_fails(self):
        with self.assertRaises(BenchError):
            spice.netlist(self.folder / "none.sch", self.folder, "none.spice")

    def test_a_sheet_netlists_as_a_subcircuit(self):
        path = Path(__file__).resolve().parent.parent / "xschem/sculpt_switch_pair.sch"
        text = spice.netlist(path, self.folder, "pair.spice").read_text()
        self.assertIn(".subckt sculpt_switch_pair IN A B DNW VSS", text)


if __name__ == "__main__":
    unittest.main()
