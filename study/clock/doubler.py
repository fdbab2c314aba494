"""The VB doubler alone: single against two-stage in start mode on ideal start phases at the cold corners, and its
leakage in run mode with its phases stopped."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sculpt import spice  # noqa: E402
from sculpt.benches import clock  # noqa: E402
from sculpt.blocks.ring_osc import DOUBLER, doubler  # noqa: E402
from sculpt.schematic import Sheet  # noqa: E402

WORK = ROOT / "build/study/clock/doubler"
VIN = 0.45
POINTS = {"ss-20": ("ss", -20, "high"), "sf-20": ("sf", -20, "nom")}
FORMS = {"single": dict(DOUBLER, stages=1), "two": DOUBLER}
PORTS = ["VIN", "VB", "s_s1", "s_s2", "RUN", "RUNB", "DET", "r_gate", "D1", "D2", "VSS"]

# START PHASES: the start ring's divided clock at ss -20 C is near 0.3 MHz
FREQUENCY = 0.3e6
EDGE = 20e-9
GAP = 100e-9  # both phases low, at each transition
STOP = 40e-6
TIMES = (10e-6, 20e-6, 30e-6, 40e-6)

DECK = """* VB doubler alone from 0 V, {form}, ideal start phases
.include "{header}"
.include "{netlist}"

vin vin 0 pwl(0 0 1n {vin})
vs1 s1 0 pulse(0 {vin} {gap} {edge} {edge} {width} {period})
vs2 s2 0 pulse(0 {vin} {second} {edge} {edge} {width} {period})
x1 vin vb s1 s2 0 vin 0 vb 0 0 0 doubler_{form}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 5n uic
wrdata vb.txt v(vb)
.endc
.end
"""


LEAKAGE_POINTS = {"tt27": ("tt", 27, "nom"), "ff85": ("ff", 85, "low"), "fs85": ("fs", 85, "nom"),
                  "sf85": ("sf", 85, "nom"), "ss85": ("ss", 85, "high")}
LEAKAGE_VB = 0.9

LEAKAGE = """* VB doubler in run mode with its phases stopped, VB held: the currents out of VB and back into VIN
.include "{header}"
.include "{netlist}"

vin vin 0 {vin}
vvb vb 0 {vb}
x1 vin vb 0 0 vb 0 vb 0 0 0 0 doubler_two
.option method=gear

.control
op
let from_vb_na = -i(vvb) * 1e9
let into_vin_na = i(vin) * 1e9
print from_vb_na
print into_vin_na
.endc
.end
"""


def netlist(form):
    sheet = Sheet("study/clock/doubler.py", "sculpt/blocks/ring_osc.py")
    sheet.ports(PORTS)
    for row in doubler(FORMS[form]):
        sheet.device(row)
    folder = WORK / form
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"doubler_{form}.sch").write_text(sheet.text())
    return spice.netlist(folder / f"doubler_{form}.sch", folder, f"doubler_{form}.spice")


def run(form, point, path):
    process, temperature, passive = POINTS[point]
    folder = WORK / form / point
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.kit_header(process, temperature, passive, VIN))
    period = 1 / FREQUENCY
    width = period / 2 - GAP - 2 * EDGE
    deck = DECK.format(form=form, header=header, netlist=path, vin=VIN, gap=GAP, edge=EDGE, width=width,
                       period=period, second=GAP + period / 2, stop=STOP)
    try:
        (data,) = spice.simulate(deck, folder, "doubler", ["vb.txt"])
        time, vb = spice.read_table(data, 2)
    except spice.BenchError as error:
        return {"error": str(error)}
    figures = {f"vb_{moment * 1e6:g}us": clock.mean(time, vb, moment - 0.5e-6, moment) for moment in TIMES}
    reached = clock.first_time(time, vb, 0.85)
    figures["t85_us"] = reached * 1e6 if reached is not None else None
    return figures


def leakage(point, path):
    process, temperature, passive = LEAKAGE_POINTS[point]
    folder = WORK / "leakage" / point
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.kit_header(process, temperature, passive, VIN))
    deck = LEAKAGE.format(header=header, netlist=path, vin=VIN, vb=LEAKAGE_VB)
    try:
        spice.simulate(deck, folder, "leakage", [])
    except spice.BenchError as error:
        return {"error": str(error)}
    figures = dict(spice.figures_of((folder / "leakage.log").read_text()))
    if not {"from_vb_na", "into_vin_na"} <= set(figures):
        return {"error": f"ngspice printed no currents, see {folder / 'leakage.log'}"}
    return {name: figures[name] for name in ("from_vb_na", "into_vin_na")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    spice.prepare(WORK)
    paths = {form: netlist(form) for form in FORMS}
    jobs = [(form, point) for form in FORMS for point in POINTS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, paths[job[0]]), jobs))

    titles = [f"VB at {moment * 1e6:g} us (V)" for moment in TIMES]
    print("| form | PVT | " + " | ".join(titles) + " | VB above 0.85 V (us) |")
    print("| --- | --- | " + " | ".join("---" for _ in TIMES) + " | --- |")
    for (form, point), figures in zip(jobs, results):
        if "error" in figures:
            print(f"| {form} | {point} | {figures['error']} |")
            continue
        cells = [f"{figures[f'vb_{moment * 1e6:g}us']:.3f}" for moment in TIMES]
        reached = figures["t85_us"]
        print(f"| {form} | {point} | " + " | ".join(cells) + f" | {reached:.1f} |" if reached else
              f"| {form} | {point} | " + " | ".join(cells) + " | not reached |")

    print()
    print(f"| PVT | from VB (nA) | back into VIN (nA) |")
    print("| --- | --- | --- |")
    for point in LEAKAGE_POINTS:
        figures = leakage(point, paths["two"])
        if "error" in figures:
            print(f"| {point} | {figures['error']} | |")
        else:
            print(f"| {point} | {figures['from_vb_na']:.1f} | {figures['into_vin_na']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
