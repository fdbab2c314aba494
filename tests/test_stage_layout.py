import unittest

import klayout.db as db

from sculpt import tech
from sculpt.blocks import stage
from sculpt.primitives.mim_array import units_for


def texts(cell, spec):
    layout = cell.layout()
    return {shape.text_string for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()}


def merged(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()


class Stage(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout = db.Layout()
        cls.layout.dbu = tech.DBU
        cls.cell = stage.stage(cls.layout, "stage")

    def test_every_port_is_labelled_in_the_top_cell(self):
        labelled = set()
        for spec in (tech.MET1, tech.MET3, tech.MET4):
            labelled |= texts(self.cell, tech.PIN[spec])
        self.assertEqual(labelled, set(stage.PORTS))

    def test_pump_capacitor_is_the_one_asked_for(self):
        self.assertEqual(units_for(2.5), (stage.SIZES["pump"]["units"], stage.SIZES["pump"]["side"]))

    def test_one_deep_nwell_and_three_pockets(self):
        self.assertEqual(merged(self.cell, tech.DNWELL).count(), 1)
        deep = merged(self.cell, tech.DNWELL)
        pockets = deep - merged(self.cell, tech.NWELL)
        self.assertEqual(pockets.count(), 3)

    def test_pmos_wells_keep_clear_of_the_deep_nwell(self):
        deep = merged(self.cell, tech.DNWELL)
        wells = merged(self.cell, tech.NWELL).not_interacting(deep)
        self.assertEqual(wells.count(), 2)
        spacing = int(round(tech.DNWELL_NWELL_SPACE / tech.DBU))
        self.assertTrue(deep.separation_check(wells, spacing).is_empty())
        self.assertFalse(deep.separation_check(wells, spacing + 1000).is_empty())

    def test_no_transistor_under_the_capacitors(self):
        capm = merged(self.cell, tech.CAPM)
        for spec in (tech.DIFF, tech.POLY, tech.NWELL, tech.DNWELL):
            with self.subTest(layer=spec):
                self.assertTrue((merged(self.cell, spec) & capm).is_empty())

    def test_risers_too_close_are_refused(self):
        near = [stage.Exit("A", 0.0, 0.0), stage.Exit("B", 0.695, 0.0)]
        with self.assertRaises(ValueError):
            stage._check_risers(near)
        with self.assertRaises(ValueError):
            stage._check_risers(list(reversed(near)))
        stage._check_risers([stage.Exit("A", 0.0, 0.0), stage.Exit("B", 0.7, 0.0)])


if __name__ == "__main__":
    unittest.main()
