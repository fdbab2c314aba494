"""Batch bridge to Magic's SKY130 device generators, with a cache keyed by parameters."""

import hashlib
import json
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from sculpt import tech

GENERATORS = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
KITS = {"sky130": "sky130A"}
CACHE = Path("build/magic")
TIMEOUT = 120  # seconds for one generator call

# Magic's generator clamps a bad size to its minimum and only warns, so these
# words in its output mean that it drew something other than what was asked.
GENERATOR_COMPLAINTS = ("must be >=", "must be <=", "must be an integer", "must be numeric", "can't be more than")


class MagicError(Exception):
    pass


def _number(params, key):
    if key not in params:
        raise MagicError(f"missing parameter {key}")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MagicError(f"{key} = {value!r} is not a finite number of um")
    if abs(tech.snap(value) - value) > 1e-9:
        raise MagicError(f"{key} = {value} um is off the {tech.GRID} um grid")
    return tech.snap(value)


def _count(params, key, default):
    value = params.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MagicError(f"{key} = {value!r} is not a whole number of at least 1")
    return value


def _flag(params, key, default):
    value = params.get(key, default)
    if value not in (0, 1) or isinstance(value, float):
        raise MagicError(f"{key} = {value!r} is neither 0 nor 1")
    return int(value)


def check(device, params, kit="sky130"):
    """Return the generator's parameters for a device, or raise MagicError."""
    if kit not in KITS:
        raise MagicError(f"unknown kit {kit!r}, the bridge serves {', '.join(KITS)}")
    if device not in GENERATORS:
        raise MagicError(f"unknown device {device!r}, the bridge serves {', '.join(GENERATORS)}")

    if device == "cap_mim_m3_1":
        allowed = {"w", "l"}
        unknown = set(params) - allowed
        if unknown:
            raise MagicError(f"unknown parameters {sorted(unknown)} for {device}")
        sizes = {key: _number(params, key) for key in ("w", "l")}
        for key, value in sizes.items():
            if not tech.MIM_SIDE_MIN <= value <= tech.MIM_SIDE_MAX:
                raise MagicError(f"MIM side {key} = {value} um is outside {tech.MIM_SIDE_MIN} to {tech.MIM_SIDE_MAX} um")
        return dict(sizes, nx=1, ny=1)

    allowed = {"w", "l", "nf", "topc", "botc"}
    unknown = set(params) - allowed
    if unknown:
        raise MagicError(f"unknown parameters {sorted(unknown)} for {device}")
    width, length = _number(params, "w"), _number(params, "l")
    if length < tech.MOS_L_MIN:
        raise MagicError(f"L = {length} um is under the project's {tech.MOS_L_MIN} um")
    if length > tech.MOS_L_MAX:
        raise MagicError(f"L = {length} um is over the models' {tech.MOS_L_MAX} um")
    if width < tech.MOS_W_MIN:
        raise MagicError(f"W = {width} um is under the models' smallest width of {tech.MOS_W_MIN} um")
    if width > tech.MOS_W_MAX:
        raise MagicError(f"W = {width} um is over the bridge's widest finger of {tech.MOS_W_MAX} um")
    fingers = _count(params, "nf", 1)
    top, bottom = _flag(params, "topc", 1), _flag(params, "botc", 1)
    if not top and not bottom:
        raise MagicError("a gate needs a contact at the top, the bottom or both")
    return {"w": width, "l": length, "nf": fingers, "m": 1, "guard": 0, "topc": top, "botc": bottom}


def _magic_version(magic):
    try:
        result = subprocess.run([magic, "--version"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError) as error:
        raise MagicError(f"Magic ({magic}) can't run: {error}") from error
    if result.returncode != 0 or not result.stdout.strip():
        raise MagicError(f"Magic ({magic}) gave no version: {result.stderr.strip()}")
    return result.stdout.strip()


def _name(device, settings):
    parts = [device] + [f"{key}{settings[key]}" for key in ("w", "l", "nf") if key in settings]
    if settings.get("topc") == 0:
        parts.append("nogatetop")
    if settings.get("botc") == 0:
        parts.append("nogatebottom")
    return "sculpt_" + "_".join(parts).replace(".", "p")


def generate(device, kit="sky130", cache=CACHE, magic="magic", **params):
    """Draw one device with Magic's generator and return (GDS path, cell name)."""
    settings = check(device, params, kit)
    if shutil.which(magic) is None:
        raise MagicError(f"Magic ({magic}) is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / KITS[kit] / "libs.tech" / "magic" / f"{KITS[kit]}.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"no Magic start-up file at {rcfile}")

    version = _magic_version(magic)
    name = _name(device, settings)
    key = hashlib.sha256(json.dumps([kit, device, settings, version], sort_keys=True).encode()).hexdigest()[:16]
    target = Path(cache) / f"{name}_{key}.gds"
    if target.is_file():
        return target, name

    arguments = " ".join(f"{key} {value}" for key, value in settings.items())
    script = f"""
load sculpt_scratch
box 0 0 0 0
if {{[catch {{magic::gencell sky130::{GENERATORS[device]} xdevice {arguments}}} message]}} {{
    puts stderr "SCULPT generator failed: $message"
    quit -noprompt
}}
set children [cellname list children sculpt_scratch]
if {{[llength $children] != 1}} {{
    puts stderr "SCULPT generator drew [llength $children] cells"
    quit -noprompt
}}
load [lindex $children 0]
cellname rename [lindex $children 0] {name}
gds write device.gds
quit -noprompt
"""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "generate.tcl").write_text(script)
        try:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                                    cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except (OSError, subprocess.SubprocessError) as error:
            raise MagicError(f"Magic failed on {name}: {error}") from error
        output = result.stdout + result.stderr
        drawn = Path(folder, "device.gds")
        complaints = [line for line in output.splitlines()
                      if "SCULPT" in line or any(word in line for word in GENERATOR_COMPLAINTS)]
        if result.returncode != 0 or complaints or not drawn.is_file() or drawn.stat().st_size == 0:
            reason = "; ".join(complaints) or f"exit {result.returncode}, {output.strip()[-300:]}"
            raise MagicError(f"Magic failed on {name}: {reason}")
        _read(drawn, name)
        target.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=target.parent, suffix=".part", delete=False) as staging:
            staging.write(drawn.read_bytes())
        os.replace(staging.name, target)
    return target, name


def _read(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MagicError(f"Magic wrote an unreadable GDS for {name}: {error}") from error
    if layout.cell(name) is None:
        raise MagicError(f"Magic's GDS for {name} has no cell of that name")
    return layout


def place(layout, device, kit="sky130", cache=CACHE, magic="magic", **params):
    """Return a cell of `layout` holding the generated device, copied in once per size."""
    path, name = generate(device, kit, cache, magic, **params)
    existing = layout.cell(name)
    if existing is not None:
        return existing
    source = _read(path, name)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell
