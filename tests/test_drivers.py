import importlib.util
import re
import tempfile
import unittest
from pathlib import Path

from sculpt import spice
from sculpt.blocks import drivers, output_stage
from sculpt.blocks.drivers import DEVICES, PARTS, PORTS
from tests.device_table import DeviceTableChecks

FOLDER = Path(__file__).resolve().parent.parent / "xschem"


def generator(name):
    spec = importlib.util.spec_from_file_location(f"{name}_sheet", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(cell):
    with tempfile.TemporaryDirectory() as folder:
        text = spice.netlist(FOLDER / f"{cell}.sch", folder, f"{cell}.spice").read_text()
    return re.sub(r"\n\+", " ", text)


class DeviceTable(DeviceTableChecks, unittest.TestCase):
    DEVICES, PARTS, PORTS = DEVICES, PARTS, PORTS

    def test_internal_nets_are_named_for_their_side(self):
        for row in DEVICES:
            for net in (row[2:4] if row[1] == "mim" else row[2:6]):
                with self.subTest(device=row[0], net=net):
                    self.assertTrue(net in PORTS or net[:2] in ("u_", "k_"), net)

    def test_no_pfet_draws_from_vin(self):
        # Each pump line's charge passes an NMOS pull-up, because a pfet with 0.45 V of drive is too weak at ss.
        self.assertEqual([row[0] for row in DEVICES if row[1] == "pfet" and "VIN" in (row[2], row[4])], [])

    def test_every_line_has_a_driver(self):
        driven = {row[2] for row in DEVICES if row[1] != "mim"} | {row[4] for row in DEVICES if row[1] != "mim"}
        self.assertEqual([line for line in drivers.INPUTS if line not in driven], [])


class Schematics(unittest.TestCase):
    def test_committed_sheets_match_their_generators(self):
        for cell, name in (("sculpt_drivers", "drivers"), ("sculpt_output_stage", "output_stage")):
            with self.subTest(cell=cell):
                self.assertEqual((FOLDER / f"{cell}.sch").read_text(), generator(name).schematic())

    def test_drivers_netlist_every_device_and_port(self):
        text = netlist("sculpt_drivers")
        self.assertIn(f".subckt sculpt_drivers {' '.join(PORTS)}\n", text)
        found = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
        self.assertEqual(found, {f"X{row[0]}" for row in DEVICES})
        self.assertNotRegex(text, r"(?m)^X.*\sm=(?!1\b)")

    def test_output_stage_netlists_every_device_and_port(self):
        text = netlist("sculpt_output_stage")
        self.assertIn(f".subckt sculpt_output_stage {' '.join(output_stage.PORTS)}\n", text)
        found = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
        expected = {f"X{name}" for name, *_ in output_stage.TRANSISTORS}
        expected |= {f"X{name}{unit}" for name, key, *_ in output_stage.CAPACITORS
                     for unit in range(1, output_stage.SIZES[key]["units"] + 1)}
        self.assertEqual(found, expected)


if __name__ == "__main__":
    unittest.main()
