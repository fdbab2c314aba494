import os
import stat
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from sculpt import magic, tech


def fake_magic(folder, body):
    """A stand-in for Magic that answers --version and then runs `body`."""
    path = Path(folder) / "fake-magic"
    path.write_text(f"#!/bin/sh\nif [ \"$1\" = --version ]; then echo 8.3.999; exit 0; fi\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


class Limits(unittest.TestCase):
    def rejects(self, device, **params):
        with self.assertRaises(magic.MagicError):
            magic.check(device, params)

    def test_length_at_and_past_the_project_minimum(self):
        magic.check("nfet_01v8_lvt", {"w": 1.0, "l": 0.35})
        magic.check("pfet_01v8_lvt", {"w": 1.0, "l": 0.35})
        self.rejects("nfet_01v8_lvt", w=1.0, l=0.345)
        self.rejects("pfet_01v8_lvt", w=1.0, l=0.345)

    def test_width_at_and_past_the_model_minimum(self):
        magic.check("nfet_01v8_lvt", {"w": 0.42, "l": 0.35})
        self.rejects("nfet_01v8_lvt", w=0.415, l=0.35)
        self.rejects("pfet_01v8_lvt", w=0.415, l=0.35)

    def test_length_past_the_model_maximum(self):
        magic.check("nfet_01v8_lvt", {"w": 1.0, "l": 20.0})
        self.rejects("nfet_01v8_lvt", w=1.0, l=20.005)

    def test_mim_side_at_and_past_the_generator_range(self):
        magic.check("cap_mim_m3_1", {"w": 2.0, "l": 30.0})
        self.rejects("cap_mim_m3_1", w=1.995, l=10.0)
        self.rejects("cap_mim_m3_1", w=10.0, l=30.005)

    def test_unknown_kit_and_device(self):
        with self.assertRaises(magic.MagicError):
            magic.check("nfet_01v8_lvt", {"w": 1.0, "l": 0.35}, kit="nokit")
        self.rejects("nfet_01v8", w=1.0, l=0.35)

    def test_missing_and_garbled_parameters(self):
        self.rejects("nfet_01v8_lvt", l=0.35)
        self.rejects("cap_mim_m3_1", w=10.0)
        self.rejects("nfet_01v8_lvt", w="1.0", l=0.35)
        self.rejects("nfet_01v8_lvt", w=float("nan"), l=0.35)
        self.rejects("nfet_01v8_lvt", w=True, l=0.35)
        self.rejects("nfet_01v8_lvt", w=1.0013, l=0.35)
        self.rejects("nfet_01v8_lvt", w=1.0, l=0.35, nf=0)
        self.rejects("nfet_01v8_lvt", w=1.0, l=0.35, nf=1.5)
        self.rejects("nfet_01v8_lvt", w=1.0, l=0.35, guard=1)
        self.rejects("nfet_01v8_lvt", w=1.0, l=0.35, topc=0, botc=0)

    def test_guard_ring_is_always_off(self):
        settings = magic.check("nfet_01v8_lvt", {"w": 1.0, "l": 0.35, "nf": 2})
        self.assertEqual(settings["guard"], 0)


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.cache = Path(self.folder.name) / "cache"

    def tearDown(self):
        self.folder.cleanup()

    def assertNothingWritten(self):
        self.assertFalse(self.cache.exists() and any(self.cache.iterdir()))

    def test_bad_size_writes_nothing(self):
        with self.assertRaises(magic.MagicError):
            magic.generate("nfet_01v8_lvt", cache=self.cache, w=0.3, l=0.35)
        self.assertNothingWritten()

    def test_magic_missing(self):
        with self.assertRaises(magic.MagicError):
            magic.generate("nfet_01v8_lvt", cache=self.cache, magic="no-such-magic", w=1.0, l=0.35)
        self.assertNothingWritten()

    def test_magic_exits_with_an_error(self):
        program = fake_magic(self.folder.name, "exit 1")
        with self.assertRaises(magic.MagicError):
            magic.generate("nfet_01v8_lvt", cache=self.cache, magic=program, w=1.0, l=0.35)
        self.assertNothingWritten()

    def test_magic_writes_no_layout(self):
        program = fake_magic(self.folder.name, "exit 0")
        with self.assertRaises(magic.MagicError):
            magic.generate("nfet_01v8_lvt", cache=self.cache, magic=program, w=1.0, l=0.35)
        self.assertNothingWritten()

    def test_magic_writes_a_garbled_layout(self):
        program = fake_magic(self.folder.name, "printf 'not a layout' > device.gds; exit 0")
        with self.assertRaises(magic.MagicError):
            magic.generate("nfet_01v8_lvt", cache=self.cache, magic=program, w=1.0, l=0.35)
        self.assertNothingWritten()

    def test_generator_clamps_a_size(self):
        program = fake_magic(self.folder.name, "echo 'Mos length must be >= 0.15 um' >&2; exit 0")
        with self.assertRaises(magic.MagicError):
            magic.generate("nfet_01v8_lvt", cache=self.cache, magic=program, w=1.0, l=0.35)
        self.assertNothingWritten()

    def test_no_kit_in_the_environment(self):
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            with self.assertRaises(magic.MagicError):
                magic.generate("nfet_01v8_lvt", cache=self.cache, w=1.0, l=0.35)
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved
        self.assertNothingWritten()


class Generation(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.cache = Path(self.folder.name) / "cache"

    def tearDown(self):
        self.folder.cleanup()

    def test_device_is_drawn_at_the_asked_size_and_cached(self):
        path, name = magic.generate("nfet_01v8_lvt", cache=self.cache, w=1.5, l=0.5, nf=2)
        stamp = path.stat().st_mtime_ns
        again, _ = magic.generate("nfet_01v8_lvt", cache=self.cache, w=1.5, l=0.5, nf=2)
        self.assertEqual(again, path)
        self.assertEqual(again.stat().st_mtime_ns, stamp)

        layout = db.Layout()
        cell = magic.place(layout, "nfet_01v8_lvt", cache=self.cache, w=1.5, l=0.5, nf=2)
        self.assertEqual(cell.name, name)
        diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF))).merged()
        gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY))) & diff
        self.assertEqual(gates.count(), 2)
        for gate in gates.each():
            box = gate.bbox().to_dtype(layout.dbu)
            self.assertAlmostEqual(box.width(), 0.5, places=3)
            self.assertAlmostEqual(box.height(), 1.5, places=3)
        self.assertEqual(db.Region(cell.begin_shapes_rec(layout.layer(*tech.TAP))).count(), 0)

    def test_mim_is_drawn_at_the_asked_size(self):
        layout = db.Layout()
        cell = magic.place(layout, "cap_mim_m3_1", cache=self.cache, w=12.0, l=8.0)
        box = db.Region(cell.begin_shapes_rec(layout.layer(*tech.CAPM))).bbox().to_dtype(layout.dbu)
        self.assertAlmostEqual(box.width(), 12.0, places=3)
        self.assertAlmostEqual(box.height(), 8.0, places=3)


if __name__ == "__main__":
    unittest.main()
