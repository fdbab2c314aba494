"""ngspice and xschem runs shared by the benches and the studies."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
XSCHEMRC = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"

TIMEOUT = 900  # s, one ngspice run

# Passive corner of each process, paired as in the sign-off configuration; the crossings take nominal passives.
PASSIVE = {"ss": "high", "tt": "nom", "ff": "low", "sf": "nom", "fs": "nom"}

# One thread a run, and the kit's models read as HSPICE writes them.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"could not find|unable to open|unknown subckt|no such vector|too (few|many) parameters|"
                     r"is not a valid|undefined parameter")


class BenchError(Exception):
    pass


def prepare(folder):
    """Point ngspice at a .spiceinit of one thread in `folder`, for every run started from this process."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def simulate(deck, folder, name, outputs, timeout=TIMEOUT):
    """Run one deck in batch and return the paths of the files it must write."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    if failure := FAILURE.search(log):
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n")[0].strip()
        raise BenchError(f"{name}: ngspice printed '{line}', see {folder / name}.log")
    paths = [folder / output for output in outputs]
    for output in paths:
        if not output.is_file():
            raise BenchError(f"{name}: ngspice wrote no {output.name}")
    return paths


def read_table(path, columns):
    """The columns of a wrdata file with one scale column, each a list of numbers."""
    try:
        text = Path(path).read_text().strip().splitlines()
    except OSError as error:
        raise BenchError(f"{path} can't be read: {error.strerror}") from None
    if len(text) < 2:
        raise BenchError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise BenchError(f"{path} line {number} has not {columns} finite numbers")
        rows.append(row)
    return [list(column) for column in zip(*rows)]


def kit_header(process, temperature, passive, vdd):
    """The kit's section for the process, with the passive corner swapped in and whole paths."""
    text = LIBRARY.read_text()
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise BenchError(f"the kit library has no section {process}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            path = line.split()[1].strip("\"'")
            if passive != "nom":
                path = path.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                path = path.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
            lines.append(f".include {LIBRARY.parent / path}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join(lines + [f".temp {temperature}", f".param vdd={vdd}", ""])


def netlist(schematic, folder, name):
    """Netlist one xschem sheet as a subcircuit into `folder`/`name` and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".xschem").mkdir(exist_ok=True)
    try:
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                        "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", name, str(schematic)],
                       check=True, capture_output=True, timeout=120, env=os.environ | {"HOME": str(folder)})
    except (OSError, subprocess.SubprocessError) as error:
        raise BenchError(f"xschem could not netlist {schematic}: {error}") from None
    path = folder / name
    if not path.is_file() or ".ends" not in path.read_text():
        raise BenchError(f"xschem wrote no complete netlist for {schematic}")
    return path


def printed(deck, timeout=60):
    """Run a deck in a folder of its own and return ngspice's exit status and every 'name = number' it prints,
    in order."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done.returncode, figures_of(done.stdout)


def figures_of(text):
    """Every 'name = number' line of ngspice's output, in order."""
    return [(name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE)]
