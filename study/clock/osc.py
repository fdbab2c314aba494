"""The two-mode oscillator from 0 V on the netlist of xschem/sculpt_ring_osc.sch, at the thirteen PVT points."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sculpt import spice  # noqa: E402
from sculpt.benches import clock  # noqa: E402
from sculpt.blocks.ring_osc import PARTS, PORTS  # noqa: E402

SCHEMATIC = ROOT / "xschem/sculpt_ring_osc.sch"
WORK = ROOT / "build/study/clock"
VIN = 0.45

# PVT POINTS: name, process, temperature, passive corner; the nine, then the four crossings
NINE = [(f"{process}{temperature}", process, temperature, spice.PASSIVE[process])
        for process in ("ss", "tt", "ff") for temperature in (-20, 27, 85)]
CROSSINGS = [(f"{process}{temperature}", process, temperature, spice.PASSIVE[process])
             for process in ("sf", "fs") for temperature in (-20, 85)]
POINTS = {point[0]: point for point in NINE + CROSSINGS}

# RUN
STOP = 45e-6
STEP = 2e-9  # largest transient step
RISE = 1e-6  # VIN ramp from 0 V
SINK = 2e-6  # VB load of the line drivers and control lines, on from RUN
LOAD = 50e-15  # each line output, the drivers' inputs
SETTLE = 3e-6  # from RUN to the window in which the rules are judged
AVERAGE = 2e-6  # window of the settled means at the end of the run
TIMES = (5e-6, 10e-6, 15e-6, 20e-6, 30e-6, 45e-6)  # VB printed at these times

LINES = ("CK1", "CK2", "CP1", "CP2", "CW1", "CW2")
RING, PHASE = "s_n1", "s_s1"  # a start-ring node and a start phase
INTERNAL = ("RUN", RING, PHASE)  # nets inside the cell, read through the instance

DECK = """* sculpt_ring_osc from 0 V, {name}
.include "{header}"
.include "{netlist}"

vin vin 0 pwl(0 0 {rise} {vin})
x1 {ports} sculpt_ring_osc_probed
{loads}
{forced}
* Stand-in for the VB load of the line drivers and control lines, switched on by RUN passing 0.4 V.
bsink vb 0 i={sink}/(1+exp(-(v(x1.run)-0.4)/0.01))
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step} uic
wrdata {data} {columns}
.endc
.end
"""


def columns():
    names = ["v(vin)", "v(vb)"] + [f"v({line.lower()})" for line in LINES]
    names += ["v(det)"] + [f"v(x1.{net.lower()})" for net in INTERNAL]
    names += [f"i(v.x1.vprobe_{supply}_{part.lower()})" for part in PARTS for supply in ("vin", "vb")]
    names += ["i(vin)"]
    return names


def deck(name, header, netlist, data, sink=SINK, vb=None):
    """The deck from 0 V. With vb given, VB is held by an ideal source that ramps with VIN, so the run-mode
    part is measured on its own rail."""
    ports = " ".join(port.lower() if port != "VSS" else "0" for port in PORTS)
    loads = "\n".join(f"c{line.lower()} {line.lower()} 0 {LOAD:g}" for line in LINES)
    forced = f"* VB held by an ideal source\nvforce vb 0 pwl(0 0 {RISE:g} {vb:g})" if vb else ""
    return DECK.format(name=name, header=header, netlist=netlist, rise=f"{RISE:g}", vin=VIN, ports=ports,
                       loads=loads, forced=forced, sink=f"{sink:g}", step=f"{STEP:g}", stop=f"{STOP:g}", data=data,
                       columns=" ".join(columns()))


def measure(table):
    """The study's figures from one run's columns."""
    names = columns()
    wave = dict(zip(["time"] + names, table))
    time, vb = wave["time"], wave["v(vb)"]
    figures = {f"vb_{moment * 1e6:g}us": clock.mean(time, vb, moment - 0.2e-6, moment) for moment in TIMES}
    figures["vb_settled"] = clock.mean(time, vb, STOP - AVERAGE, STOP)
    figures["vb_085_us"] = (clock.first_time(time, vb, 0.85) or float("nan")) * 1e6

    # START MODE
    # DET counts once it is near VB and VB is above VIN. Below that the detector's logic sits near VB/2 and means
    # nothing.
    det = clock.rises(time, wave["v(det)"], vb, clock.HIGH, VIN)
    end = det if det is not None else STOP
    ring = wave[f"v(x1.{RING.lower()})"]
    before = [index for index, moment in enumerate(time) if moment <= end]
    start_time = [time[index] for index in before]
    # Levels over the last four ring periods before DET, so that at least two phase periods are seen. With VB
    # held, DET rises during the VIN ramp and the start ring has no figures.
    try:
        figures["start_mhz"] = clock.frequency(start_time, [ring[index] for index in before], VIN / 2) / 1e6
        span = 4e-6 / figures["start_mhz"]
        low, high = clock.swing(time, ring, max(RISE, end - span), end)
        figures["start_swing_v"] = high - low
        low, high = clock.swing(time, wave[f"v(x1.{PHASE.lower()})"], max(RISE, end - span), end)
        figures["s1_low_v"], figures["s1_high_v"] = low, high
    except spice.BenchError as error:
        figures["start_error"] = str(error)
    figures["det_us"] = det * 1e6 if det is not None else float("nan")
    if det is not None:
        figures["vb_at_det"] = vb[next(index for index, moment in enumerate(time) if moment >= det)]

    # HAND-OVER
    try:
        moment, level = clock.handover(time, wave["v(x1.run)"], vb, VIN)
    except spice.BenchError as error:
        figures["handover_error"] = str(error)
        return figures
    figures["handover_us"] = moment * 1e6
    figures["vb_at_handover"] = level
    after = [value for when, value in zip(time, vb) if when >= moment]
    figures["vb_lowest_after"] = min(after)
    figures["droop_v"] = level - min(after)

    # RUN MODE
    # The lines are read as shares of VB from RUN on, where VB is well above 0 V.
    try:
        first = next(index for index, when in enumerate(time) if when >= moment)
        run_time = time[first:]
        lines = {line: clock.ratio(wave[f"v({line.lower()})"][first:], vb[first:]) for line in LINES}
        figures["run_mhz"] = clock.frequency(run_time, lines["CK1"], clock.MIDDLE) / 1e6
        window = [index for index, when in enumerate(run_time) if when >= moment + SETTLE]
        settled_time = [run_time[index] for index in window]
        settled = {line: [values[index] for index in window] for line, values in lines.items()}
        for rule, margin in clock.worst_margins(clock.rule_margins(settled_time, settled)).items():
            figures[f"margin_{rule}_ns"] = margin.margin * 1e9
        figures["both_low_ns"] = clock.both_low(settled_time, settled, settled_time[0]) * 1e9
        shares = clock.first_pulses(run_time, lines, moment)
        figures["first_pulse_share"] = min(shares.values())
    except spice.BenchError as error:
        figures["run_error"] = str(error)

    # CURRENTS over the last window, positive into the cell
    for part in PARTS:
        for supply in ("vin", "vb"):
            current = clock.mean(time, wave[f"i(v.x1.vprobe_{supply}_{part.lower()})"], STOP - AVERAGE, STOP)
            figures[f"i_{supply}_{part.lower()}_ua"] = current * 1e6
    figures["i_vin_ua"] = -clock.mean(time, wave["i(vin)"], STOP - AVERAGE, STOP) * 1e6
    return figures


# TABLES: column title, figure, format
START_TABLE = [("start ring (MHz)", "start_mhz", ".3g"), ("ring swing (V)", "start_swing_v", ".3f"),
               ("start phase high (V)", "s1_high_v", ".3f")] + [
    (f"VB at {moment * 1e6:g} us (V)", f"vb_{moment * 1e6:g}us", ".3f") for moment in TIMES] + [
    ("VB above 0.85 V (us)", "vb_085_us", ".1f"), ("DET (us)", "det_us", ".1f")]
RUN_TABLE = [("RUN (us)", "handover_us", ".1f"), ("VB at RUN (V)", "vb_at_handover", ".3f"),
             ("lowest VB after (V)", "vb_lowest_after", ".3f"), ("VB settled (V)", "vb_settled", ".3f"),
             ("running clock (MHz)", "run_mhz", ".3g"), ("first pulse share", "first_pulse_share", ".3f"),
             ("both CK low (ns)", "both_low_ns", ".1f")]
RULE_TABLE = [(rule, f"margin_{rule}_ns", ".1f") for rule in clock.RULES]
CURRENT_TABLE = [(f"{supply.upper()} into {part} (uA)", f"i_{supply}_{part.lower()}_ua", ".3f")
                 for part in PARTS for supply in ("vin", "vb")] + [("VIN source (uA)", "i_vin_ua", ".3f")]


def table(results, columns):
    lines = ["| PVT | " + " | ".join(title for title, _, _ in columns) + " |",
             "| --- |" + " --- |" * len(columns)]
    for point, figures in results.items():
        if "error" in figures:
            lines.append(f"| {point} | {figures['error']} |" + " |" * (len(columns) - 1))
            continue
        cells = []
        for _, key, form in columns:
            value = figures.get(key)
            cells.append(format(value, form) if isinstance(value, float) and value == value else "none")
        lines.append(f"| {point} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def tables(results):
    notes = [f"- {point}: {figures[key]}" for point, figures in results.items()
             for key in ("start_error", "handover_error", "run_error") if key in figures]
    parts = [table(results, START_TABLE), table(results, RUN_TABLE), table(results, RULE_TABLE),
             table(results, CURRENT_TABLE)]
    return "\n\n".join(parts + (["\n".join(notes)] if notes else [])) + "\n"


def run(point, netlist, sink=SINK, vb=None, again=False):
    name, process, temperature, passive = POINTS[point]
    folder = WORK / (f"{name}_{sink * 1e6:g}ua" + (f"_vb{vb:g}" if vb else ""))
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.kit_header(process, temperature, passive, VIN))
    try:
        if again:
            data = folder / "osc.txt"
        else:
            (data,) = spice.simulate(deck(name, header, netlist, "osc.txt", sink, vb), folder, "osc", ["osc.txt"],
                                     timeout=7200)
        return measure(spice.read_table(data, len(columns()) + 1))
    except spice.BenchError as error:
        return {"error": str(error)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="nine", help="'nine', 'crossings', 'thirteen' or names such as ss-20")
    parser.add_argument("--sink", type=float, default=SINK, help="A, from VB once RUN is high")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vb", type=float, help="V, hold VB with an ideal source to measure the run mode alone")
    parser.add_argument("--json", action="store_true", help="every figure as JSON in place of the tables")
    parser.add_argument("--again", action="store_true", help="measure the last run's waves again, simulating nothing")
    options = parser.parse_args(arguments)

    groups = {"nine": [point[0] for point in NINE], "crossings": [point[0] for point in CROSSINGS]}
    groups["thirteen"] = groups["nine"] + groups["crossings"]
    points = groups.get(options.points, options.points.split(","))
    unknown = [point for point in points if point not in POINTS]
    if unknown:
        parser.error(f"no PVT point {', '.join(unknown)}")

    spice.prepare(WORK)
    netlist = WORK / "sculpt_ring_osc_probed.spice"
    cell = spice.netlist(SCHEMATIC, WORK, "sculpt_ring_osc.spice")
    netlist.write_text(clock.split_supplies(cell.read_text(), "sculpt_ring_osc", PARTS))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        figures = pool.map(lambda point: run(point, netlist, options.sink, options.vb, options.again), points)
        results = dict(zip(points, figures))
    if options.json:
        print(json.dumps(results, indent=1, sort_keys=True))
    else:
        print(tables(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
