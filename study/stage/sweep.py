"""Sizing sweep of the pump stage on its schematic netlist, at both ends of the clock band."""

import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "xschem"))

import stage as generator  # noqa: E402  xschem/stage.py
from sculpt import spice  # noqa: E402
from sculpt.benches import stage as bench  # noqa: E402
from sculpt.blocks.stage import SIZES  # noqa: E402

WORK = ROOT / "build/study/stage"
VDD = 0.45

# LINE TIMING at the ends of the clock band: edge (10 to 90 %) and overlap, as in signoff/pump5.toml
TIMING = {2e6: (10e-9, 20e-9), 8e6: (5e-9, 10e-9)}

# PVT POINTS: name, process, temperature, passive corner
NINE = [(f"{process}{temperature}", process, temperature, spice.PASSIVE[process])
        for process in ("ss", "tt", "ff") for temperature in (-20, 27, 85)]

# VARIANTS: changes to SIZES, each as key: (w, l) with nf = 1, or key: side for a control capacitor
VARIANTS = {
    "chosen": {},
    "first": {"input": (3.0, 0.35), "transfer": (3.0, 0.35), "reset": (0.42, 0.35), "control_q": 7.0},
    "first_aux_n1": {"input": (3.0, 0.35), "transfer": (3.0, 0.35), "reset": (0.42, 0.35), "control_q": 7.0,
                     "aux_n": (1.0, 0.35)},
    "first_reset_l1": {"input": (3.0, 0.35), "transfer": (3.0, 0.35), "control_q": 7.0},
    "t4.5_p14.5_q10.5": {"transfer": (4.5, 0.35), "control_p": 14.5, "control_q": 10.5},
    "t4.5_i4_p15_q10.5": {"transfer": (4.5, 0.35), "input": (4.0, 0.35), "control_p": 15.0, "control_q": 10.5},
    "plan": {"input": (1.0, 0.35), "transfer": (1.0, 0.35), "reset": (0.42, 0.35), "control_p": 7.0,
             "control_q": 7.0},
}


def sizes_of(changes):
    sizes = copy.deepcopy(SIZES)
    for key, value in changes.items():
        if isinstance(value, tuple):
            sizes[key] = {"w": value[0], "l": value[1], "nf": 1}
        else:
            sizes[key] = {"side": value, "units": 1}
    return sizes


def describe(changes):
    words = [f"{key} {value[0]:g}/{value[1]:g}" if isinstance(value, tuple) else f"{key} {value:g} um"
             for key, value in changes.items()]
    return ", ".join(words) or "none"


def prepare():
    spice.prepare(WORK)


def header(process, temperature, passive):
    return spice.kit_header(process, temperature, passive, VDD)


def netlist(name, sizes):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sculpt_stage.sch").write_text(generator.schematic(sizes))
    return spice.netlist(folder / "sculpt_stage.sch", folder, "sculpt_stage.spice")


def run(name, path, corner, frequency, layout):
    label, process, temperature, passive = corner
    folder = WORK / name / f"{label}_{frequency / 1e6:g}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temperature, passive))
    timing = bench.Timing(frequency, *TIMING[frequency], VDD, 2 * VDD)
    try:
        return bench.measure(folder / "header.spice", path, timing, folder, layout)
    except bench.BenchError as error:
        return {"error": str(error)}


COLUMNS = ("gain_v", "budget_ratio", "rout_kohm", "cs_ratio", "reverse_pc", "junction_v", "transfer_tau",
           "refill_tau", "swing_ratio")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", help="names from VARIANTS, all of them if none")
    parser.add_argument("--points", default="ss-20,tt27,ff85", help="PVT points of the nine, or 'nine'")
    parser.add_argument("--frequencies", default="2e6,8e6")
    parser.add_argument("--layout", default=str(ROOT / bench.LAYOUT), help="GDS whose wells the bench adds")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    prepare()
    names = options.variants or list(VARIANTS)
    corners = NINE if options.points == "nine" else [corner for corner in NINE if corner[0] in options.points.split(",")]
    frequencies = [float(value) for value in options.frequencies.split(",")]
    paths = {name: netlist(name, sizes_of(VARIANTS[name])) for name in names}
    jobs = [(name, corner, frequency) for name in names for corner in corners for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], paths[job[0]], job[1], job[2], options.layout), jobs))

    # TABLE
    print("| variant | changes | PVT | f | " + " | ".join(COLUMNS) + " |")
    print("| --- | --- | --- | --- | " + " | ".join("---" for _ in COLUMNS) + " |")
    for (name, corner, frequency), figures in zip(jobs, results):
        where = f"| {name} | {describe(VARIANTS[name])} | {corner[1]} {corner[2]} C | {frequency / 1e6:g} MHz |"
        if "error" in figures:
            print(f"{where} {figures['error']} |" + " |" * (len(COLUMNS) - 1))
        else:
            print(f"{where} " + " | ".join(f"{figures[column]:.4g}" for column in COLUMNS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
