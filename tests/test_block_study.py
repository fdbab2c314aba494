import importlib.util
import math
import unittest
from pathlib import Path

from sculpt.spice import BenchError
from tests.test_clock_measure import lines

VIN, VB = 0.45, 0.8


def study():
    path = Path(__file__).resolve().parent.parent / "study/block/block.py"
    spec = importlib.util.spec_from_file_location("block_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.WINDOW = 2e-6
    return module


def made_up_run(module):
    """A stand-in run at 4 MHz over 6 us: the lines of the clock tests on their rails, VOUT held at 2.2 V and every
    supply current a known constant."""
    time, shares = lines(cycles=24)
    wave = {"time": time, "v(vin)": [VIN] * len(time), "v(vb)": [VB] * len(time), "v(vout)": [2.2] * len(time)}
    for line, values in shares.items():
        rail = VIN if line.startswith("CK") else VB
        wave[f"v({line.lower()})"] = [rail * value for value in values]
    for stage in range(1, module.STAGES):
        wave[f"v(out{stage})"] = [VIN + 0.35 * stage] * len(time)
    constants = {"i(vin)": -7e-6, "i(vpump)": 1.2e-6, "i(vvb)": -1.1e-6}
    for part in module.DRIVER_PARTS:
        for supply in module.DRIVER_SUPPLIES:
            constants[f"i(v.xdrv.vprobe_{supply.lower()}_{part.lower()})"] = 0.0
    constants["i(v.xdrv.vprobe_vin_u1)"] = constants["i(v.xdrv.vprobe_vin_u2)"] = 2.9e-6
    constants["i(v.xdrv.vprobe_k_vl_c)"] = 0.8e-6
    constants["i(v.xdrv.vprobe_vb_h)"] = 1.1e-6
    constants["i(v.xdrv.vprobe_k_vl_h)"] = -0.8e-6
    for phase in ("k1", "k2", "p1", "p2", "w1", "w2"):
        constants[f"i(v{phase})"] = 0.0
    for name, value in constants.items():
        wave[name] = [value] * len(time)
    missing = [name for name in module.columns("standin") if name not in wave]
    if missing:
        raise AssertionError(f"the made-up run lacks {missing}")
    return wave


class WholeRun(unittest.TestCase):
    def test_figures_of_a_made_up_run(self):
        module = study()
        found = module.figures(made_up_run(module), "standin", 1e-6)
        self.assertAlmostEqual(found["mhz"], 4.0, delta=0.01)
        self.assertAlmostEqual(found["vout"], 2.2)
        self.assertAlmostEqual(found["drift"], 0.0)
        # 2.2 uW out of 0.45 V x 7 uA and 0.9 V x 1.1 uA is 53.14 %
        self.assertAlmostEqual(found["losses"]["efficiency"] * 100, 53.14, places=2)
        self.assertAlmostEqual(found["rules"]["overlap"], 5.0, delta=0.1)
        self.assertAlmostEqual(found["rules"]["nest_before"], 3.0, delta=0.1)
        self.assertAlmostEqual(found["CK1"]["high"], VIN)
        self.assertAlmostEqual(found["CP1"]["high"], VB)
        # the header takes 1.1 uA and passes 0.8 uA to the control lines
        self.assertAlmostEqual(found["supplies"]["control_lines"], 0.8e-6)
        self.assertAlmostEqual(found["supplies"]["rail_header"], 0.3e-6)
        self.assertAlmostEqual(found["losses"]["items"]["remainder"], 0.0, places=12)

    def test_a_missing_column_fails(self):
        module = study()
        wave = made_up_run(module)
        del wave["i(vpump)"]
        with self.assertRaisesRegex(BenchError, "no column i\\(vpump\\)"):
            module.figures(wave, "standin", 1e-6)

    def test_a_garbled_wave_fails(self):
        module = study()
        wave = made_up_run(module)
        wave["v(cp1)"][100] = math.nan
        with self.assertRaises(BenchError):
            module.figures(wave, "standin", 1e-6)


if __name__ == "__main__":
    unittest.main()
