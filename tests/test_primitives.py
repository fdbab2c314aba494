import unittest

import klayout.db as db

from sculpt import magic, tech
from sculpt.primitives import switch_pair
from sculpt.primitives.guard_ring import KINDS, ring


def texts(cell, spec):
    layout = cell.layout()
    return {shape.text_string for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()}


class GuardRing(unittest.TestCase):
    def test_every_kind_is_closed_and_labelled(self):
        for kind in KINDS:
            with self.subTest(kind=kind):
                layout = db.Layout()
                cell = layout.create_cell("ring")
                drawn = ring(cell, kind, db.DBox(0, 0, 4, 3), "NODE")
                tap = db.Region(cell.shapes(layout.layer(*tech.TAP))).merged()
                self.assertEqual(tap.count(), 1)
                self.assertEqual(tap.holes().count(), 1)
                self.assertTrue(drawn.tap.inside(drawn.extent))
                self.assertTrue(drawn.inner.inside(drawn.tap))
                self.assertEqual(texts(cell, tech.LABEL[tech.MET1]), {"NODE"})

    def test_deep_nwell_sits_inside_its_nwell_band(self):
        layout = db.Layout()
        cell = layout.create_cell("ring")
        drawn = ring(cell, "dnwell", db.DBox(0, 0, 4, 3))
        deep = db.Region(cell.shapes(layout.layer(*tech.DNWELL))).bbox().to_dtype(layout.dbu)
        well = db.Region(cell.shapes(layout.layer(*tech.NWELL))).bbox().to_dtype(layout.dbu)
        self.assertAlmostEqual(deep.left - drawn.inner.left, -tech.DNWELL_NWELL_INSIDE, places=3)
        self.assertGreaterEqual(deep.left - well.left, tech.DNWELL_NWELL_OUTSIDE - 1e-9)

    def test_unknown_kind(self):
        layout = db.Layout()
        with self.assertRaises(ValueError):
            ring(layout.create_cell("ring"), "moat", db.DBox(0, 0, 4, 3))


class SwitchPair(unittest.TestCase):
    def test_two_fingers_need_room_for_two_via_rows(self):
        switch_pair.check_size(0.8, 0.35, 2)
        switch_pair.check_size(0.42, 0.35, 1)
        with self.assertRaises(ValueError):
            switch_pair.check_size(0.795, 0.35, 2)

    def test_mixed_finger_counts_in_a_pocket_are_refused(self):
        with self.assertRaises(ValueError):
            switch_pair._check_pocket({"w": 1.0, "nf": 1}, {"w": 1.0, "nf": 2})
        with self.assertRaises(ValueError):
            switch_pair._check_pocket({"w": 0.795, "nf": 2}, {"w": 1.0, "nf": 2})
        switch_pair._check_pocket({"w": 0.8, "nf": 2}, {"w": 1.0, "nf": 4})

    def test_device_limits_come_from_the_bridge(self):
        with self.assertRaises(magic.MagicError):
            switch_pair.check_size(1.0, 0.345, 1)
        with self.assertRaises(magic.MagicError):
            switch_pair.check_size(0.415, 0.35, 1)

    def test_ports_are_labelled_on_metal(self):
        layout = db.Layout()
        cell = switch_pair.switch_pair(layout, "pair", w=1.0, l=0.35, nf=2)
        self.assertEqual(texts(cell, tech.PIN[tech.MET3]), {"IN", "A", "B"})
        self.assertEqual(texts(cell, tech.PIN[tech.MET1]), {"DNW", "VSS"})


if __name__ == "__main__":
    unittest.main()
