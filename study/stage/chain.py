"""Five stages from 0 V on ideal six-line clocks with 20 pF and 1 uA on the output: VOUT over time and t90."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import sweep
from sculpt.benches.stage import Timing, chain_lines
from sculpt.spice import BenchError, read_table, simulate

STAGES = 5
TIMES = (20, 50, 100)  # us, ends of the 0.4 us windows that VOUT is averaged over
STOP = 150  # us
AVERAGE = 0.4  # us
SETTLED = 0.003  # largest change of VOUT over the last 20 us, as a share of its value

DECK = """* five sculpt_stage from 0 V, ideal six-line clocks, 20 pF and 1 uA on VOUT
.include "{header}"
.include "{netlist}"

* LINES AND SUPPLY
vin in1 0 pwl(0 0 1n {vin})
{lines}

* CHAIN
* The last stage's control inputs follow the lines from VOUT, in place of the extra circuit.
{chain}
{extra}
cload vout 0 20p
iload vout 0 1u
.option method=gear

.control
set num_threads=1
set wr_singlescale
tran {step} {stop}u 0 {step} uic
wrdata vout.txt v(vout)
.endc
.end
"""


def chain(timing):
    """Instance lines of the five stages, and the sources that stand in for the extra circuit."""
    extra = "\n".join(f"b{node} {node} 0 v=v(vout)+v({line})"
                      for node, line in (("ha", "cp1"), ("hb", "cp2"), ("xa", "cw1"), ("xb", "cw2")))
    return chain_lines(STAGES, "ha hb xa xb"), extra


def t90(time, vout, final):
    for moment, value in zip(time, vout):
        if value >= 0.9 * final:
            return moment
    return None


def mean(time, vout, end):
    values = [value for moment, value in zip(time, vout) if end - AVERAGE * 1e-6 <= moment <= end]
    return sum(values) / len(values)


def run(name, corner, frequency):
    label, process, temperature, passive = corner
    edge, overlap = sweep.TIMING[frequency]
    timing = Timing(frequency, edge, overlap, sweep.VDD, 2 * sweep.VDD)
    folder = sweep.WORK / name / f"chain_{label}_{frequency / 1e6:g}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sweep.header(process, temperature, passive))
    instances, extra = chain(timing)
    deck = DECK.format(header=folder / "header.spice", netlist=sweep.WORK / name / "sculpt_stage.spice",
                       vin=sweep.VDD, lines=timing.sources(), chain=instances, extra=extra,
                       step=min(1e-9, edge / 10), stop=STOP)
    try:
        (data,) = simulate(deck, folder, "chain", ["vout.txt"], timeout=3600)
        time, vout = read_table(data, 2)
    except BenchError as error:
        return f"failed: {error}"
    final = mean(time, vout, STOP * 1e-6)
    drift = abs(final - mean(time, vout, (STOP - 20) * 1e-6)) / final
    rise = t90(time, vout, final)
    cells = [f"{mean(time, vout, moment * 1e-6):.3f}" for moment in TIMES]
    cells += [f"{final:.3f}", f"{rise * 1e6:.1f}" if rise else "not reached",
              f"{drift * 100:.2f} %" + (", still rising" if drift > SETTLED else "")]
    return " | ".join(cells)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="+", help="names from the sweep's VARIANTS, netlisted by it first")
    parser.add_argument("--points", default="ss-20,ss85", help="PVT points of the nine, such as ss-20")
    parser.add_argument("--frequencies", default="2e6,8e6")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    sweep.prepare()
    corners = [corner for corner in sweep.NINE if corner[0] in options.points.split(",")]
    frequencies = [float(value) for value in options.frequencies.split(",")]
    for name in options.variants:
        sweep.netlist(name, sweep.sizes_of(sweep.VARIANTS[name]))
    jobs = [(name, corner, frequency) for name in options.variants for corner in corners for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    print("| variant | PVT | f | " + " | ".join(f"VOUT at {moment} us" for moment in TIMES)
          + f" | VOUT at {STOP} us | t90 (us) | change over the last 20 us |")
    print("| --- | --- | --- | " + " | ".join("---" for _ in TIMES) + " | --- | --- | --- |")
    for (name, corner, frequency), result in zip(jobs, results):
        print(f"| {name} | {corner[1]} {corner[2]} C | {frequency / 1e6:g} MHz | {result} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
