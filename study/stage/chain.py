"""Five stages from 0 V on ideal clocks with 20 pF and 1 uA on the output, to show how the stage sizes rise."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import sweep

TIMES = (20, 50, 100, 200)  # us, ends of the 0.4 us windows that VOUT is averaged over

DECK = """* five sculpt_stage from 0 V, ideal clocks, 20 pF and 1 uA on VOUT
.include "{header}"
.include "{netlist}"

* CLOCKS AND SUPPLY
vin in1 0 pwl(0 0 1n {vdd})
vphi phi 0 {vphi}
vck1 ck1 0 pulse(0 {vphi} 0 12.5n 12.5n 187.5n 400n)
eck2 ck2 0 phi ck1 1

* CHAIN
* The last stage's high rails follow the clocks from VOUT, in place of the extra circuit.
x1 in1 in2 a1 b1 a2 b2 ck1 ck2 0 sculpt_stage
x2 in2 in3 a2 b2 a3 b3 ck1 ck2 0 sculpt_stage
x3 in3 in4 a3 b3 a4 b4 ck1 ck2 0 sculpt_stage
x4 in4 in5 a4 b4 a5 b5 ck1 ck2 0 sculpt_stage
x5 in5 vout a5 b5 ha hb ck1 ck2 0 sculpt_stage
eha ha vout ck1 0 1
ehb hb vout ck2 0 1
cload vout 0 20p
iload vout 0 1u
.option method=gear

.control
set num_threads=1
tran 1n {stop}u 0 1n uic
{measures}
.endc
.end
"""


def run(name, corner):
    label, process, temperature, passive = corner
    folder = sweep.WORK / name / f"chain_{label}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sweep.header(process, temperature, passive))
    measures = "\n".join(f"meas tran vout_{time}us avg v(vout) from={time - 0.4}u to={time}u" for time in TIMES)
    deck = DECK.format(header=folder / "header.spice", netlist=sweep.WORK / name / "sculpt_stage.spice", vdd=sweep.VDD,
                       vphi=2 * sweep.VDD, stop=max(TIMES), measures=measures)
    (folder / "chain.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "chain.log").write_text(done.stdout + done.stderr)
    values = dict(re.findall(r"(?m)^(vout_\d+us)\s*=\s*(\S+)", done.stdout))
    if done.returncode or len(values) != len(TIMES):
        return f"failed, see {folder / 'chain.log'}"
    return " | ".join(f"{float(values[f'vout_{time}us']):.2f}" for time in TIMES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="+", help="names from the sweep's VARIANTS, netlisted by it first")
    parser.add_argument("--points", default="ss-20,ss85", help="PVT points of the nine, such as ss-20")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()

    (sweep.WORK / ".spiceinit").write_text(sweep.SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(sweep.WORK)
    corners = [corner for corner in sweep.NINE if corner[0] in options.points.split(",")]
    for name in options.variants:
        sweep.netlist(name, sweep.sizes_of(sweep.VARIANTS[name]))
    jobs = [(name, corner) for name in options.variants for corner in corners]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    print("| variant | PVT | " + " | ".join(f"VOUT at {time} us" for time in TIMES) + " |")
    print("| --- | --- | " + " | ".join("---" for _ in TIMES) + " |")
    for (name, corner), result in zip(jobs, results):
        print(f"| {name} | {corner[1]} {corner[2]} C | {result} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
