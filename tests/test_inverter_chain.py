import functools
import importlib.util
import math
import re
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

from sculpt import spice, tech
from sculpt.cells import CELLS, write
from sculpt.checks import capm, guard_rings
from sculpt.primitives.inverter_chain import PORTS, inverter_chain, stage_sizes

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "inverter_chain_delay.sp"
STANDIN = ROOT / "tests" / "cases" / "chain_standin.spice"
GALLERY = ROOT / "signoff" / "gallery.toml"
SCHEMATICS = ROOT / "xschem"
LOAD = 0.6e-12  # F, the control line
TYPICAL = {"stages": 3, "wn": 0.42, "wp": 1.0, "fanout": 4, "lp": 0.35}
LAYOUTS = tempfile.TemporaryDirectory()


def tearDownModule():
    LAYOUTS.cleanup()


def generator():
    spec = importlib.util.spec_from_file_location("inverter_chains", SCHEMATICS / "inverter_chains.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def texts(cell, spec):
    layout = cell.layout()
    return {shape.text_string for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()}


@functools.cache
def drawn(cell_name):
    """The gallery cell's layout, written to a GDS of its own: (layout, cell, path)."""
    builder, sizes = CELLS[cell_name]
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = builder(layout, cell_name, **sizes)
    return layout, cell, write(cell, Path(LAYOUTS.name) / f"{cell_name}.gds")


def devices(cell):
    """Each drawn device left to right as (kind, gate count, finger W, L), read off its gates."""
    layout = cell.layout()
    result = []
    for instance in cell.each_inst():
        child = instance.cell
        gates = (db.Region(child.begin_shapes_rec(layout.layer(*tech.POLY)))
                 & db.Region(child.begin_shapes_rec(layout.layer(*tech.DIFF)))).merged()
        boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()]
        if not boxes:
            continue
        kind = "pfet" if not db.Region(child.begin_shapes_rec(layout.layer(*tech.NWELL))).is_empty() else "nfet"
        widths = {round(box.height(), 3) for box in boxes}
        lengths = {round(box.width(), 3) for box in boxes}
        if len(widths) != 1 or len(lengths) != 1:
            raise AssertionError(f"{child.name} has gates of unequal size")
        result.append((round(instance.dcplx_trans.disp.x, 3), kind, len(boxes), widths.pop(), lengths.pop()))
    return [row[1:] for row in sorted(result)]


def schematic_devices(text):
    """Each transistor of a netlist as name: (nets, W, L, nf)."""
    result = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            result[words[0]] = (words[1:6], float(given["W"]), float(given["L"]), int(given["nf"]))
    return result


# SIZES


class Sizes(unittest.TestCase):
    def test_the_ranges_hold_at_their_ends(self):
        for stages in (1, 6):
            stage_sizes(stages, 0.42, 0.42, 1, 0.35)
        stage_sizes(1, 4.0, 4.0, 4, 1.0)
        stage_sizes(2, 0.42, 0.42, 1.0, 0.35)

    def test_a_case_just_past_each_limit_fails(self):
        cases = {
            "stages 0": (0, 0.42, 1.0, 2, 0.35),
            "stages 7": (7, 0.42, 0.42, 1, 0.35),
            "wn 0.415": (2, 0.415, 1.0, 2, 0.35),
            "wn 4.005": (2, 4.005, 1.0, 2, 0.35),
            "wp 0.415": (2, 0.42, 0.415, 2, 0.35),
            "wp 4.005": (2, 0.42, 4.005, 2, 0.35),
            "fanout 0.99": (2, 0.42, 1.0, 0.99, 0.35),
            "fanout 4.01": (2, 0.42, 1.0, 4.01, 0.35),
            "lp 0.345": (2, 0.42, 1.0, 2, 0.345),
            "lp 1.005": (2, 0.42, 1.0, 2, 1.005),
        }
        for name, sizes in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                stage_sizes(*sizes)

    def test_the_widest_device_stops_at_its_limit(self):
        # Each stage's fingers are rounded to the grid, so 1.56 um grows to 99.875 um and 1.565 um to over 100 um.
        last = stage_sizes(4, 0.42, 1.56, 4, 0.35)[-1]
        self.assertAlmostEqual(last.width("pfet"), 99.875, places=3)
        with self.assertRaises(ValueError):
            stage_sizes(4, 0.42, 1.565, 4, 0.35)

    def test_garbled_sizes_fail(self):
        for sizes in [(2.0, 0.42, 1.0, 2, 0.35), (True, 0.42, 1.0, 2, 0.35), (2, "0.42", 1.0, 2, 0.35),
                      (2, 0.42, float("nan"), 2, 0.35), (2, 0.421, 1.0, 2, 0.35), (2, 0.42, 1.0, None, 0.35)]:
            with self.subTest(sizes=sizes), self.assertRaises(ValueError):
                stage_sizes(*sizes)

    def test_widths_taper_by_the_fanout_in_fingers_of_at_most_2_and_4_um(self):
        sizes = stage_sizes(4, 0.5, 1.5, 4, 1.0)
        self.assertEqual([(s.nfet["w"], s.nfet["nf"]) for s in sizes], [(0.5, 1), (2.0, 1), (2.0, 4), (2.0, 16)])
        self.assertEqual([(s.pfet["w"], s.pfet["nf"]) for s in sizes], [(1.5, 1), (3.0, 2), (4.0, 6), (4.0, 24)])
        self.assertEqual({s.nfet["l"] for s in sizes}, {0.35})
        self.assertEqual({s.pfet["l"] for s in sizes}, {1.0})

    def test_an_odd_width_is_rounded_to_the_grid(self):
        sizes = stage_sizes(2, 0.43, 0.43, 3, 0.35)
        self.assertAlmostEqual(sizes[1].width("nfet"), 1.29, places=3)
        sizes = stage_sizes(2, 2.59, 0.42, 1.5, 0.35)  # 3.885 um in two fingers
        self.assertEqual(sizes[1].nfet["nf"], 2)
        self.assertAlmostEqual(sizes[1].nfet["w"], tech.snap(3.885 / 2), places=3)


# LAYOUT


class Layout(unittest.TestCase):
    def test_ports_are_labelled_on_metal(self):
        for name in ("sculpt_inverter_chain_smallest", "sculpt_inverter_chain", "sculpt_inverter_chain_largest"):
            with self.subTest(cell=name):
                _, cell, _ = drawn(name)
                self.assertEqual(texts(cell, tech.PIN[tech.MET3]), {"IN", "OUT"})
                self.assertEqual(texts(cell, tech.PIN[tech.MET1]), {"VDD", "VSS"})
                self.assertEqual(sorted(texts(cell, tech.PIN[tech.MET3]) | texts(cell, tech.PIN[tech.MET1])),
                                 sorted(PORTS))

    def test_finger_counts(self):
        _, cell, _ = drawn("sculpt_inverter_chain_largest")
        found = [(kind, count) for kind, count, _, _ in devices(cell)]
        self.assertEqual(found, [("nfet", 1), ("pfet", 1), ("nfet", 1), ("pfet", 2),
                                 ("nfet", 4), ("pfet", 6), ("nfet", 16), ("pfet", 24)])

    def test_the_layout_refuses_sizes_outside_the_ranges(self):
        layout = db.Layout()
        with self.assertRaises(ValueError):
            inverter_chain(layout, "chain", 3, 0.42, 1.0, 4, 1.005)
        self.assertEqual(layout.cells(), 0)

    def test_the_rings_pass_the_project_check(self):
        for name in ("sculpt_inverter_chain_smallest", "sculpt_inverter_chain", "sculpt_inverter_chain_largest"):
            with self.subTest(cell=name):
                _, _, path = drawn(name)
                report = guard_rings.check(path)
                self.assertEqual(report.failures, [])
                self.assertEqual(report.transistors, sum(count for _, count, _, _ in devices(drawn(name)[1])))

    def test_one_p_ring_and_one_n_well_ring(self):
        _, _, path = drawn("sculpt_inverter_chain")
        design = guard_rings.Design(path)
        self.assertEqual(design.substrate_tap.count(), 1)
        self.assertEqual(design.substrate_tap.holes().count(), 1)
        self.assertEqual((design.n_tap & design.nwell).count(), 1)
        self.assertEqual((design.n_tap & design.nwell).holes().count(), 1)
        self.assertEqual(design.nwell.count(), 1)

    def test_a_missing_ring_is_caught(self):
        layout, cell, _ = drawn("sculpt_inverter_chain_smallest")
        copy = db.Layout()
        copy.dbu = layout.dbu
        top = copy.create_cell(cell.name)
        top.copy_tree(cell)
        top.shapes(copy.layer(*tech.TAP)).clear()
        with tempfile.TemporaryDirectory() as folder:
            path = write(top, Path(folder) / "no_rings.gds")
            rules = {failure.rule for failure in guard_rings.check(path).failures}
        self.assertEqual(rules, {"guard.substrate", "guard.nwell"})

    def test_nothing_under_capm(self):
        for name in ("sculpt_inverter_chain_smallest", "sculpt_inverter_chain", "sculpt_inverter_chain_largest"):
            with self.subTest(cell=name):
                _, cell, path = drawn(name)
                self.assertTrue(db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.CAPM))).is_empty())
                report = capm.check(path)
                self.assertEqual((report.units, report.failures), (0, []))


# SCHEMATICS


class Schematics(unittest.TestCase):
    def test_each_committed_sheet_matches_its_generator(self):
        module = generator()
        for cell, sizes in module.SIZES.items():
            with self.subTest(cell=cell):
                self.assertEqual((SCHEMATICS / f"{cell}.sch").read_text(), module.schematic(*sizes))

    def test_the_generator_and_the_gallery_agree(self):
        for cell, (stages, wn, wp, fanout, lp) in generator().SIZES.items():
            with self.subTest(cell=cell):
                self.assertEqual(CELLS[cell][1], {"stages": stages, "wn": wn, "wp": wp, "fanout": fanout, "lp": lp})

    def test_the_layout_is_drawn_at_the_schematic_sizes(self):
        for cell in generator().SIZES:
            with self.subTest(cell=cell), tempfile.TemporaryDirectory() as folder:
                netlist = spice.netlist(SCHEMATICS / f"{cell}.sch", folder, f"{cell}.spice").read_text()
                self.assertIn(f".subckt {cell} {' '.join(PORTS)}\n", netlist)
                wanted = schematic_devices(netlist)
                found = devices(drawn(cell)[1])
                self.assertEqual(len(found), len(wanted))
                for index, (kind, count, width, length) in enumerate(found):
                    name = f"XM{'N' if kind == 'nfet' else 'P'}{index // 2 + 1}"
                    _, total, wanted_length, fingers = wanted[name]
                    self.assertEqual(count, fingers, name)
                    self.assertAlmostEqual(count * width, total, places=3, msg=name)
                    self.assertAlmostEqual(length, wanted_length, places=3, msg=name)

    def test_each_stage_drives_the_next(self):
        module = generator()
        self.assertEqual(module.nets(1), [("IN", "OUT")])
        self.assertEqual(module.nets(3), [("IN", "OUT1"), ("OUT1", "OUT2"), ("OUT2", "OUT")])


# DELAY BENCH on a stand-in that pulls OUT through known resistances


def with_standin(rup, rdown, standin=STANDIN):
    head, tail = DECK.read_text().split("\n", 1)
    return f"{head}\n.param vdd=0.45\n.include {standin}\n.param rup={rup} rdown={rdown}\n{tail}"


def by_name(figures):
    result = {}
    for name, value in figures:
        result.setdefault(name, []).append(value)
    return result


def bound():
    rows = tomllib.loads(GALLERY.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "chain_delay")


class DelayBench(unittest.TestCase):
    def assertNear(self, value, want):
        self.assertAlmostEqual(value, want, delta=want * 5e-3)

    def test_each_edge_is_measured_from_its_own_resistance(self):
        status, figures = spice.printed(with_standin("5k", "10k"))
        self.assertEqual(status, 0)
        figures = by_name(figures)
        self.assertEqual(list(figures), ["delay_ns", "delay_rise_ns", "delay_fall_ns", "edge_rise_ns", "edge_fall_ns"])
        tau = LOAD * 1e9  # ns per ohm
        self.assertNear(figures["delay_rise_ns"][0], math.log(2) * 5e3 * tau)
        self.assertNear(figures["delay_fall_ns"][0], math.log(2) * 10e3 * tau)
        self.assertNear(figures["edge_rise_ns"][0], math.log(9) * 5e3 * tau)
        self.assertNear(figures["edge_fall_ns"][0], math.log(9) * 10e3 * tau)
        self.assertNear(figures["delay_ns"][0], math.log(2) * 10e3 * tau)

    def test_the_worst_is_taken_in_both_orders(self):
        _, slow_fall = spice.printed(with_standin("5k", "10k"))
        _, slow_rise = spice.printed(with_standin("10k", "5k"))
        want = math.log(2) * 10e3 * LOAD * 1e9
        self.assertNear(by_name(slow_fall)["delay_ns"][0], want)
        self.assertNear(by_name(slow_rise)["delay_ns"][0], want)

    def test_a_delay_just_past_the_row_is_printed_above_it(self):
        limit = bound()
        just_past = limit * 1.01 / (math.log(2) * LOAD * 1e9)
        just_inside = limit * 0.99 / (math.log(2) * LOAD * 1e9)
        for rup, rdown in ((just_past, 1e3), (1e3, just_past)):
            with self.subTest(rup=rup, rdown=rdown):
                self.assertGreater(by_name(spice.printed(with_standin(rup, rdown))[1])["delay_ns"][0], limit)
        self.assertLess(by_name(spice.printed(with_standin(just_inside, just_inside))[1])["delay_ns"][0], limit)

    def test_missing_cell_gives_no_figures(self):
        head, tail = DECK.read_text().split("\n", 1)
        status, figures = spice.printed(f"{head}\n.param vdd=0.45\n{tail}")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, [])

    def figures_with_cell(self, text):
        with tempfile.TemporaryDirectory() as folder:
            cell = Path(folder) / "cell.spice"
            cell.write_text(text)
            return spice.printed(with_standin("5k", "10k", cell))[1]

    def test_garbled_cell_gives_no_figures(self):
        figures = self.figures_with_cell(".subckt sculpt_inverter_chain in out vdd vss\nsup vdd out in\n")
        self.assertEqual(figures, [])

    def test_an_output_that_never_switches_gives_no_figures(self):
        figures = self.figures_with_cell(".subckt sculpt_inverter_chain in out vdd vss\nrout out vss 1k\n.ends\n")
        self.assertEqual(figures, [])


# HAND CALCULATION of the last stage of the typical chain at tt and 27 C


SUPPLY = 0.9  # V, VB at the gallery's vdd of 0.45 V


class HandCalculation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        spice.prepare(Path(cls.folder.name).resolve())
        cls.header = spice.kit_header("tt", 27, "nom", SUPPLY / 2)
        cls.netlist = spice.netlist(SCHEMATICS / "sculpt_inverter_chain.sch", cls.folder.name, "chain.spice")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def saturation_current(self):
        last = stage_sizes(**TYPICAL)[-1].nfet
        deck = f"""* last stage nfet at Vgs = Vds = VB
{self.header}
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt L={last['l']} W={last['w'] * last['nf']:g} nf={last['nf']}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
vd d 0 {SUPPLY}
vg g 0 {SUPPLY}
.control
op
let current_a = -i(vd)
print current_a
.endc
.end
"""
        status, figures = spice.printed(deck)
        self.assertEqual(status, 0)
        return dict(figures)["current_a"]

    def stage_delay(self):
        deck = f"""* last stage of the typical chain, OUT2 rising to OUT falling
{self.header}
.include {self.netlist}
vsupply vb 0 {SUPPLY}
vin in 0 pulse(0 {SUPPLY} 10n 1n 1n 49n 100n)
xchain in out vb 0 sculpt_inverter_chain
cload out 0 {LOAD}
.control
tran 5p 60n
meas tran fall_s trig v(xchain.out2) val={SUPPLY / 2} rise=1 targ v(out) val={SUPPLY / 2} fall=1
let stage_ns = fall_s * 1e9
print stage_ns
.endc
.end
"""
        status, figures = spice.printed(deck, timeout=300)
        self.assertEqual(status, 0)
        return dict(figures)["stage_ns"]

    def test_the_last_stage_against_c_v_over_i(self):
        current = self.saturation_current()
        self.assertGreater(current, 100e-6)
        hand_ns = LOAD * (SUPPLY / 2) / current * 1e9
        simulated_ns = self.stage_delay()
        # The hand figure leaves out the input edge, the PMOS's contention and the drains' own capacitance, which all
        # slow the stage, so the simulated delay must lie between it and 1.7 times it (0.88 and 1.23 ns when written).
        self.assertGreaterEqual(simulated_ns / hand_ns, 1.0)
        self.assertLessEqual(simulated_ns / hand_ns, 1.7)


if __name__ == "__main__":
    unittest.main()
