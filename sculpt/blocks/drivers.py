"""Line drivers: the two pump lines on VIN with kicked NMOS pull-ups, and the four control lines on VB."""

from sculpt.blocks.ring_osc import mim

# K1 to W2 are the phase generator's outputs at VB, high where their line is to be high. DET is the oscillator's
# VB-good signal.
PORTS = ["VIN", "VB", "DET", "K1", "K2", "P1", "P2", "W1", "W2", "CK1", "CK2", "CP1", "CP2", "CW1", "CW2", "VSS"]
INPUTS = {"CK1": "K1", "CK2": "K2", "CP1": "P1", "CP2": "P2", "CW1": "W1", "CW2": "W2"}

# Each device name starts with its part's letter. Internal nets start with u_ (pull-up side) or k_ (logic).
PARTS = {
    "U": "pump-line pull-ups",
    "G": "pull-up gate restore",
    "K": "kick drivers",
    "D": "pull-downs and their gate drivers",
    "C": "control-line drivers",
    "H": "rail header",
}

SHORT = 0.35
STATIC = 1.0
RAIL = "k_vl"  # the drivers' logic rail, cut from VB while DET is low

# SIZES: (W, L) in um, capacitances in pF
SIZES = {
    "pull_up": (9.0, SHORT, 2),  # with fingers
    "kick_pf": 0.25,
    "restore": (0.42, SHORT),
    "restore_pair": (0.42, SHORT),
    "restore_pf": 0.05,
    "pull_down": (8.0, SHORT, 2),
    "nor_n": (0.42, SHORT),
    "nor_p": (0.84, 0.5),
    "phase_inverter": (0.42, 0.84),
    "kick_buffer": ((0.84, 1.68), (1.5, 3.0)),
    "down_buffer": ((0.84, 1.68), (1.5, 3.0)),
    "control_buffer": ((0.84, 1.68), (1.5, 4.5)),
    "header": (10.0, STATIC, 3),  # W, L, repeated
    "rail_pf": 0.5,
    "logic_length": 0.5,  # pfets on the rail
}


def drivers(sizes=SIZES):
    devices = []

    def fet(name, kind, drain, gate, source, body, size):
        fingers = size[2] if len(size) > 2 else 1
        devices.append((name, kind, drain, gate, source, body, size[0], size[1], fingers))

    def inverter(name, source, output, size):
        wn, wp = size
        fet(f"{name}N", "nfet", output, source, "VSS", "VSS", (wn, SHORT))
        fet(f"{name}P", "pfet", output, source, RAIL, "VB", (wp, sizes["logic_length"]))

    def nor(name, first, second, output):
        middle = f"k_{name.lower()}_m"
        fet(f"{name}NA", "nfet", output, first, "VSS", "VSS", sizes["nor_n"])
        fet(f"{name}NB", "nfet", output, second, "VSS", "VSS", sizes["nor_n"])
        fet(f"{name}PB", "pfet", middle, second, RAIL, "VB", sizes["nor_p"])
        fet(f"{name}PA", "pfet", output, first, middle, "VB", sizes["nor_p"])

    def chain(name, source, output, stages):
        node = source
        for index, size in enumerate(stages, 1):
            following = output if index == len(stages) else f"k_{name.lower()}_{index}"
            inverter(f"{name}{index}", node, following, size)
            node = following

    # RAIL HEADER
    # In start mode every driver output sinks to VSS with the rail, which idles the lines low, and the drivers'
    # off pfets draw nothing from VB while the start doubler is still making it. At ff and 85 C they leaked
    # several uA, more than the start doubler delivers.
    fet("HI1N", "nfet", "k_detb", "DET", "VSS", "VSS", (0.42, SHORT))
    fet("HI1P", "pfet", "k_detb", "DET", "VB", "VB", (0.42, STATIC))
    width, length, count = sizes["header"]
    for finger in range(1, count + 1):
        fet(f"HH{finger}", "pfet", RAIL, "k_detb", "VB", "VB", (width, length))
    devices.extend(mim("HC", RAIL, "VSS", sizes["rail_pf"]))

    for index, other in ((1, 2), (2, 1)):
        line, phase = f"CK{index}", f"K{index}"
        gate, kick, down = f"u_g{index}", f"k_kick{index}", f"k_down{index}"
        restore = f"u_h{index}"

        # PULL-UP
        # The body sits on the line in a pocket of its own, so the pull-up has no body effect at the top.
        fet(f"U{index}", "nfet", "VIN", gate, line, line, sizes["pull_up"])
        devices.extend(mim(f"KC{index}", gate, kick, sizes["kick_pf"]))

        # GATE RESTORE
        # The gate rests at VIN and is topped up while the other line's control pulse lifts u_h, which only
        # happens while this line is fully low. A restore gated from the other pump line would pull the kicked
        # gate back to VIN in every overlap.
        fet(f"GR{index}", "nfet", gate, restore, "VIN", "VSS", sizes["restore"])
        fet(f"GH{index}", "nfet", restore, f"u_h{other}", "VIN", "VSS", sizes["restore_pair"])
        devices.extend(mim(f"GC{index}", restore, f"CP{other}", sizes["restore_pf"]))

        # NON-OVERLAP
        # The kick rises only once the pull-down's gate is low, and the pull-down's gate rises only once the kick
        # is low, each through the other's buffer.
        inverter(f"KI{index}", phase, f"k_kb{index}", sizes["phase_inverter"])
        nor(f"KN{index}", f"k_kb{index}", down, f"k_kn{index}")
        chain(f"KB{index}", f"k_kn{index}", kick, sizes["kick_buffer"])
        nor(f"DN{index}", phase, kick, f"k_dn{index}")
        chain(f"DB{index}", f"k_dn{index}", down, sizes["down_buffer"])

        # PULL-DOWN
        fet(f"DD{index}", "nfet", line, down, "VSS", "VSS", sizes["pull_down"])

    # CONTROL LINES
    for line in ("CP1", "CP2", "CW1", "CW2"):
        chain(f"C{line[1:]}", INPUTS[line], line, sizes["control_buffer"])
    return devices


DEVICES = drivers()
