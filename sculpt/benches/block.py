"""Measurements on the whole block's waves: line levels and edges, start-up, efficiency and its losses."""

from dataclasses import dataclass

from sculpt.benches import clock
from sculpt.spice import BenchError

LINES = ("CK1", "CK2", "CP1", "CP2", "CW1", "CW2")
LOW, HIGH = 0.1, 0.9  # edge thresholds, shares of the line's rail
RAIL = "k_vl"  # the line drivers' logic rail, probed by part like VIN and VB
CYCLES = 4  # whole cycles of a line that its levels and edges are taken over
SETTLED = 0.003  # largest change of VOUT between the last two windows of a start-up run, as a share of VOUT
DRIFT = 0.02  # largest current into the output capacitor in an efficiency window, as a share of the load


# LINES

def stretches(time, wave, level, start):
    """Whole (start, end) stretches above the level after `start`, and those below it."""
    above = [(first, last) for first, last in clock.intervals(time, wave, level) if first >= start]
    below = [(first, last) for first, last in clock.intervals(time, [-value for value in wave], -level)
             if first >= start]
    return above, below


def line_figures(time, wave, rail, start):
    """Levels and edges of one line over its last CYCLES whole cycles after `start`, split at half its rail.

    A high stretch's plateau runs from its first crossing of HIGH to its last, and a low one's between its
    crossings of LOW. high and low are the least top of a plateau and the greatest bottom, dip and bounce the
    lowest level on a high plateau and the highest on a low one. A rise runs from the last crossing of LOW before
    the stretch to the first of HIGH inside it, and a fall likewise. A stretch that never reaches HIGH or LOW
    fails."""
    above, below = stretches(time, wave, rail / 2, start)
    if len(above) < CYCLES or len(below) < CYCLES:
        raise BenchError(f"{len(above)} high and {len(below)} low stretches after {start:.4g} s, too few for "
                         f"{CYCLES} cycles")
    highs = [_stretch(time, wave, rail, stretch, True) for stretch in above[-CYCLES:]]
    lows = [_stretch(time, wave, rail, stretch, False) for stretch in below[-CYCLES:]]
    figures = {"high": min(top for _, top, _ in highs), "dip": min(bottom for bottom, _, _ in highs),
               "low": max(bottom for bottom, _, _ in lows), "bounce": max(top for _, top, _ in lows)}
    figures["amplitude"] = figures["high"] - figures["low"]
    figures["rise"] = max(edge for _, _, edge in highs)
    figures["fall"] = max(edge for _, _, edge in lows)
    return figures


def _stretch(time, wave, rail, stretch, high):
    """(lowest, highest, edge into it) of one stretch's plateau."""
    first, last = stretch
    begin, end = (LOW, HIGH) if high else (HIGH, LOW)
    before = [moment for moment in clock.crossings(time, wave, begin * rail, high) if moment <= first]
    inside = [moment for sense in (True, False) for moment in clock.crossings(time, wave, end * rail, sense)
              if first <= moment <= last]
    if not before or not inside:
        sense = "rise" if high else "fall"
        raise BenchError(f"a {sense} at {first:.4g} s does not run from {begin:.0%} to {end:.0%} of the "
                         f"{rail:.3g} V rail")
    lowest, highest = clock.swing(time, wave, min(inside), max(inside))
    return lowest, highest, min(inside) - before[-1]


# START-UP

def start_figures(time, vout, moments, window):
    """VOUT averaged over `window` ending at each of `moments` and at the end of the run, the change between the
    last two windows as a share of the final value, and t90: the first time VOUT passes 90 % of the final value.
    t90 is None where VOUT never gets there."""
    stop = time[-1]
    figures = {"at": {moment: clock.mean(time, vout, moment - window, moment) for moment in moments}}
    final = clock.mean(time, vout, stop - window, stop)
    if final <= 0:
        raise BenchError(f"VOUT ends at {final:.4g} V, not above 0 V")
    figures["final"] = final
    figures["change"] = (final - clock.mean(time, vout, stop - 2 * window, stop - window)) / final
    figures["settled"] = abs(figures["change"]) <= SETTLED
    figures["t90"] = clock.first_time(time, vout, 0.9 * final)
    return figures


# EFFICIENCY

def masked_mean(time, current, wave, level, below, start, stop):
    """Mean of the current over start to stop, counting only the samples where the wave is below the level (or at
    or above it)."""
    if len(wave) != len(time):
        raise BenchError("a wave and the time points differ in length")
    kept = [value if (level_of < level) == below else 0.0 for value, level_of in zip(current, wave)]
    return clock.mean(time, kept, start, stop)


def drift(time, vout, capacitance, load, window):
    """Mean current into the output capacitor over the last two windows, as a share of the load."""
    stop = time[-1]
    change = clock.mean(time, vout, stop - window, stop) - clock.mean(time, vout, stop - 2 * window, stop - window)
    return capacitance * change / window / load


def drifting(share):
    """Whether an output that takes this share of the load into its capacitor is still moving."""
    return abs(share) > DRIFT


@dataclass
class Supplies:
    """Mean currents in A over one window, each positive into the part that draws it. VB parts are priced at an
    ideal doubler's 2·VIN a coulomb, and the doubler's own loss is its VIN power less that price of the VB it
    delivers."""
    vin: float  # source voltage
    source: float  # VIN source, all of it
    pump_in: float  # into stage 1
    pull_up_high: float  # both pull-ups while their line is above LOW of VIN
    pull_up_low: float  # both pull-ups while their line is below it
    pull_up_drop: float  # W, the pull-ups' current times VIN less their line, while the line is above LOW
    gate_restore: float  # VIN
    kicks: float  # VB, through the drivers' rail
    pull_downs: float  # VB, through the drivers' rail
    control_lines: float  # VB, through the drivers' rail
    rail_header: float  # VB, the rail header's own draw and its DET inverter: what it takes less what it passes
    plates_pump: float  # C·swing·f of the bottom plates of CK1 and CK2
    plates_control: float  # C·swing·f of the bottom plates of the four control lines
    start_ring_vin: float = 0.0
    start_ring_vb: float = 0.0
    doubler_vin: float = 0.0
    doubler_vb: float = 0.0  # net, negative where the doubler delivers VB
    run_ring: float = 0.0  # VB
    phase_generator: float = 0.0  # VB
    detector_counter: float = 0.0  # VB
    detector_vin: float = 0.0
    vb_source: float = 0.0  # an ideal VB source in place of the doubler, the stand-in's phases included


def losses(supplies, vout, load):
    """Each loss in W at its cost from VIN, the output power, the input power and the efficiency."""
    s = supplies
    if s.vin <= 0 or load <= 0:
        raise BenchError("VIN and the load must be above 0")
    price = 2 * s.vin
    pout = vout * load
    items = {
        "pump": s.vin * (s.pump_in + s.pull_up_high - s.plates_pump) - s.pull_up_drop - pout,
        "pull-up drop": s.pull_up_drop,
        "pull-up leakage": s.vin * s.pull_up_low,
        "pull-up gate restore": s.vin * s.gate_restore,
        "pull-up kicks": price * s.kicks,
        "pull-downs": price * s.pull_downs,
        "control lines": price * (s.control_lines - s.plates_control),
        "driver rail header": price * s.rail_header,
        "MIM bottom plates": s.vin * s.plates_pump + price * s.plates_control,
        "run ring": price * s.run_ring,
        "phase generator": price * s.phase_generator,
        "detector and counter": price * s.detector_counter + s.vin * s.detector_vin,
        "start ring, stopped": s.vin * s.start_ring_vin + price * s.start_ring_vb,
        "VB doubler": s.vin * s.doubler_vin + price * s.doubler_vb,
    }
    pin = s.vin * s.source + price * s.vb_source
    items["remainder"] = pin - pout - sum(items.values())
    return {"items": items, "pout": pout, "pin": pin, "efficiency": pout / pin}


def efficiency_from_charges(printed, load, vin, window):
    """Output over input energy from ngspice's own measures of the last window: vout_mean (the mean of VOUT),
    charge_in (the VIN source's charge) and, with the stand-in, charge_vb (the ideal VB source's and the phases'
    charge, priced at 2·VIN). A second computation beside losses(), which integrates the written waves."""
    values = dict(printed)
    missing = [name for name in ("vout_mean", "charge_in") if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    energy_in = -vin * values["charge_in"] - 2 * vin * values.get("charge_vb", 0.0)
    if energy_in <= 0:
        raise BenchError("the sources delivered no charge in the window")
    return values["vout_mean"] * load * window / energy_in


# PROBES of the block deck, by column

def _probe(cell, supply, part):
    return f"i(v.{cell}.vprobe_{supply}_{part})"


def supplies_of(wave, vin, start, stop, running, plates):
    """Supplies from one run's columns over start to stop. `running` says whether the oscillator is the real one
    (probed by part) or the stand-in's ideal VB source and phases. `plates` gives each line's bottom-plate
    capacitance, its measured swing and the clock, (farads, volts, hertz) by line, and each plate costs C·swing·f
    from its rail. A current into the plate would count the charge that a dip lends the pump and takes back."""
    missing = [name for name in ("time", "i(vin)", "i(vpump)") if name not in wave]
    if missing:
        raise BenchError(f"the run has no column {', '.join(missing)}")
    time = wave["time"]

    def mean(name, sign=1.0):
        if name not in wave:
            raise BenchError(f"the run has no column {name}")
        return sign * clock.mean(time, wave[name], start, stop)

    def charge(lines):
        missing = [line for line in lines if line not in plates]
        if missing:
            raise BenchError(f"no bottom plate of {', '.join(missing)}")
        return sum(farads * swing * hertz for farads, swing, hertz in (plates[line] for line in lines))

    high = low = drop = 0.0
    for index in (1, 2):
        current, line = _probe("xdrv", "vin", f"u{index}"), f"v(ck{index})"
        for name in (current, line):
            if name not in wave:
                raise BenchError(f"the run has no column {name}")
        high += masked_mean(time, wave[current], wave[line], LOW * vin, False, start, stop)
        low += masked_mean(time, wave[current], wave[line], LOW * vin, True, start, stop)
        power = [(vin - level) * value for level, value in zip(wave[line], wave[current])]
        drop += masked_mean(time, power, wave[line], LOW * vin, False, start, stop)
    def logic(part):
        return mean(_probe("xdrv", "vb", part)) + mean(_probe("xdrv", RAIL, part))

    supplies = Supplies(
        vin=vin, source=mean("i(vin)", -1.0), pump_in=mean("i(vpump)"), pull_up_high=high, pull_up_low=low,
        pull_up_drop=drop, gate_restore=mean(_probe("xdrv", "vin", "g")), kicks=logic("k"), pull_downs=logic("d"),
        control_lines=logic("c"), rail_header=logic("h"), plates_pump=charge(LINES[:2]),
        plates_control=charge(LINES[2:]))
    if running:
        osc = {(supply, part): mean(_probe("xosc", supply, part)) for supply in ("vin", "vb")
               for part in ("s", "d", "rd", "rr", "rh", "rp", "rc")}
        supplies.start_ring_vin, supplies.start_ring_vb = osc["vin", "s"], osc["vb", "s"]
        supplies.doubler_vin, supplies.doubler_vb = osc["vin", "d"], osc["vb", "d"]
        supplies.run_ring = osc["vb", "rr"]
        supplies.phase_generator = osc["vb", "rh"] + osc["vb", "rp"]
        supplies.detector_counter = osc["vb", "rd"] + osc["vb", "rc"]
        supplies.detector_vin = sum(osc["vin", part] for part in ("rd", "rr", "rh", "rp", "rc"))
    else:
        supplies.vb_source = mean("i(vvb)", -1.0) + sum(mean(f"i(v{phase})", -1.0)
                                                        for phase in ("k1", "k2", "p1", "p2", "w1", "w2"))
    return supplies
