import importlib.util
import unittest
from pathlib import Path

FOLDER = Path(__file__).resolve().parent.parent / "xschem"


def generator(name="switch_pairs"):
    spec = importlib.util.spec_from_file_location(name, FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
        import os
        import subprocess
        import tempfile

        from sculpt.blocks.stage import PORTS

        # VSS reaches no device in the schematic, so only its iopin keeps it on the .subckt line.
        rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
        with tempfile.TemporaryDirectory() as folder:
            subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                            "set top_is_subckt 1; set undo_type memory", "-o", folder, "-N", "stage.spice",
                            str(FOLDER / "sculpt_stage.sch")], check=True, capture_output=True, timeout=120,
                           env=os.environ | {"HOME": folder})
            netlist = (Path(folder) / "stage.spice").read_text()
        self.assertIn(f".subckt sculpt_stage {' '.join(PORTS)}\n", netlist)


if __name__ == "__main__":
    unittest.main()
