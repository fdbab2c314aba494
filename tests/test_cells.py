import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build(cell, folder):
    """Draw a cell from a fresh folder, so that Magic's device cache starts empty too."""
    path = Path(folder) / f"{cell}.gds"
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "sculpt.cells", cell, str(path)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise AssertionError(f"sculpt.cells {cell} failed: {done.stderr.strip()}")
    return path.read_bytes()


class Reproducible(unittest.TestCase):
    def test_the_stage_built_twice_is_the_same_bytes(self):
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            once = build("sculpt_stage", first)
            again = build("sculpt_stage", second)
            self.assertTrue(Path(first, "build/magic").is_dir())
        self.assertGreater(len(once), 1000)
        self.assertEqual(once, again)

    def test_an_unknown_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(AssertionError):
            build("nokit_cell", folder)


if __name__ == "__main__":
    unittest.main()
