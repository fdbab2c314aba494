import functools
import importlib.util
import re
import tempfile
import unittest
from pathlib import Path

from sculpt import spice

FOLDER = Path(__file__).resolve().parent.parent / "xschem"


def generator(name="switch_pairs"):
    spec = importlib.util.spec_from_file_location(name, FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@functools.cache
def stage_netlist():
    """The committed stage schematic as xschem netlists it."""
    with tempfile.TemporaryDirectory() as folder:
        return spice.netlist(FOLDER / "sculpt_stage.sch", folder, "stage.spice").read_text()


class CommittedSchematics(unittest.TestCase):
    def test_switch_pairs_match_their_generator(self):
        module = generator()
        for cell, (width, fingers) in module.SIZES.items():
            with self.subTest(cell=cell):
                self.assertEqual((FOLDER / f"{cell}.sch").read_text(), module.schematic(width, fingers))

    def test_mim_arrays_match_their_generator(self):
        module = generator("mim_arrays")
        for cell, (side, units) in module.SIZES.items():
            with self.subTest(cell=cell):
                self.assertEqual((FOLDER / f"{cell}.sch").read_text(), module.schematic(side, units))

    def test_mim_arrays_are_drawn_at_the_schematic_sizes(self):
        from sculpt.cells import CELLS

        for cell, (side, units) in generator("mim_arrays").SIZES.items():
            with self.subTest(cell=cell):
                _, sizes = CELLS[cell]
                self.assertEqual((sizes["side"], sizes["columns"] * sizes["rows"]), (side, units))

    def test_stage_matches_its_generator(self):
        self.assertEqual((FOLDER / "sculpt_stage.sch").read_text(), generator("stage").schematic())

    def test_stage_netlists_every_port_in_order(self):
        from sculpt.blocks.stage import PORTS

        # VSS reaches no device in the schematic, so only its iopin keeps it on the .subckt line.
        self.assertIn(f".subckt sculpt_stage {' '.join(PORTS)}\n", stage_netlist())

    def test_stage_netlists_every_device_of_its_tables(self):
        from sculpt.blocks.stage import CAPACITORS, SIZES, TRANSISTORS

        devices = {}
        for line in re.sub(r"\n\+", " ", stage_netlist()).splitlines():
            words = line.split()
            if words and words[0][0] == "X":
                devices[words[0]] = words[1:]
        expected = {}
        for name, key, model, drain, gate, source, body in TRANSISTORS:
            size = SIZES[key]
            expected[f"X{name}"] = ([drain, gate, source, body, f"sky130_fd_pr__{model}"],
                                    {"L": size["l"], "W": size["w"] * size["nf"], "nf": size["nf"]})
        for name, key, top, bottom in CAPACITORS:
            size = SIZES[key]
            for unit in range(1, size["units"] + 1):
                expected[f"X{name}{unit}"] = ([top, bottom, "sky130_fd_pr__cap_mim_m3_1"],
                                              {"W": size["side"], "L": size["side"], "MF": 1})
        self.assertEqual(set(devices), set(expected))
        for name, (nets, values) in expected.items():
            with self.subTest(device=name):
                self.assertEqual(devices[name][:len(nets)], nets)
                given = dict(word.split("=", 1) for word in devices[name][len(nets):] if "=" in word)
                for key, value in values.items():
                    self.assertAlmostEqual(float(given[key]), value, places=9)


if __name__ == "__main__":
    unittest.main()
