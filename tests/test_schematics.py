import importlib.util
import unittest
from pathlib import Path

FOLDER = Path(__file__).resolve().parent.parent / "xschem"


def generator():
    spec = importlib.util.spec_from_file_location("switch_pairs", FOLDER / "switch_pairs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CommittedSchematics(unittest.TestCase):
    def test_switch_pairs_match_their_generator(self):
        module = generator()
        for cell, (width, fingers) in module.SIZES.items():
            with self.subTest(cell=cell):
                self.assertEqual((FOLDER / f"{cell}.sch").read_text(), module.schematic(width, fingers))


if __name__ == "__main__":
    unittest.main()
