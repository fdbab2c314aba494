"""Measurements on the waveforms of the two-mode oscillator: frequency, the four timing rules, hand-over, currents."""

import math
import re
from dataclasses import dataclass

from sculpt.spice import BenchError

# TIMING RULES on the logic outputs, thresholds as shares of VB
LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9
OVERLAP = 15e-9  # both pump-line signals above HIGH, the pump-line edge budget at ss and -20 C
NEST = 5e-9  # from a pump-line signal below LOW to its nested control pulse above LOW, both ends
CW_LAG = 5e-9  # latest start of CW's rise after CP's fall has started
PULSE = 17.5e-9  # CP above HIGH, the stage bench's 8 MHz pulse in which refill settles in 3.12 time constants
RULES = ("overlap", "nest_before", "nest_after", "cw_lead", "cw_late", "cw_early", "pulse")

# CLOCK BAND
SLOWEST, FASTEST = 2e6, 8e6
CYCLES = 4  # full cycles at the end of a run that a frequency is taken over
SHORTEST = 0.95  # least share of the settled pulse that the first pulses after the change-over keep

PAIRS = (("CK1", "CK2", "CP2", "CW2"), ("CK2", "CK1", "CP1", "CW1"))  # line, other line, control nested in line's low


def _check(time, *waves):
    if len(time) < 2 or any(len(wave) != len(time) for wave in waves):
        raise BenchError("the waves and the time points differ in length or are empty")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("the time points are not in order")
    for wave in waves:
        if not all(map(math.isfinite, wave)):
            raise BenchError("a wave holds a value that is not a finite number")


def crossings(time, wave, level, rising):
    """Times at which the wave passes the level in one sense, interpolated between samples."""
    _check(time, wave)
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1] - level, wave[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def intervals(time, wave, level, whole=True):
    """(start, end) of every stretch above the level. Stretches cut by the run's ends are left out, or with
    whole=False kept with the run's end in place of the missing crossing."""
    starts, ends = crossings(time, wave, level, True), crossings(time, wave, level, False)
    if not whole:
        if wave[0] >= level:
            starts.insert(0, time[0])
        if wave[-1] >= level:
            ends.append(time[-1])
    found = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later and not (found and found[-1][1] == later[0]):
            found.append((start, later[0]))
    return found


def ratio(wave, supply):
    """A wave as a share of its supply at every sample."""
    if len(wave) != len(supply):
        raise BenchError("a wave and its supply differ in length")
    if any(level <= 0 for level in supply):
        raise BenchError("the supply is not above 0 V at every sample")
    return [value / level for value, level in zip(wave, supply)]


# FREQUENCY

def frequency(time, wave, level, cycles=CYCLES):
    """Frequency over the last `cycles` full cycles, from rising crossings of the level. A wave whose edges stop
    more than two of its periods before the end of the run has stopped and fails."""
    edges = crossings(time, wave, level, True)
    if len(edges) < cycles + 1:
        raise BenchError(f"{len(edges)} rising edges, too few for {cycles} cycles")
    last = edges[-(cycles + 1):]
    period = (last[-1] - last[0]) / cycles
    if time[-1] - last[-1] > 2 * period:
        raise BenchError(f"the wave stopped at {last[-1]:.4g} s, {time[-1] - last[-1]:.4g} s before the end of the run")
    return 1 / period


def swing(time, wave, start, stop):
    """(lowest, highest) of the wave from start to stop."""
    _check(time, wave)
    inside = [value for moment, value in zip(time, wave) if start <= moment <= stop]
    if not inside:
        raise BenchError(f"no sample from {start:.4g} to {stop:.4g} s")
    return min(inside), max(inside)


def mean(time, wave, start, stop):
    """Mean of the wave from start to stop, by the trapezoid rule."""
    _check(time, wave)
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = wave[index - 1] + (wave[index] - wave[index - 1]) * (left - time[index - 1]) / span
        at_right = wave[index - 1] + (wave[index] - wave[index - 1]) * (right - time[index - 1]) / span
        total += (at_left + at_right) / 2 * (right - left)
    return total / (stop - start)


# TIMING RULES

@dataclass
class Margin:
    rule: str
    margin: float  # s, negative where the rule is broken
    at: float  # s, where the worst case was found


def _last_before(values, moment):
    earlier = [value for value in values if value <= moment]
    return earlier[-1] if earlier else None


def _first_after(values, moment):
    later = [value for value in values if value >= moment]
    return later[0] if later else None


def rule_margins(time, waves):
    """Every timing rule's margin at each pulse. `waves` holds CK1, CK2, CP1, CP2, CW1 and CW2 as shares of VB.
    Returns a list of Margin, one for each rule and pulse."""
    missing = [name for name in ("CK1", "CK2", "CP1", "CP2", "CW1", "CW2") if name not in waves]
    if missing:
        raise BenchError(f"no wave of {', '.join(missing)}")
    _check(time, *waves.values())
    margins = []
    for line, other, control, complement in PAIRS:
        # Overlap at the end of every high stretch of the line.
        other_high = intervals(time, waves[other], HIGH, whole=False)
        for start, end in intervals(time, waves[line], HIGH):
            covering = [(first, last) for first, last in other_high if first < end < last]
            overlap = end - covering[0][0] if covering else 0.0
            margins.append(Margin("overlap", overlap - OVERLAP, end))

        # Nesting of the control pulse inside the line's low stretch.
        line_high = intervals(time, waves[line], LOW, whole=False)
        cw_down = crossings(time, waves[complement], LOW, False)
        cw_up = crossings(time, waves[complement], LOW, True)
        cp_fall_start = crossings(time, waves[control], HIGH, False)
        for start, end in intervals(time, waves[control], LOW):
            clash = [min(last, end) - max(first, start) for first, last in line_high if first < end and last > start]
            if clash:
                worst = -max(clash) - NEST
                margins += [Margin("nest_before", worst, start), Margin("nest_after", worst, end)]
            else:
                fell = [last for first, last in line_high if last <= start]
                rises = [first for first, last in line_high if first >= end]
                if fell:
                    margins.append(Margin("nest_before", start - fell[-1] - NEST, start))
                if rises:
                    margins.append(Margin("nest_after", rises[0] - end - NEST, end))

            # CW falls before CP rises, and starts to rise once CP has started to fall. A pulse with no CW edge
            # before it in the window can't be judged on the lead, because CW's fall lies before the window.
            down, up = _last_before(cw_down, start), _last_before(cw_up, start)
            if down is not None and (up is None or down > up):
                margins.append(Margin("cw_lead", start - down, start))
            elif up is not None:
                late = _first_after(cw_down, start)
                margins.append(Margin("cw_lead", start - late if late is not None else -math.inf, start))
            fall = _first_after(cp_fall_start, start)
            up = _first_after(cw_up, fall - CW_LAG) if fall is not None else None
            if fall is None or up is None:
                margins += [Margin("cw_late", -math.inf, end), Margin("cw_early", -math.inf, end)]
            else:
                margins += [Margin("cw_late", CW_LAG - (up - fall), up), Margin("cw_early", up - fall, up)]

        # Flat top of every control pulse.
        for start, end in intervals(time, waves[control], HIGH):
            margins.append(Margin("pulse", end - start - PULSE, start))
    return margins


def without_excursions(wave, low=LOW, high=HIGH):
    """The wave with every excursion that does not complete a transition flattened: a dip from above `high` that
    comes back before reaching `low`, or a bounce from below `low` that falls back before reaching `high`, is held
    at the level just before it. Whole transitions are left as they are."""
    cleaned = list(wave)
    state = "high" if wave[0] >= high else "low" if wave[0] <= low else None
    start = None
    for index, value in enumerate(wave):
        if state == "high":
            if value < high and start is None:
                start = index
            elif value >= high and start is not None:
                cleaned[start:index] = [wave[start - 1]] * (index - start)
                start = None
            if value <= low:
                state, start = "low", None
        elif state == "low":
            if value > low and start is None:
                start = index
            elif value <= low and start is not None:
                cleaned[start:index] = [wave[start - 1]] * (index - start)
                start = None
            if value >= high:
                state, start = "high", None
        else:
            state = "high" if value >= high else "low" if value <= low else None
    return cleaned


def worst_margins(margins):
    """The least margin of each rule; a rule with no pulse at all fails."""
    worst = {}
    for margin in margins:
        if margin.rule not in worst or margin.margin < worst[margin.rule].margin:
            worst[margin.rule] = margin
    missing = [rule for rule in RULES if rule not in worst]
    if missing:
        raise BenchError(f"no pulse to judge {', '.join(missing)} on")
    return worst


def both_low(time, waves, start):
    """Time for which CK1 and CK2 are both below LOW after `start`; it must be 0 in run mode."""
    _check(time, waves["CK1"], waves["CK2"])
    total = 0.0
    for index in range(1, len(time)):
        if time[index - 1] >= start and waves["CK1"][index] < LOW and waves["CK2"][index] < LOW \
                and waves["CK1"][index - 1] < LOW and waves["CK2"][index - 1] < LOW:
            total += time[index] - time[index - 1]
    return total


def first_pulses(time, waves, start):
    """Least share of the settled width that the first whole pulse of each line after `start` keeps. The settled
    width is the median of the line's last CYCLES pulses; widths are taken at MIDDLE."""
    shares = {}
    for name, wave in waves.items():
        pulses = [(first, last) for first, last in intervals(time, wave, MIDDLE) if first >= start]
        if len(pulses) < CYCLES + 1:
            raise BenchError(f"{name} has {len(pulses)} whole pulses after the change-over, too few")
        settled = sorted(last - first for first, last in pulses[-CYCLES:])[CYCLES // 2]
        shares[name] = (pulses[0][1] - pulses[0][0]) / settled
    return shares


# HAND-OVER

def rises(time, wave, supply, share, floor=0.0):
    """First time the wave passes `share` of its supply rising while the supply is above `floor`, or None."""
    _check(time, wave, supply)
    return first_time(time, [value - share * level if level > floor else -1.0
                             for value, level in zip(wave, supply)], 0.0)


def handover(time, run, vb, floor=0.0, level=MIDDLE):
    """(time, VB) where RUN first passes `level` of VB rising while VB is above `floor`."""
    moment = rises(time, run, vb, level, floor)
    if moment is None:
        raise BenchError("RUN never rose")
    index = next(index for index, value in enumerate(time) if value >= moment)
    return moment, vb[index]


def first_time(time, wave, level):
    """First time the wave passes the level rising, or None."""
    edges = crossings(time, wave, level, True)
    return edges[0] if edges else None


# START SEARCH

def lowest_start(starts, low, high, steps):
    """Lowest supply at which `starts(supply)` is true, by bisection in a fixed number of steps between a supply
    known not to start and one that must. Returns the lowest supply seen to start."""
    if not starts(high):
        raise BenchError(f"the oscillator does not start at {high:g} V")
    if starts(low):
        raise BenchError(f"the oscillator starts already at {low:g} V, the search has no lower bound")
    for _ in range(steps):
        middle = (low + high) / 2
        if starts(middle):
            high = middle
        else:
            low = middle
    return high


# SUPPLY CURRENTS

def split_supplies(text, cell, parts, supplies=("VIN", "VB")):
    """The cell as a subcircuit named cell_probed whose parts draw each supply through a 0 V source of their own
    (vprobe_vin_s and so on). A device belongs to the part whose name is the longest that its name, after the
    leading X, starts with."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")),
                 None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    body, found = [], set()
    for line in lines[start + 1:end]:
        words = line.split()
        part = None
        if words and words[0][:1].upper() == "X":
            owners = [name for name in parts if words[0][1:].upper().startswith(name.upper())]
            if not owners:
                raise BenchError(f"{words[0]} belongs to no part of {', '.join(parts)}")
            part = max(owners, key=len)
        if part:
            found.add(part)
            words = [f"{word}_{part}" if word in supplies else word for word in words]
        body.append(" ".join(words))
    missing = [part for part in parts if part not in found]
    if missing:
        raise BenchError(f"{cell} has no device of the part {', '.join(missing)}")
    probes = [f"vprobe_{supply.lower()}_{part.lower()} {supply} {supply}_{part} 0"
              for part in parts for supply in supplies]
    header = lines[start].split()
    header[1] = f"{header[1]}_probed"
    return "\n".join([" ".join(header), *body, *probes, ".ends", ""])
