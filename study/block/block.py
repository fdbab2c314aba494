"""The whole block on its schematics, from VIN to VOUT: oscillator, line drivers, five stages and the extra circuit."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sculpt import spice  # noqa: E402
from sculpt.benches import block, clock  # noqa: E402
from sculpt.benches.stage import Timing, chain_lines  # noqa: E402
from sculpt.blocks import drivers  # noqa: E402

WORK = ROOT / "build/study/block"
VIN = 0.45
STAGES = 5

# STAND-IN CLOCK: ideal phases at VB in place of the oscillator, with the stage bench's 2 MHz edges and overlap
STAND_IN = 2.5e6
EDGE, OVERLAP = 10e-9, 20e-9

LOAD_CAPACITANCE = 20e-12

# BOTTOM PLATES
# Each line's capacitance to VSS in one extracted sculpt_stage (signoff run on pump5 at commit 702c324, Magic's
# extraction), mostly the met3 plates of the MIM units. The schematic's MIM model has none.
BOTTOM = {"CK1": 28.55e-15, "CK2": 28.68e-15, "CP1": 3.87e-15, "CP2": 8.05e-15, "CW1": 4.97e-15, "CW2": 2.17e-15}

OSC_PARTS = {"S": "start ring", "D": "VB doubler", "RD": "detector", "RR": "run ring", "RH": "phase generator",
             "RP": "phase generator logic", "RC": "hand-over counter"}
DRIVER_PARTS = {"U1": "CK1 pull-up", "U2": "CK2 pull-up", "G": "pull-up gate restore", "K": "kicks",
                "D": "pull-downs", "C": "control lines", "H": "rail header"}
OSC_SUPPLIES = ("VIN", "VB")
DRIVER_SUPPLIES = ("VIN", "VB", drivers.RAIL)
LINES = block.LINES

DECK = """* sculpt block from VIN to VOUT, {name}
.include "{header}"
{includes}

* SUPPLY
vin vin 0 {supply}
vpump vin in1 0

{clock}

* DRIVERS
xdrv vin vb det k1 k2 p1 p2 w1 w2 ck1 ck2 cp1 cp2 cw1 cw2 0 sculpt_drivers_probed

* BOTTOM PLATES of the five stages, from the extracted stage
{plates}

* STAGES AND EXTRA CIRCUIT
{stages}
xout vout po1 po2 qo1 qo2 cp1 cp2 cw1 cw2 0 sculpt_output_stage

* LOAD
cload vout 0 {capacitance}
{load}
{initial}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step} uic
wrdata {data} {columns}
{measures}
.endc
.end
"""


def plates():
    lines = []
    for line, farads in BOTTOM.items():
        name = line.lower()
        lines.append(f"cbp_{name} {name} 0 {STAGES * farads:.4g}")
    return "\n".join(lines)


def oscillator(mode, vb, rise):
    """The real oscillator, or the stand-in: VB from an ideal source and ideal phases at 2.5 MHz."""
    if mode == "running":
        return "* OSCILLATOR\nxosc vin vb k1 k2 p1 p2 w1 w2 det 0 sculpt_ring_osc_probed"
    timing = Timing(STAND_IN, EDGE, OVERLAP, vb, vb)
    phases = "\n".join(f"v{phase.lower()} {phase.lower()} 0 {timing.pulse_of(line)}"
                       for line, phase in drivers.INPUTS.items())
    return f"* STAND-IN for the oscillator\nvvb vb 0 pwl(0 0 {rise:g} {vb:g})\nvdet det vb 0\n{phases}"


def columns(mode):
    names = ["v(vin)", "v(vb)", "v(vout)"] + [f"v({line.lower()})" for line in LINES]
    names += [f"v(out{stage})" for stage in range(1, STAGES)]
    names += ["i(vin)", "i(vpump)"]
    names += [f"i(v.xdrv.vprobe_{supply.lower()}_{part.lower()})" for part in DRIVER_PARTS
              for supply in DRIVER_SUPPLIES]
    if mode == "running":
        names += ["v(xosc.run)", "v(det)"]
        names += [f"i(v.xosc.vprobe_{supply}_{part.lower()})" for part in OSC_PARTS for supply in ("vin", "vb")]
    else:
        names += ["i(vvb)"] + [f"i(v{phase.lower()})" for phase in drivers.INPUTS.values()]
    return names


def deck(name, mode, header, netlists, data, load, stop, vb=0.8, rise=1e-6, preset=None, step=2e-9):
    supply = f"pwl(0 0 {rise:g} {VIN})" if not preset else f"dc {VIN}"
    initial = ""
    if preset:
        initial = ".ic " + " ".join(f"v({node})={value:.4g}" for node, value in inner(preset).items())
    includes = "\n".join(f'.include "{path}"' for path in netlists)
    if mode == "running" and preset:
        # The stages start at their settled levels, so the load waits for the hand-over rather than drain the
        # output while the oscillator starts.
        load_line = f"bload vout 0 i={load:g}/(1+exp(-(v(xosc.run)-0.4)/0.01))"
    else:
        load_line = f"iload vout 0 {load:g}"
    begin = f"{stop - WINDOW:g}"
    measures = [f"meas tran charge_in integ i(vin) from={begin} to={stop:g}",
                f"meas tran vout_mean avg v(vout) from={begin} to={stop:g}"]
    names = ["charge_in", "vout_mean"]
    if mode != "running":
        sources = ["vvb"] + [f"v{phase.lower()}" for phase in drivers.INPUTS.values()]
        measures += [f"meas tran charge_{source} integ i({source}) from={begin} to={stop:g}" for source in sources]
        measures.append("let charge_vb = " + " + ".join(f"charge_{source}" for source in sources))
        names.append("charge_vb")
    measures.append("print " + " ".join(names))
    return DECK.format(name=name, header=header, includes=includes, supply=supply, clock=oscillator(mode, vb, rise),
                       plates=plates(), stages=chain_lines(STAGES, "po1 po2 qo1 qo2"), load=load_line,
                       capacitance=f"{LOAD_CAPACITANCE:g}",
                       initial=initial, step=f"{step:g}", stop=f"{stop:g}", data=data,
                       measures="\n".join(measures),
                       columns=" ".join(columns(mode)))


def netlists():
    """Schematic netlists of the four cells, the oscillator and the drivers with their parts' supplies split, in a
    folder of this process's own so that studies can run side by side."""
    spice.prepare(WORK)
    folder = WORK / "netlists" / str(os.getpid())
    paths = []
    for cell, parts, supplies in (("sculpt_ring_osc", OSC_PARTS, OSC_SUPPLIES),
                                  ("sculpt_drivers", DRIVER_PARTS, DRIVER_SUPPLIES)):
        text = spice.netlist(ROOT / f"xschem/{cell}.sch", folder, f"{cell}.spice").read_text()
        path = folder / f"{cell}_probed.spice"
        path.write_text(clock.split_supplies(text, cell, parts, supplies))
        paths.append(path)
    for cell in ("sculpt_stage", "sculpt_output_stage"):
        paths.append(spice.netlist(ROOT / f"xschem/{cell}.sch", folder, f"{cell}.spice"))
    return paths


# MEASUREMENT WINDOWS
WINDOW = 4e-6  # efficiency and settled figures: the last window, and the one before it for the drift
AVERAGE = 0.4e-6  # start-up: VOUT is averaged over this much before each time
TIMES = (20e-6, 50e-6, 100e-6)


def figures(wave, mode, load):
    """The study's figures from one run's columns."""
    time, stop = wave["time"], wave["time"][-1]
    start = stop - WINDOW
    found = {"vb": clock.mean(time, wave["v(vb)"], start, stop)}
    found["vb_lowest"] = clock.swing(time, wave["v(vb)"], start, stop)[0]
    # A pump line dips under heavy load, so the clock is read on a control line.
    found["mhz"] = clock.frequency(time, wave["v(cp1)"], found["vb"] / 2) / 1e6
    found["drift"] = block.drift(time, wave["v(vout)"], LOAD_CAPACITANCE, load, WINDOW)
    begun = start - 2 * block.CYCLES / (found["mhz"] * 1e6)
    for line in LINES:
        rail = VIN if line.startswith("CK") else found["vb"]
        try:
            found[line] = block.line_figures(time, wave[f"v({line.lower()})"], rail, begun)
        except spice.BenchError as error:
            found[line] = str(error)
    window = [index for index, moment in enumerate(time) if moment >= begun]
    # The rules are judged on whole transitions. Dips and bounces that turn back are the line figures' own.
    shares = {line: clock.without_excursions([wave[f"v({line.lower()})"][index]
                                              / (VIN if line.startswith("CK") else wave["v(vb)"][index])
                                              for index in window]) for line in LINES}
    try:
        margins = clock.worst_margins(clock.rule_margins([time[index] for index in window], shares))
        found["rules"] = {rule: margin.margin * 1e9 for rule, margin in margins.items()}
    except spice.BenchError as error:
        found["rules"] = str(error)
    start_up = block.start_figures(time, wave["v(vout)"], [moment for moment in TIMES if moment <= stop], AVERAGE)
    found["vout"] = clock.mean(time, wave["v(vout)"], start, stop)
    found["start"] = start_up
    if mode == "running":
        try:
            found["run_us"] = clock.handover(time, wave["v(xosc.run)"], wave["v(vb)"], VIN)[0] * 1e6
        except spice.BenchError as error:
            found["run_us"] = str(error)
    plates = {}
    for line in LINES:
        low, high = clock.swing(time, wave[f"v({line.lower()})"], start, stop)
        plates[line] = (STAGES * BOTTOM[line], high - low, found["mhz"] * 1e6)
    supplies = block.supplies_of(wave, VIN, start, stop, mode == "running", plates)
    found["supplies"] = vars(supplies)
    found["losses"] = block.losses(supplies, found["vout"], load)
    return found


def run(point, mode, load, stop, paths, vb, start=None, again=False, passes=1, tag=""):
    """One run, or with `start` up to `passes` runs, each from the last one's stage outputs, until the output
    drifts by less than block.DRIFT. Its figures are written beside the waves."""
    process, temperature = point[:2], int(point[2:])
    folder = WORK / f"{mode}_{point}_{load * 1e6:g}ua{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.kit_header(process, temperature, spice.PASSIVE[process], VIN))
    names = columns(mode)
    found = {}
    try:
        for index in range(1, passes + 1):
            data = folder / f"block{index}.txt"
            if not again:
                text = deck(f"{mode} clock, {point}, {load * 1e6:g} uA, pass {index}", mode, header, paths, data.name,
                            load, stop, vb, preset=start)
                spice.simulate(text, folder, f"block{index}", [data.name], timeout=6 * 3600)
            wave = dict(zip(["time"] + names, spice.read_table(data, len(names) + 1)))
            found = figures(wave, mode, load)
            found["passes"] = index
            printed = spice.figures_of((folder / f"block{index}.log").read_text())
            if any(name == "charge_in" for name, _ in printed):
                found["efficiency_by_charge"] = block.efficiency_from_charges(printed, load, VIN, WINDOW)
            if start is None or not block.drifting(found["drift"]):
                break
            time = wave["time"]
            start = {node: clock.mean(time, wave[f"v({node})"], time[-1] - WINDOW, time[-1])
                     for node in [f"out{stage}" for stage in range(1, STAGES)] + ["vout"]}
    except spice.BenchError as error:
        found["error"] = str(error)
    (folder / "figures.json").write_text(json.dumps(found, indent=1, default=str))
    return found


# REPORT

def report(tag):
    """Markdown tables of every run whose folder ends in `tag`."""
    runs = {}
    for path in sorted(WORK.glob(f"*{tag}/figures.json")):
        mode, point, load = path.parent.name[:-len(tag)].split("_")
        runs[mode, point, float(load[:-2])] = json.loads(path.read_text())
    if not runs:
        raise SystemExit(f"no run ends in {tag}")
    sections = []

    def cell(value, form):
        return format(value, form) if isinstance(value, (int, float)) else "none"

    def order(key):
        return key[0] != "standin", key[1], key[2]

    keys = sorted(runs, key=order)
    rows = ["| clock | PVT | load (uA) | VOUT (V) | VB (V) | clock (MHz) | in (uW) | out (uW) | efficiency (%) | "
            "by charge (%) | drift (%) | passes |", "|" + " --- |" * 12]
    for key in keys:
        found = runs[key]
        if "error" in found:
            rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {found['error']} |" + " |" * 8)
            continue
        losses, charge = found["losses"], found.get("efficiency_by_charge")
        rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {found['vout']:.3f} | {found['vb']:.3f} | "
                    f"{found['mhz']:.2f} | {losses['pin'] * 1e6:.3f} | {losses['pout'] * 1e6:.3f} | "
                    f"{losses['efficiency'] * 100:.1f} | {cell(charge * 100 if charge else None, '.1f')} | "
                    f"{found['drift'] * 100:.1f} | {found['passes']} |")
    sections.append("\n".join(rows))

    measured = [key for key in keys if "error" not in runs[key]]
    items = list(runs[measured[0]]["losses"]["items"]) if measured else []
    rows = ["| loss (uW) | " + " | ".join(f"{key[0]} {key[1]} {key[2]:g} uA" for key in measured) + " |",
            "|" + " --- |" * (len(measured) + 1)]
    for item in items:
        rows.append(f"| {item} | " + " | ".join(f"{runs[key]['losses']['items'][item] * 1e6:.3f}"
                                                for key in measured) + " |")
    sections.append("\n".join(rows))

    rows = ["| clock | PVT | load (uA) | " + " | ".join(f"VOUT at {moment * 1e6:g} us (V)" for moment in TIMES)
            + " | VOUT at the end (V) | change in the last window (%) | t90 (us) | RUN (us) |", "|" + " --- |" * 10]
    for key in measured:
        start = runs[key]["start"]
        at = {float(moment): value for moment, value in start["at"].items()}
        rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | "
                    + " | ".join(cell(at.get(moment), ".3f") for moment in TIMES)
                    + f" | {start['final']:.3f} | {start['change'] * 100:.2f} | "
                    f"{cell(start['t90'] * 1e6 if start['t90'] else None, '.1f')} | "
                    f"{cell(runs[key].get('run_us'), '.1f')} |")
    sections.append("\n".join(rows))

    rows = ["| clock | PVT | load (uA) | line | high (V) | low (V) | dip (V) | bounce (V) | rise (ns) | fall (ns) |",
            "|" + " --- |" * 10]
    for key in measured:
        for line in LINES:
            figures_of = runs[key][line]
            if isinstance(figures_of, str):
                rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {line} | {figures_of} |" + " |" * 5)
                continue
            rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {line} | {figures_of['high']:.3f} | "
                        f"{figures_of['low']:.3f} | {figures_of['dip']:.3f} | {figures_of['bounce']:.3f} | "
                        f"{figures_of['rise'] * 1e9:.2f} | {figures_of['fall'] * 1e9:.2f} |")
    sections.append("\n".join(rows))

    rows = ["| clock | PVT | load (uA) | " + " | ".join(f"{rule} (ns)" for rule in clock.RULES) + " |",
            "|" + " --- |" * (3 + len(clock.RULES))]
    for key in measured:
        rules = runs[key]["rules"]
        if isinstance(rules, str):
            rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {rules} |" + " |" * (len(clock.RULES) - 1))
        else:
            rows.append(f"| {key[0]} | {key[1]} | {key[2]:g} | "
                        + " | ".join(f"{rules[rule]:.1f}" for rule in clock.RULES) + " |")
    sections.append("\n".join(rows))
    return "\n\n".join(sections) + "\n"


def preset(vout):
    """Stage outputs in equal steps from VIN to `vout`, or None."""
    if vout is None:
        return None
    step = (vout - VIN) / STAGES
    nodes = {f"out{stage}": VIN + stage * step for stage in range(1, STAGES)}
    nodes["vout"] = vout
    return nodes


def inner(outputs):
    """Every pumped and control node at its stage's input, so that a run from `outputs` need not refill them."""
    nodes = dict(outputs)
    for stage in range(1, STAGES + 1):
        level = VIN if stage == 1 else outputs[f"out{stage - 1}"]
        nodes.update({f"{node}{stage}": level for node in ("a", "b", "pa", "pb", "qa", "qb")})
    nodes.update({node: outputs["vout"] for node in ("po1", "po2", "qo1", "qo2")})
    return nodes


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=("running", "standin"), default="standin")
    parser.add_argument("--points", default="tt27")
    parser.add_argument("--loads", default="1e-6")
    parser.add_argument("--stop", type=float, default=20e-6)
    parser.add_argument("--vb", type=float, default=0.8, help="V, the stand-in's VB")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--again", action="store_true")
    parser.add_argument("--preset", type=float, help="V, VOUT to start from, with the stage outputs in equal steps")
    parser.add_argument("--passes", type=int, default=1, help="runs at most, each from the last one's outputs")
    parser.add_argument("--tag", default="")
    parser.add_argument("--report", metavar="TAG", help="print the tables of the runs whose folders end in TAG")
    options = parser.parse_args(arguments)

    if options.report:
        print(report(options.report), end="")
        return 0
    paths = netlists()
    jobs = [(point, float(load)) for point in options.points.split(",") for load in options.loads.split(",")]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], options.mode, job[1], options.stop, paths, options.vb,
                                                 preset(options.preset), options.again, options.passes,
                                                 options.tag), jobs))
    for (point, load), found in zip(jobs, results):
        print(point, load, json.dumps(found, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
