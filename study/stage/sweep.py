"""Sizing sweep of the pump stage on its schematic netlist at ss -20 C, tt 27 C and ff 85 C."""

import argparse
import copy
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "xschem"))

import klayout.db as db  # noqa: E402
import stage as generator  # noqa: E402  xschem/stage.py
from sculpt import tech  # noqa: E402
from sculpt.benches import stage as bench  # noqa: E402
from sculpt.blocks.stage import SIZES, stage  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
XSCHEMRC = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"
WORK = ROOT / "build/study/stage"
VDD = 0.45

# PVT POINTS: name, process, temperature, passive corner
# The passive corners pair with the process as in the sign-off configuration.
CORNERS = [("ss", "ss", -20, "high"), ("tt", "tt", 27, "nom"), ("ff", "ff", 85, "low")]
PASSIVE = {"ss": "high", "tt": "nom", "ff": "low"}
NINE = [(f"{process}{temperature}", process, temperature, PASSIVE[process])
        for process in ("ss", "tt", "ff") for temperature in (-20, 27, 85)]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"

# STARTING SIZES, before this study, each as (w, l) with nf = 1
START = {"input": (1.0, 0.35), "transfer": (1.0, 0.35), "aux_n": (0.42, 0.35), "aux_p": (0.42, 0.35)}

# VARIANTS: changes to the starting sizes
VARIANTS = {
    "start": {},
    "transfer_0.42": {"transfer": (0.42, 0.35)},
    "transfer_2": {"transfer": (2.0, 0.35)},
    "transfer_0.42_l1.4": {"transfer": (0.42, 1.4)},
    "transfer_0.42_l2.8": {"transfer": (0.42, 2.8)},
    "transfer_0.42_l5": {"transfer": (0.42, 5.0)},
    "transfer_0.42_l8": {"transfer": (0.42, 8.0)},
    "input_0.42": {"input": (0.42, 0.35)},
    "input_2": {"input": (2.0, 0.35)},
    "input_0.42_l1.4": {"input": (0.42, 1.4)},
    "aux_n1": {"aux_n": (1.0, 0.35)},
    "aux_p1": {"aux_p": (1.0, 0.35)},
    "aux_p_l1": {"aux_p": (0.42, 1.0)},
    "aux_n1_p_l1": {"aux_n": (1.0, 0.35), "aux_p": (0.42, 1.0)},
    "t3_i1.4": {"transfer": (0.42, 3.0), "input": (0.42, 1.4)},
    "t4_i1.4": {"transfer": (0.42, 4.0), "input": (0.42, 1.4)},
    "t4.4_i1.4": {"transfer": (0.42, 4.4), "input": (0.42, 1.4)},
    "t5_i1.4": {"transfer": (0.42, 5.0), "input": (0.42, 1.4)},
    "t6_i1.4": {"transfer": (0.42, 6.0), "input": (0.42, 1.4)},
    "t4.6_i1.2": {"transfer": (0.42, 4.6), "input": (0.42, 1.2)},
    "t5_i1": {"transfer": (0.42, 5.0), "input": (0.42, 1.0)},
    "t5_i1.7": {"transfer": (0.42, 5.0), "input": (0.42, 1.7)},
    "t5_i2": {"transfer": (0.42, 5.0), "input": (0.42, 2.0)},
    "t5_i1.4_aux_n1": {"transfer": (0.42, 5.0), "input": (0.42, 1.4), "aux_n": (1.0, 0.35)},
    "t5_i1.4_aux_p1": {"transfer": (0.42, 5.0), "input": (0.42, 1.4), "aux_p": (1.0, 0.35)},
    "t5_i1.4_aux_p_l1": {"transfer": (0.42, 5.0), "input": (0.42, 1.4), "aux_p": (0.42, 1.0)},
}


def sizes_of(changes):
    """The starting sizes with some changed, and the pump capacitor of SIZES."""
    sizes = copy.deepcopy(SIZES)
    for key, (width, length) in (START | changes).items():
        sizes[key] = {"w": width, "l": length, "nf": 1}
    return sizes


def header(process, temperature, passive):
    """The kit's section for the process, with the passive corner swapped in and whole paths."""
    text = LIBRARY.read_text()
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in section.splitlines():
        if line.startswith(".include "):
            path = line.split()[1].strip("\"'")
            if passive != "nom":
                path = path.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                path = path.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
            lines.append(f".include {LIBRARY.parent / path}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join(lines + [f".temp {temperature}", f".param vdd={VDD}", ""])


def netlist(name, sizes):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sculpt_stage.sch").write_text(generator.schematic(sizes))
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", "sculpt_stage.spice",
                    str(folder / "sculpt_stage.sch")], check=True, capture_output=True, timeout=120)
    path = folder / "sculpt_stage.spice"
    if ".ends" not in path.read_text():
        raise RuntimeError(f"xschem wrote no complete netlist for {name}")
    return path


def layout(name, sizes, schematic):
    """The variant's layout from the stage generator, and a copy of the sign-off configuration that points at it."""
    folder = WORK / name
    drawing = db.Layout()
    drawing.dbu = tech.DBU
    cell = stage(drawing, "sculpt_stage", sizes=sizes)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    drawing.write(str(folder / "sculpt_stage.gds"), options)
    text = (ROOT / "signoff/pump5.toml").read_text()
    text = text.replace('"build/gds/{cell}.gds"', f'"{(folder / "{cell}.gds").relative_to(ROOT)}"')
    text = text.replace('"build/netlist/{cell}.spice"', f'"{schematic.parent.relative_to(ROOT)}/{{cell}}.spice"')
    (folder / "pump5.toml").write_text(text)
    return folder / "pump5.toml"


def run(name, path, corner):
    label, process, temperature, passive = corner
    folder = WORK / name / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temperature, passive))
    try:
        return bench.measure(folder / "header.spice", path, VDD, folder)
    except bench.BenchError as error:
        return {"error": str(error)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", help="names from VARIANTS, all of them if none")
    parser.add_argument("--corners", default="ss,tt,ff")
    parser.add_argument("--nine", action="store_true", help="every process at -20, 27 and 85 C")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--layout", action="store_true", help="draw each variant and write a configuration for it")
    options = parser.parse_args()

    names = options.variants or list(VARIANTS)
    corners = NINE if options.nine else [corner for corner in CORNERS if corner[0] in options.corners.split(",")]
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(WORK)

    paths = {name: netlist(name, sizes_of(VARIANTS[name])) for name in names}
    if options.layout:
        for name in names:
            configuration = layout(name, sizes_of(VARIANTS[name]), paths[name]).relative_to(ROOT)
            print(f"signoff sim {configuration} stage -j 2 --out {configuration.parent / 'extracted'}")
        return 0
    jobs = [(name, corner) for name in names for corner in corners]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], paths[job[0]], job[1]), jobs))

    # TABLE
    print("| variant | changes | PVT | gain_v | rout_kohm | cs_ratio | reverse_pc |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for (name, corner), figures in zip(jobs, results):
        changes = ", ".join(f"{key} {width:g}/{length:g}" for key, (width, length) in VARIANTS[name].items()) or "none"
        where = f"{corner[1]} {corner[2]} C"
        if "error" in figures:
            print(f"| {name} | {changes} | {where} | {figures['error']} | | | |")
        else:
            print(f"| {name} | {changes} | {where} | {figures['gain_v']:.3f} | {figures['rout_kohm']:.0f} | "
                  f"{figures['cs_ratio']:.4f} | {figures['reverse_pc']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
