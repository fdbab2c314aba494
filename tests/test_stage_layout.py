import copy
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from sculpt import tech
from sculpt.blocks import stage
from sculpt.checks import capm, guard_rings
from sculpt.primitives.mim_array import units_for

AREA_LIMIT = 4200.0  # um2, the stage's share of the pump's area row
LEFT = ["IN", "PA", "PB", "QA", "QB"]
RIGHT = ["OUT", "HA", "HB", "XA", "XB"]
LINES = ["CK1", "CK2", "CP1", "CP2", "CW1", "CW2"]


def texts(cell, spec):
    layout = cell.layout()
    return [shape for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()]


def merged(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()


def pins(cell):
    """Each pin text in the top cell with the pin box under it, in um."""
    layout = cell.layout()
    found = []
    for spec, pin in tech.PIN.items():
        boxes = [shape.dbox for shape in cell.shapes(layout.layer(*pin)).each() if shape.is_box()]
        for text in texts(cell, pin):
            point = text.dtext.trans.disp.to_p()
            under = [box for box in boxes if box.contains(point)]
            found.append((text.text_string, spec, under[0] if under else None))
    return found


class Stage(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layout = db.Layout()
        cls.layout.dbu = tech.DBU
        cls.cell = stage.stage(cls.layout, "sculpt_stage")
        cls.box = cls.cell.dbbox()
        cls.folder = tempfile.TemporaryDirectory()
        cls.gds = Path(cls.folder.name) / "sculpt_stage.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(cls.cell.cell_index())
        cls.layout.write(str(cls.gds), options)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def edge_pins(self, name):
        """(left, right, y) of every pin of one port: whether it touches the left or the right edge."""
        result = []
        for text, spec, box in pins(self.cell):
            if text == name:
                self.assertIsNotNone(box, f"{name} has no pin box under its text")
                result.append((spec, abs(box.left - self.box.left) < 1e-6, abs(box.right - self.box.right) < 1e-6,
                               round(box.center().y, 3)))
        return result

    # PORTS

    def test_every_port_is_pinned_in_the_top_cell(self):
        self.assertEqual({text for text, _, _ in pins(self.cell)}, set(stage.PORTS))
        self.assertEqual(len(stage.PORTS), 19)

    def test_in_left_and_out_right(self):
        self.assertTrue(any(left for _, left, _, _ in self.edge_pins("IN")))
        self.assertTrue(any(right for _, _, right, _ in self.edge_pins("OUT")))

    def test_right_edge_ports_face_their_left_edge_partners(self):
        for left_net, right_net in zip(LEFT, RIGHT):
            with self.subTest(left=left_net, right=right_net):
                left = [(spec, y) for spec, on_left, _, y in self.edge_pins(left_net) if on_left]
                right = [(spec, y) for spec, _, on_right, y in self.edge_pins(right_net) if on_right]
                self.assertEqual(len(left), 1)
                self.assertEqual(left, right)

    def test_lines_reach_both_edges_on_one_track(self):
        for line in LINES:
            with self.subTest(line=line):
                found = self.edge_pins(line)
                left = [(spec, y) for spec, on_left, _, y in found if on_left]
                right = [(spec, y) for spec, _, on_right, y in found if on_right]
                self.assertEqual(len(left), 1)
                self.assertEqual(left, right)
                spec, y = left[0]
                metal = merged(self.cell, spec)
                probe = db.DPath([db.DPoint(self.box.left + 0.01, y), db.DPoint(self.box.right - 0.01, y)], 0.01)
                self.assertTrue(db.Region(probe.to_itype(tech.DBU)).inside(metal).count() == 1,
                                f"{line} is not one piece of {spec} from edge to edge at y = {y}")

    def test_pump_lines_are_wide_met3(self):
        for line in ("CK1", "CK2"):
            with self.subTest(line=line):
                for spec, _, _, y in self.edge_pins(line):
                    self.assertEqual(spec, tech.MET3)
                    piece = merged(self.cell, tech.MET3).interacting(
                        db.Region(db.DBox(self.box.left, y - 0.01, self.box.left + 0.01, y + 0.01).to_itype(tech.DBU)))
                    self.assertGreaterEqual(piece.bbox().height() * tech.DBU, 10.0)

    # WELLS AND RINGS

    def test_one_deep_nwell_and_three_pockets(self):
        deep = merged(self.cell, tech.DNWELL)
        self.assertEqual(deep.count(), 1)
        self.assertEqual((deep - merged(self.cell, tech.NWELL)).count(), 3)

    def test_each_pocket_ring_is_labelled_with_its_node_in_the_top_cell(self):
        pockets = merged(self.cell, tech.DNWELL) - merged(self.cell, tech.NWELL)
        labels = texts(self.cell, tech.LABEL[tech.MET1])
        names = []
        for polygon in pockets.each():
            inside = {text.text_string for text in labels if polygon.inside(text.text.trans.disp.to_p())}
            self.assertEqual(len(inside), 1, inside)
            names += inside
        self.assertEqual(sorted(names), ["A", "B", "IN"])
        taps = merged(self.cell, tech.TAP) & merged(self.cell, tech.PSDM) & merged(self.cell, tech.MET1)
        for text in labels:
            if text.text_string in ("A", "B", "IN"):
                point = text.text.trans.disp.to_p()
                self.assertFalse(taps.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty())

    def test_deep_nwell_and_substrate_rings_are_labelled(self):
        self.assertEqual({text.text_string for text in texts(self.cell, tech.LABEL[tech.MET1])},
                         {"IN", "A", "B", "OUT", "VSS"})

    def test_pmos_wells_keep_clear_of_the_deep_nwell(self):
        deep = merged(self.cell, tech.DNWELL)
        wells = merged(self.cell, tech.NWELL).not_interacting(deep)
        self.assertEqual(wells.count(), 2)
        spacing = int(round(tech.DNWELL_NWELL_SPACE / tech.DBU))
        self.assertTrue(deep.separation_check(wells, spacing).is_empty())

    def test_guard_ring_check_passes(self):
        report = guard_rings.check(self.gds)
        self.assertEqual(report.failures, [])
        self.assertEqual((report.transistors, report.deep_wells), (12, 1))

    # CAPACITORS

    def test_pump_capacitor_is_the_one_asked_for(self):
        self.assertEqual(units_for(2.5), (stage.SIZES["pump"]["units"], stage.SIZES["pump"]["side"]))

    def test_nothing_under_the_capacitors(self):
        under = merged(self.cell, tech.CAPM)
        self.assertEqual(under.count(), 8)
        for spec in (tech.NWELL, tech.DNWELL, tech.DIFF, tech.TAP, tech.POLY, tech.LI1, tech.MET1):
            with self.subTest(layer=spec):
                self.assertTrue((merged(self.cell, spec) & under).is_empty())
        report = capm.check(self.gds)
        self.assertEqual(report.failures, [])

    # AREA

    def test_area_is_within_its_share(self):
        self.assertLessEqual(self.box.area(), AREA_LIMIT)


class Risers(unittest.TestCase):
    def test_exits_too_close_are_refused(self):
        near = [stage.Exit("A", 0.0, 0.0), stage.Exit("B", 0.695, 0.0)]
        with self.assertRaises(ValueError):
            stage._check_risers(near)
        with self.assertRaises(ValueError):
            stage._check_risers(list(reversed(near)))
        stage._check_risers([stage.Exit("A", 0.0, 0.0), stage.Exit("B", 0.7, 0.0)])

    def test_risers_of_two_nets_need_room_only_where_they_meet_in_y(self):
        low, high = stage.Riser("A", 0.0, 0.0, 1.0), stage.Riser("B", 0.5, 1.29, 2.0)
        with self.assertRaises(ValueError):
            stage._check_spacing([low, high])
        with self.assertRaises(ValueError):
            stage._check_spacing([high, low])
        stage._check_spacing([low, stage.Riser("B", 0.5, 1.3, 2.0)])
        stage._check_spacing([low, stage.Riser("A", 0.5, 0.0, 2.0)])

    def test_free_x_skips_clashes(self):
        taken = [stage.Riser("A", 1.0, 0.0, 1.0)]
        self.assertAlmostEqual(stage._free_x(taken, "B", 0.5, 3.0), 1.7)
        self.assertAlmostEqual(stage._free_x(taken, "A", 0.5, 3.0), 0.5)
        self.assertAlmostEqual(stage._free_x(taken, None, 0.5, 3.0), 1.7)
        with self.assertRaises(ValueError):
            stage._free_x(taken, "B", 0.5, 1.65)


class SizeRanges(unittest.TestCase):
    def sized(self, key, **values):
        sizes = copy.deepcopy(stage.SIZES)
        sizes[key].update(values)
        return sizes

    def assertRefused(self, sizes):
        with self.assertRaises(ValueError):
            stage.check_sizes(sizes)

    def test_the_sizes_now_drawn_are_in_range(self):
        stage.check_sizes(stage.SIZES)

    def test_width_limits(self):
        for key, (least, greatest, _) in stage.WIDTHS.items():
            with self.subTest(key=key):
                stage.check_sizes(self.sized(key, w=least, nf=1))
                stage.check_sizes(self.sized(key, w=greatest, nf=1))
                self.assertRefused(self.sized(key, w=tech.snap(least - tech.GRID), nf=1))
                self.assertRefused(self.sized(key, w=tech.snap(greatest + tech.GRID), nf=1))

    def test_length_limits(self):
        for key in stage.WIDTHS:
            with self.subTest(key=key):
                stage.check_sizes(self.sized(key, l=0.35))
                stage.check_sizes(self.sized(key, l=1.0))
                self.assertRefused(self.sized(key, l=0.345))
                self.assertRefused(self.sized(key, l=1.005))

    def test_fingers(self):
        for key in ("input", "transfer"):
            with self.subTest(key=key):
                stage.check_sizes(self.sized(key, w=0.8, nf=2))
                self.assertRefused(self.sized(key, w=0.795, nf=2))
                self.assertRefused(self.sized(key, w=1.0, nf=3))
        for key in ("clamp", "reset", "aux_n", "aux_p"):
            with self.subTest(key=key):
                self.assertRefused(self.sized(key, w=1.0, nf=2))

    def test_control_capacitor_sides(self):
        for key in ("control_p", "control_q"):
            with self.subTest(key=key):
                stage.check_sizes(self.sized(key, side=5.0))
                stage.check_sizes(self.sized(key, side=15.0))
                self.assertRefused(self.sized(key, side=4.995))
                self.assertRefused(self.sized(key, side=15.005))
                self.assertRefused(self.sized(key, units=2))

    def test_pump_units(self):
        stage.check_sizes(self.sized("pump", units=1))
        self.assertRefused(self.sized("pump", units=0))
        self.assertRefused(self.sized("pump", units=2.0))

    def test_missing_or_garbled_sizes_are_refused(self):
        sizes = copy.deepcopy(stage.SIZES)
        del sizes["reset"]
        self.assertRefused(sizes)
        self.assertRefused(self.sized("input", w="3"))
        self.assertRefused(self.sized("input", w=float("nan")))
        self.assertRefused(self.sized("input", w=3.0001))
        self.assertRefused(self.sized("input", nf=True))
        self.assertRefused(self.sized("control_q", side=None))

    def test_stage_refuses_before_drawing(self):
        layout = db.Layout()
        with self.assertRaises(ValueError):
            stage.stage(layout, "refused", self.sized("transfer", w=6.005))
        self.assertIsNone(layout.cell("refused"))


if __name__ == "__main__":
    unittest.main()
