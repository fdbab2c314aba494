import re
import tempfile
import unittest
from pathlib import Path

from sculpt import spice
from sculpt.blocks import ring_osc
from sculpt.blocks.ring_osc import DEVICES, PARTS, PORTS
from tests.device_table import DeviceTableChecks

FOLDER = Path(__file__).resolve().parent.parent / "xschem"


class DeviceTable(DeviceTableChecks, unittest.TestCase):
    DEVICES, PARTS, PORTS = DEVICES, PARTS, PORTS

    def test_internal_nets_belong_to_one_part(self):
        shared = set(PORTS) | {"DET", "RUN", "RUNB", "D1", "D2"}
        for row in DEVICES:
            nets = row[2:4] if row[1] == "mim" else row[2:6]
            for net in nets:
                with self.subTest(device=row[0], net=net):
                    self.assertTrue(net in shared or net[:2] in ("s_", "d_", "r_"), net)


class Capacitors(unittest.TestCase):
    def test_units_add_up_to_the_capacitance(self):
        for picofarads in (0.1, 1.8, 8.0):
            with self.subTest(picofarads=picofarads):
                units = ring_osc.mim("C", "A", "B", picofarads)
                total = sum(row[4] ** 2 for row in units) * ring_osc.MIM_DENSITY / 1000
                self.assertAlmostEqual(total / picofarads, 1.0, delta=0.01)
                self.assertTrue(all(row[4] <= ring_osc.MIM_SIDE for row in units))

    def test_8_pf_takes_five_units(self):
        # 8000 fF at 2 fF/um2 is 4000 um2, more than four units of 30 um (3600 um2)
        units = ring_osc.mim("C", "A", "B", 8.0)
        self.assertEqual(len(units), 5)
        self.assertAlmostEqual(units[0][4], 28.28, delta=0.01)


class Area(unittest.TestCase):
    def test_area_of_a_small_table_by_hand(self):
        rows = [("C1", "mim", "A", "B", 10.0), ("M1", "nfet", "A", "B", "C", "D", 4.0, 0.5, 2)]
        # MIM: 12^2 = 144 um2 times 1.14; nfet: (2 + 1) by (2 * 1.5 + 0.5) = 10.5 um2 times 1.76
        capacitors, transistors = ring_osc.area_estimate(rows)
        self.assertAlmostEqual(capacitors, 164.16)
        self.assertAlmostEqual(transistors, 18.48)


class Schematic(unittest.TestCase):
    def test_committed_sheet_matches_its_generator(self):
        import importlib.util

        spec = importlib.util.spec_from_file_location("ring_osc_sheet", FOLDER / "ring_osc.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        self.assertEqual((FOLDER / "sculpt_ring_osc.sch").read_text(), module.schematic())

    def test_netlist_holds_every_device_and_port(self):
        with tempfile.TemporaryDirectory() as folder:
            text = spice.netlist(FOLDER / "sculpt_ring_osc.sch", folder, "osc.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        self.assertIn(f".subckt sculpt_ring_osc {' '.join(PORTS)}\n", text)
        found = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
        self.assertEqual(found, {f"X{row[0]}" for row in DEVICES})
        self.assertNotRegex(text, r"(?m)^X.*\sm=(?!1\b)")


if __name__ == "__main__":
    unittest.main()
