"""The two-mode oscillator: start ring and VB doubler on VIN, detector, run ring and phase generator on VB."""

import math

PORTS = ["VIN", "VB", "CK1", "CK2", "CP1", "CP2", "CW1", "CW2", "DET", "VSS"]

# Each device name starts with its part's letter, and each internal net with the same letter in lower case.
PARTS = {"S": "start ring", "D": "VB doubler", "R": "detector, run ring, hand-over counter and phase generator"}

# Device rows: (name, nfet or pfet, drain, gate, source, body, W, L, fingers) or (name, mim, top, bottom, side),
# one row a drawn device, never a multiplier.

MIM_DENSITY = 2.0  # fF/um2, cap_mim_m3_1 without its perimeter term
MIM_SIDE = 30.0  # largest unit

# START RING SIZES: (W_n, W_p) in um at L = 0.35 um unless named
START = {
    "stages": 7,
    "ring": (5, 0.5),  # the pfet carries 0.5 to 660 times the nfet's current per um at 0.45 V over the 13 points
    "header": 64,
    "hold": (2, 1),
    "hold_charge": (0.42, 0.35),
    "hold_cap_side": 2.5,
    "clock": (8, 0.8),
    "latch": (6, 0.42),
    "pass": (6, 0.42),
    "tap": (6, 0.6),
    "gate": (10, 4),
    "gate_feedback": 10,
    "buffers": ((6, 1.2), (12, 2.4), (24, 5), (60, 12)),
}

# DOUBLER SIZES: widths in um, capacitances in pF
DOUBLER = {
    "stages": 2,
    "start_cap_pf": 2.0,
    "start_mid_pf": 0.2,
    "start_second_scale": 0.45,  # second stage's devices and capacitors against the first's
    "start_in_w": 60.0,
    "start_out_w": 12.0,
    "start_path_w": 20.0,
    "start_drive_n": 150.0,
    "start_drive_p": 30.0,
    "cut_w": 2.0,
    "cut_l": 1.0,
    "run_cap_pf": 8.0,
    "run_in_w": 4.0,
    "run_out_w": 10.0,
    "run_out_l": 0.5,  # off from VB to the precharged top while DET is low
    "run_boot_pf": 0.1,
    "run_clamp_w": 1.0,
    "run_drive_p": 10.0,
    "run_kick_pf": 0.2,
    "run_drive_n": 6.0,
    "run_precharge_w": 4.0,
    "reservoir_pf": 1.0,
    "header_w": 4.0,  # logic rail d_vp, one finger a row
    "header_l": 1.0,
    "header_fingers": 2,
}

# RUN-MODE SIZES: (W, L) in um, with a repeat count where a third figure is given
RUN = {
    "ring_n": (0.42, 4.6),  # long channel, sized for 0.80 V at ss -20 C
    "ring_p": (1.5, 4.6),
    "tap_n": (0.42, 1.0),
    "tap_p": (1.0, 1.0),
    "delay_n": (0.42, 1.5),
    "delay_p": (0.42, 1.5),
    "nest_n": (0.42, 2.2),  # CP falls this long before the other CK rises
    "nest_p": (0.42, 2.2),
    "sense_ref": (1.0, 20.0, 1),  # Vsg = VIN, eight times weaker than a sense unit
    "sense_top": (1.0, 2.5, 1),  # Vsg = VB - VIN
    "sense_hold": (1.0, 2.5, 7),
    "mirror_in": (0.42, 1.0, 1),
    "mirror_out": (0.42, 1.0, 1),
    "driver_n": (1.5, 0.35),  # D1 and D2, into the run doubler's plate logic
    "driver_p": (3.0, 0.35),
    "output_n": (0.42, 0.35),  # CK and CP, into the line drivers' first gates
    "output_p": (0.84, 0.35),
    "nor_n": (0.42, 0.35),  # CW
    "nor_p": (1.68, 0.35),
    "clamp": (4.0, 0.35),
    "run_cap_pf": 0.3,
    "header": (10.0, 1.0, 4),
}
RAILS = {"P": "r_vp"}  # block letter and the gated rail it runs on
SHORT = 0.35
STATIC = 1.0  # detector, ring enable and counter: an lvt pfet leaks about 30 times less than at 0.35 um at 85 C


def mim(name, top, bottom, picofarads):
    """Equal square units of at most MIM_SIDE that add up to the capacitance."""
    count = max(1, math.ceil(picofarads * 1000 / (MIM_DENSITY * MIM_SIDE ** 2)))
    side = round(math.sqrt(picofarads * 1000 / count / MIM_DENSITY), 2)
    return [(f"{name}{index}", "mim", top, bottom, side) for index in range(1, count + 1)]


# START RING

def start_ring(sizes=START):
    rail = "s_vdd"

    def inverter(name, source, output, wn, wp, supply=rail, lp=SHORT):
        return [(f"{name}N", "nfet", output, source, "VSS", "VSS", wn, SHORT, 1),
                (f"{name}P", "pfet", output, source, supply, "VIN", wp, lp, 1)]

    def nor(name, first, second, output, wn, wp, wn_second):
        middle = f"s_{name[1:].lower()}_m"
        return [(f"{name}NA", "nfet", output, first, "VSS", "VSS", wn, SHORT, 1),
                (f"{name}NB", "nfet", output, second, "VSS", "VSS", wn_second, SHORT, 1),
                (f"{name}PB", "pfet", middle, second, rail, "VIN", wp, SHORT, 1),
                (f"{name}PA", "pfet", output, first, middle, "VIN", wp, SHORT, 1)]

    def transmission(name, one, other, gate_n, gate_p, wn, wp):
        return [(f"{name}N", "nfet", one, gate_n, other, "VSS", wn, SHORT, 1),
                (f"{name}P", "pfet", one, gate_p, other, "VIN", wp, SHORT, 1)]

    devices = []
    stages = sizes["stages"]

    # RUN LEVEL AND RAIL GATE
    # RUNB holds a static level, so its pfet is long. The header sees RUN at VB, so once stopped the part leaks pA.
    devices += inverter("SRB", "RUN", "RUNB", 2, 1, supply="VIN", lp=STATIC)
    devices.append(("SHDR", "pfet", rail, "RUN", "VIN", "VIN", sizes["header"], SHORT, 4))

    # START HOLD
    # The first stage is held low until s_slow has charged, so the ring starts from an alternating state. A kick
    # coupled from the rail stops working once VIN ramps slower than the ring settles, and the ring then sits at
    # its metastable point.
    devices.append(("SHC", "pfet", "s_slow", "VSS", rail, "VIN", *sizes["hold_charge"], 1))
    devices.append(("SHM", "mim", "s_slow", "VSS", sizes["hold_cap_side"]))
    devices += inverter("SHI", "s_slow", "s_hold", *sizes["hold"])

    # RING
    wn, wp = sizes["ring"]
    devices += nor("SR1", "s_n1", "s_hold", "s_n2", wn, 2 * wp, wn)
    for stage in range(2, stages + 1):
        devices += inverter(f"SR{stage}", f"s_n{stage}", f"s_n{stage % stages + 1}", wn, wp)

    # CLOCK AND DIVIDE BY TWO
    # The slave's feedback inverter also feeds the master, so the pair toggles on every rising s_ck and each
    # output is high for one ring period, which makes the two phases equal whatever the ring's duty cycle.
    devices += inverter("SCK", f"s_n{stages}", "s_ck", *sizes["clock"])
    devices += inverter("SCB", "s_ck", "s_ckb", *sizes["clock"])
    latch, passing = sizes["latch"], sizes["pass"]
    devices += transmission("SFT1", "s_slf", "s_m", "s_ckb", "s_ck", *passing)
    devices += inverter("SFI1", "s_m", "s_mb", *latch)
    devices += inverter("SFI2", "s_mb", "s_mf", *latch)
    devices += transmission("SFT2", "s_mf", "s_m", "s_ck", "s_ckb", *passing)
    devices += transmission("SFT3", "s_mb", "s_sl", "s_ck", "s_ckb", *passing)
    devices += inverter("SFI3", "s_sl", "s_slb", *latch)
    devices += inverter("SFI4", "s_slb", "s_slf", *latch)
    devices += transmission("SFT4", "s_slf", "s_sl", "s_ckb", "s_ck", *passing)

    # NON-OVERLAP AND BUFFERS
    # Each phase's gate takes the other phase from the plate driver's input, so buffer skew cannot close the gap.
    for phase, source, other in (("1", "s_slb", "s_s2"), ("2", "s_slf", "s_s1")):
        devices += inverter(f"ST{phase}", source, f"s_x{phase}", *sizes["tap"])
        devices += nor(f"SG{phase}", f"s_x{phase}", other, f"s_y{phase}0", *sizes["gate"], sizes["gate_feedback"])
        chain = f"s_y{phase}0"
        for index, size in enumerate(sizes["buffers"], 1):
            following = f"s_s{phase}" if index == len(sizes["buffers"]) else f"s_y{phase}{index}"
            devices += inverter(f"SB{phase}{index}", chain, following, *size)
            chain = following

        # The rail gate leaves the phases floating in run mode, so they are parked low.
        devices.append((f"SC{phase}", "nfet", f"s_s{phase}", "RUN", "VSS", "VSS", 2, SHORT, 1))
    return devices


# VB DOUBLER

def doubler(sizes=DOUBLER):
    def inverter(name, supply, input_net, output, wn, wp, body=None):
        return [(f"{name}N", "nfet", output, input_net, "VSS", "VSS", wn, SHORT, 1),
                (f"{name}P", "pfet", output, input_net, supply, body or supply, wp, SHORT, 1)]

    def start_cell(prefix, source, tops, bottoms, output, scale):
        # The input nfet's body sits on its own source in an isolated p-well. With the body at VSS the body
        # effect left it almost no current at ss -20 C, and VB stalled at 0.71 V.
        devices = []
        for index, (top, other, bottom) in enumerate(((tops[0], tops[1], bottoms[0]),
                                                      (tops[1], tops[0], bottoms[1])), 1):
            name = f"{prefix}{index}"
            devices += mim(f"{name}C", top, bottom, sizes["start_cap_pf"] * scale)
            devices.append((f"{name}N", "nfet", top, other, source, source, sizes["start_in_w"] * scale, SHORT, 1))
            devices.append((f"{name}P", "pfet", top, other, output, output, sizes["start_out_w"] * scale, SHORT, 1))

            # start path of the top node
            devices.append((f"{name}D", "pfet", top, top, source, top, sizes["start_path_w"] * scale, SHORT, 1))
        return devices

    devices = []

    # START PLATE DRIVERS
    devices += inverter("DSI1", "VIN", "s_s1", "d_sb1", sizes["start_drive_n"], sizes["start_drive_p"])
    devices += inverter("DSI2", "VIN", "s_s2", "d_sb2", sizes["start_drive_n"], sizes["start_drive_p"])

    # START DOUBLER
    # A second, smaller stage in the opposite phase aims at 3·VIN, so VB passes the detector on the steep part
    # of its rise. A single stage settled at 0.81 V at ss -20 C.
    if sizes["stages"] == 1:
        devices += start_cell("DSA", "VIN", ("d_st1", "d_st2"), ("d_sb1", "d_sb2"), "d_sv", 1.0)
    else:
        devices += start_cell("DSA", "VIN", ("d_st1", "d_st2"), ("d_sb1", "d_sb2"), "d_sm", 1.0)
        devices += mim("DSM", "d_sm", "VSS", sizes["start_mid_pf"])
        devices += start_cell("DSB", "d_sm", ("d_st3", "d_st4"), ("d_sb2", "d_sb1"), "d_sv",
                              sizes["start_second_scale"])

    # START OUTPUT CUT
    devices.append(("DSKP", "pfet", "d_sv", "RUN", "VB", "VB", sizes["cut_w"], sizes["cut_l"], 1))
    devices.append(("DSKN", "nfet", "d_sv", "RUNB", "VB", "VSS", sizes["cut_w"], SHORT, 1))

    # RUN PHASES ON VB
    # The kick and pull-up inverters sit on d_vp, which is cut from VB while DET is low. Their outputs are low in
    # start mode anyway, and at ff 85 C their off pfets drew 0.65 uA from VB. NOT D stays on VB, because it holds
    # the output switches off.
    for finger in range(1, sizes["header_fingers"] + 1):
        devices.append((f"DRH{finger}", "pfet", "d_vp", "r_gate", "VB", "VB", sizes["header_w"], sizes["header_l"], 1))
    devices += inverter("DRI1", "VB", "D1", "d_rn1", 1.0, 2.0)
    devices += inverter("DRI2", "VB", "D2", "d_rn2", 1.0, 2.0)
    devices += inverter("DRK1", "d_vp", "d_rn1", "d_rk1", 1.0, 2.0, "VB")
    devices += inverter("DRK2", "d_vp", "d_rn2", "d_rk2", 1.0, 2.0, "VB")

    # RUN PLATE DRIVERS
    # Each bottom plate is low in start mode and during the other side's phase. Its pull-up's gate is kicked
    # below ground, so the pull-up sees about VIN + VB.
    for index, other in ((1, 2), (2, 1)):
        devices += [
            (f"DRG{index}NA", "nfet", f"d_rx{index}", "DET", f"d_rs{index}", "VSS", 1.0, SHORT, 1),
            (f"DRG{index}NB", "nfet", f"d_rs{index}", f"d_rn{other}", "VSS", "VSS", 1.0, SHORT, 1),
            (f"DRG{index}PA", "pfet", f"d_rx{index}", "DET", "VB", "VB", 1.0, SHORT, 1),
            (f"DRG{index}PB", "pfet", f"d_rx{index}", f"d_rn{other}", "VB", "VB", 1.0, SHORT, 1),
        ]
        devices += inverter(f"DRY{index}", "d_vp", f"d_rx{index}", f"d_ry{index}", 1.0, 2.0, "VB")
        devices += [
            (f"DRB{index}N", "nfet", f"d_rb{index}", f"d_rx{index}", "VSS", "VSS", sizes["run_drive_n"], SHORT, 1),
            (f"DRB{index}P", "pfet", f"d_rb{index}", f"d_rw{index}", "VIN", "VIN", sizes["run_drive_p"], SHORT, 1),
            (f"DRW{index}", "pfet", f"d_rw{index}", f"d_ry{index}", "VIN", "VIN", 0.42, SHORT, 1),
        ]
        devices += mim(f"DRWC{index}", f"d_rw{index}", f"d_rx{index}", sizes["run_kick_pf"])

    # RUN DOUBLER
    # The input nfet's gate is bootstrapped to VIN + VB from the other side, and the output pfet is driven 0/VB.
    # Both top nodes are precharged to VIN in start mode, so the first boost after RUN draws nothing from VB.
    for index, other in ((1, 2), (2, 1)):
        top, gate = f"d_rt{index}", f"d_rg{index}"
        devices += mim(f"DRC{index}", top, f"d_rb{index}", sizes["run_cap_pf"])
        devices.append((f"DRN{index}", "nfet", top, gate, "VIN", "VIN", sizes["run_in_w"], SHORT, 1))
        devices.append((f"DRP{index}", "pfet", top, f"d_rn{index}", "VB", "VB",
                        sizes["run_out_w"], sizes["run_out_l"], 1))
        devices += mim(f"DRBC{index}", gate, f"d_rk{other}", sizes["run_boot_pf"])
        devices.append((f"DRQ{index}", "nfet", gate, f"d_rg{other}", "VIN", "VIN", sizes["run_clamp_w"], SHORT, 1))
        devices.append((f"DRS{index}", "pfet", gate, gate, "VIN", gate, 0.42, SHORT, 1))
        devices.append((f"DRV{index}", "pfet", top, "DET", "VIN", top, sizes["run_precharge_w"], SHORT, 1))

    # RESERVOIR
    # The bottom plate is on VIN, so the VIN ramp lifts VB and the start doubler only has to charge it to VB - VIN.
    devices += mim("DRR", "VB", "VIN", sizes["reservoir_pf"])
    return devices


# DETECTOR, RUN RING, HAND-OVER COUNTER AND PHASE GENERATOR

def run_logic(sizes=RUN):
    devices = []
    count = {}

    def fet(kind, block, drain, gate, source, size, body=None):
        body = body or ("VSS" if kind == "nfet" else "VB")
        if block in RAILS:
            drain, source = (RAILS[block] if net == "VB" else net for net in (drain, source))
        if block in "DRC" and size[1] == SHORT:
            size = (size[0], STATIC)
        for _ in range(size[2] if len(size) > 2 else 1):
            count[block] = count.get(block, 0) + 1
            devices.append((f"R{block}{count[block]}", kind, drain, gate, source, body, size[0], size[1], 1))

    def inner(output, suffix):
        stem = output if output.startswith("r_") else f"r_{output.lower()}"
        return f"{stem}_{suffix}"

    def inverter(block, source, output, n=(0.42, SHORT), p=(0.84, SHORT)):
        fet("nfet", block, output, source, "VSS", n)
        fet("pfet", block, output, source, "VB", p)

    def stack(block, inputs, output, parallel, series):
        # parallel devices from output to their rail, series devices from output down to theirs
        (kind, rail, size), (series_kind, series_rail, series_size) = parallel, series
        for gate in inputs:
            fet(kind, block, output, gate, rail, size)
        node = output
        for index, gate in enumerate(inputs):
            following = series_rail if index == len(inputs) - 1 else inner(output, f"s{index}")
            fet(series_kind, block, node, gate, following, series_size)
            node = following

    def nand(block, inputs, output, n=(0.42, SHORT), p=(0.42, SHORT)):
        stack(block, inputs, output, ("pfet", "VB", p), ("nfet", "VSS", n))

    def nor(block, inputs, output, n=(0.42, SHORT), p=(0.84, SHORT)):
        stack(block, inputs, output, ("nfet", "VSS", n), ("pfet", "VB", p))

    def gated_or(block, enable, first, second, output, n=(0.84, SHORT), p=(1.0, SHORT)):
        # output = NOT(enable AND (first OR second))
        fet("nfet", block, output, first, inner(output, "s"), n)
        fet("nfet", block, output, second, inner(output, "s"), n)
        fet("nfet", block, inner(output, "s"), enable, "VSS", n)
        fet("pfet", block, output, enable, "VB", p)
        fet("pfet", block, output, first, inner(output, "m"), p)
        fet("pfet", block, inner(output, "m"), second, "VB", p)

    def gate_pass(block, one, other, on_high, on_low):
        fet("nfet", block, one, on_high, other, (0.42, SHORT))
        fet("pfet", block, one, on_low, other, (0.42, SHORT))

    def flip_flop(block, name, data, clock, clock_bar, reset, reset_bar, output):
        # The master holds the inverse of D, so reset drives it high with a NAND and the slave low with a NOR.
        master, held, slave, back = (f"r_{name}_{part}" for part in ("m1", "m2", "s1", "s2"))
        gate_pass(block, data, master, clock_bar, clock)
        nand(block, [master, reset_bar], held, (0.42, SHORT), (0.42, SHORT))
        inverter(block, held, f"r_{name}_mf")
        gate_pass(block, f"r_{name}_mf", master, clock, clock_bar)
        gate_pass(block, held, slave, clock, clock_bar)
        nor(block, [slave, reset], output)
        inverter(block, output, back)
        gate_pass(block, back, slave, clock_bar, clock)

    def delay(block, source, output, stages, kind="delay"):
        node = source
        for index in range(stages):
            following = output if index == stages - 1 else f"{output}_d{index}"
            inverter(block, node, following, sizes[f"{kind}_n"], sizes[f"{kind}_p"])
            node = following

    # DETECTOR
    # The sense pair compares VB - VIN with VIN on matched pfets, each with its body on its own source, so the
    # level tracks VIN and not the pfet threshold. Seven more pull-up units join once DET is high (hysteresis).
    # Only one unit hangs on the sense node while DET is low, so VB's coupling through the drain junctions stays
    # below the mirror's pull-down at the cold corners. The switch is long because a short pfet at Vsg = 0 leaks
    # about the sense current at fs and ff, 85 C.
    fet("pfet", "D", "r_sense_m", "VSS", "VIN", sizes["sense_ref"], body="VIN")
    fet("nfet", "D", "r_sense_m", "r_sense_m", "VSS", sizes["mirror_in"])
    fet("nfet", "D", "r_sense", "r_sense_m", "VSS", sizes["mirror_out"])
    fet("pfet", "D", "r_sense", "VIN", "VB", sizes["sense_top"])
    fet("pfet", "D", "r_sense_h", "VIN", "VB", sizes["sense_hold"])
    fet("pfet", "D", "r_sense", "r_sense_b", "r_sense_h", (0.42, 4.0))

    # Skewed stages hold DET low and the reset asserted while VB is still too low for clean logic.
    inverter("D", "r_sense", "r_sense_b", (0.42, 1.0), (0.84, SHORT))
    inverter("D", "r_sense_b", "DET", (1.68, SHORT), (0.42, SHORT))
    inverter("D", "DET", "r_reset", (0.42, SHORT), (1.68, SHORT))

    # RING
    # The first stage is a NAND with DET, so the ring rests with n1 high while DET is low.
    fet("pfet", "R", "r_n1", "r_n3", "VB", sizes["ring_p"])
    fet("pfet", "R", "r_n1", "DET", "VB", (0.42, SHORT))
    fet("nfet", "R", "r_n1", "r_n3", "r_n1_s", sizes["ring_n"])
    fet("nfet", "R", "r_n1_s", "DET", "VSS", (1.0, SHORT))
    inverter("R", "r_n1", "r_n2", sizes["ring_n"], sizes["ring_p"])
    inverter("R", "r_n2", "r_n3", sizes["ring_n"], sizes["ring_p"])

    # PHASE GENERATOR RAIL
    # The phase generator runs on r_vp, which the header cuts from VB while DET is low. Every output then sinks to
    # VSS with the rail, which is the idle state of the lines and of D1 and D2. The pfet bodies stay on VB.
    fet("nfet", "H", "r_gate", "DET", "VSS", (1.0, 0.5))
    fet("pfet", "H", "r_gate", "DET", "VB", (0.84, STATIC))
    fet("pfet", "H", "r_vp", "r_gate", "VB", sizes["header"])

    # TAP BUFFERS
    inverter("P", "r_n1", "r_t1", sizes["tap_n"], sizes["tap_p"])
    inverter("P", "r_n2", "r_t2", sizes["tap_n"], sizes["tap_p"])
    inverter("C", "r_n3", "r_t3", sizes["tap_n"], sizes["tap_p"])
    inverter("P", "r_t1", "r_p0")
    inverter("P", "r_p0", "r_p0b")
    inverter("P", "r_t2", "r_t2b")
    inverter("P", "r_t2b", "r_b")

    # HAND-OVER COUNTER
    # Four flip-flops clocked on the fall of n3 give RUN after four full ring cycles with DET high, and a fifth on
    # the rise of n3 gives the second enable half a cycle later. The counter clock then stops, so the idle
    # flip-flops draw nothing in run mode. DET low resets all five.
    inverter("C", "r_t3", "r_t3b")
    nor("C", ["r_t3b", "r_runb"], "r_clka")
    inverter("C", "r_clka", "r_clka_b")
    nor("C", ["r_t3", "r_runb"], "r_clkb")
    inverter("C", "r_clkb", "r_clkb_b")
    stage_in = "DET"
    for index in range(1, 5):
        stage_out = "r_run0" if index == 4 else f"r_q{index}"
        flip_flop("C", f"f{index}", stage_in, "r_clka", "r_clka_b", "r_reset", "DET", stage_out)
        stage_in = stage_out
    flip_flop("C", "f5", "r_run0", "r_clkb", "r_clkb_b", "r_reset", "DET", "r_runb")
    inverter("C", "r_run0", "r_runa_b")
    inverter("C", "r_runa_b", "RUN", (0.84, SHORT), (1.68, SHORT))
    inverter("C", "r_runb", "r_runb_b")
    inverter("C", "r_runb_b", "r_enb", (0.84, SHORT), (1.68, SHORT))

    # RUN gates the start ring's wide header, whose channel couples it up with VIN while VB is still too low for
    # the counter to hold it. The capacitor keeps that coupled step under the trip of the VIN inverter making
    # RUNB, and RUNB then clamps RUN low until the counter drives it. The capacitor is charged from VB at the
    # hand-over, so it is kept small. At 1 pF it took VB from 0.84 to 0.47 V at ss -20 C.
    fet("nfet", "C", "RUN", "RUNB", "VSS", sizes["clamp"])
    devices.extend(mim("RCR", "RUN", "VSS", sizes["run_cap_pf"]))

    # DELAYS
    delay("P", "r_p0", "r_p1", 2, "nest")
    delay("P", "r_b", "r_p2", 2, "nest")
    delay("P", "r_p2", "r_p3a", 2)
    delay("P", "r_p3a", "r_p3", 2)
    for node in ("r_p1", "r_p2", "r_p3", "r_p3a"):
        inverter("P", node, f"{node}b")

    # OUTPUTS
    driver = (sizes["driver_n"], sizes["driver_p"])
    output = (sizes["output_n"], sizes["output_p"])
    gated_or("P", "RUN", "r_p1", "r_p2", "r_ck1b")
    inverter("P", "r_ck1b", "CK1", *output)
    gated_or("P", "r_enb", "r_p1b", "r_p2b", "r_ck2b")
    inverter("P", "r_ck2b", "CK2", *output)
    # D takes a and its nesting delay, not p2, so the run doubler's gap is one short delay and not a ring stage.
    # Only the reservoir carries VB in that gap.
    nand("P", ["DET", "r_p0", "r_p1"], "r_d2b")
    inverter("P", "r_d2b", "D2", *driver)
    nand("P", ["DET", "r_p0b", "r_p1b"], "r_d1b")
    inverter("P", "r_d1b", "D1", *driver)
    nand("P", ["RUN", "r_p0", "r_p3"], "r_cp1b")
    inverter("P", "r_cp1b", "CP1", *output)
    nand("P", ["r_enb", "r_p0b", "r_p3b"], "r_cp2b")
    inverter("P", "r_cp2b", "CP2", *output)

    # CW pulls down ahead of CP through the early tap and rises only on CP itself.
    nand("P", ["r_p0", "r_p3a"], "r_y1", (0.42, SHORT), (0.42, SHORT))
    nand("P", ["r_y1", "r_enb"], "r_z1", (0.42, SHORT), (0.42, SHORT))
    nor("P", ["CP1", "r_z1"], "CW1", sizes["nor_n"], sizes["nor_p"])
    nand("P", ["r_p0b", "r_p3ab"], "r_y2", (0.42, SHORT), (0.42, SHORT))
    nand("P", ["r_y2", "RUN"], "r_z2", (0.42, SHORT), (0.42, SHORT))
    nor("P", ["CP2", "r_z2"], "CW2", sizes["nor_n"], sizes["nor_p"])
    return devices


DEVICES = start_ring() + doubler() + run_logic()


# AREA ESTIMATE
# Drawn area over the sum of device terms, from two measured cells: sculpt_stage (mostly MIM) 1.14 and
# sculpt_inverter_chain (transistors only) 1.76.
MIM_SHARE = 1.14
TRANSISTOR_SHARE = 1.76


def area_estimate(devices=DEVICES):
    """(MIM, transistor) area estimates in um2: a MIM unit as (side + 2)^2, a transistor as
    (W/nf + 1) by (nf·(L + 1) + 0.5), each scaled by the share found on the drawn cells."""
    capacitors = transistors = 0.0
    for row in devices:
        if row[1] == "mim":
            capacitors += (row[4] + 2) ** 2
        else:
            width, length, fingers = row[6], row[7], row[8]
            transistors += (width / fingers + 1) * (fingers * (length + 1) + 0.5)
    return MIM_SHARE * capacitors, TRANSISTOR_SHARE * transistors
