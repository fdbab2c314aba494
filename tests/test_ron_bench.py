import tempfile
import unittest
from pathlib import Path

from sculpt import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "switch_pair_ron.sp"
STANDIN = ROOT / "tests" / "cases" / "ron_standin.spice"


run = spice.printed


def with_standin(ra, rb):
    deck = DECK.read_text()
    head, tail = deck.split("\n", 1)
    return f"{head}\n.include {STANDIN}\n.param ra={ra} rb={rb}\n{tail}"


class RonBench(unittest.TestCase):
    def test_each_device_is_measured_under_its_size(self):
        status, figures = run(with_standin("10k", "20k"))
        self.assertEqual(status, 0)
        expected = [("smallest_kohm", 10.0), ("smallest_kohm", 20.0), ("typical_kohm", 1.0),
                    ("typical_kohm", 2.0), ("largest_kohm", 0.1), ("largest_kohm", 0.2)]
        self.assertEqual([name for name, _ in figures], [name for name, _ in expected])
        for (_, value), (_, want) in zip(figures, expected):
            self.assertAlmostEqual(value, want, delta=want * 1e-3)

    def test_unequal_devices_in_the_other_order(self):
        _, figures = run(with_standin("20k", "10k"))
        smallest = [value for name, value in figures if name == "smallest_kohm"]
        self.assertAlmostEqual(smallest[0], 20.0, delta=0.02)
        self.assertAlmostEqual(smallest[1], 10.0, delta=0.02)

    def test_a_resistance_just_past_the_typical_row_is_printed_above_it(self):
        _, figures = run(with_standin("201k", "10k"))
        typical = [value for name, value in figures if name == "typical_kohm"]
        self.assertGreater(max(typical), 20.0)

    def test_missing_cell_gives_no_figures(self):
        deck = DECK.read_text()
        _, figures = run(deck)
        self.assertEqual(figures, [])

    def test_garbled_cell_gives_no_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.spice"
            garbled.write_text(".subckt sculpt_switch_pair in a b\nra a in\n")
            head, tail = with_standin("10k", "20k").split("\n", 1)
            _, figures = run(f"{head}\n.include {garbled}\n{tail}")
        self.assertEqual(figures, [])


if __name__ == "__main__":
    unittest.main()
