#!/usr/bin/env python3
# Rectifier bench measurement

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import envelope  # noqa: E402
from envelope import MeasureError, crossings  # noqa: E402

COLUMNS = ("time", "pz", "pzp", "pzn", "vrect", "gatep", "gaten", "ipzp", "ipzn", "load")
CARRIER_HZ = 1.78e6
LEVEL_CYCLES = 16
SETTLE_CYCLES = 32

# A peak closer than this to a gate edge belongs to the edge, not the plateau.
EDGE_GUARD = 10e-9

# The pass resistance is fitted away from both edges of the conduction window.
FIT_GUARD = 30e-9
DROP_CURRENT = 0.5e-3


@dataclass
class Half:
    cycle: int
    pulses: int
    peak: float = math.nan
    overdrive: float = math.nan
    vrect: float = math.nan
    turn_on: float = math.nan
    turn_off_current: float = math.nan
    edge: bool = True


# Read a wrdata file
# The rectifier's measurement interpolates between samples, so it also
# refuses two samples at the same time.
def read_wrdata(path):
    data = envelope.read_wrdata(path, COLUMNS)
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return data


# Measure one conduction half cycle
def measure_half(data, side, cycle, period, fit):
    time, vrect = data["time"], data["vrect"]
    gate = data["gate" + side]
    current = data["ipz" + side]
    node = data["pz" + side]
    pz = data["pz"] if side == "p" else -data["pz"]

    # Centre the window on the carrier crest of this terminal
    crest = (cycle + (0.25 if side == "p" else 0.75)) * period
    inside = (time >= crest - 0.5 * period) & (time < crest + 0.5 * period)
    t, g, v = time[inside], gate[inside], vrect[inside]
    falls = crossings(t, g - 0.5 * v, rising=False)
    half = Half(cycle, len(falls))

    # Take the raw peak of the crest half, never one extrapolated past an edge
    near = (time >= crest - 0.25 * period) & (time < crest + 0.25 * period)
    index = np.nonzero(near)[0]
    top = index[int(np.argmax(pz[near]))]
    half.peak = float(pz[top])
    half.vrect = float(vrect[top])
    half.overdrive = half.peak - half.vrect
    if not len(falls):
        return half

    t_on = falls[0]
    rises = crossings(t, g - 0.5 * v, rising=True)
    starts = crossings(t, g - 0.1 * v, rising=True)
    rises, starts = rises[rises > t_on], starts[starts > t_on]
    if not len(rises) or not len(starts):
        return half
    t_off = rises[0]
    half.turn_on = float(np.interp(t_on, time, node) - np.interp(t_on, time, vrect))
    half.turn_off_current = float(np.interp(starts[0], time, current))
    half.edge = not (t_on + EDGE_GUARD < time[top] < t_off - EDGE_GUARD)

    plateau = (time > t_on + FIT_GUARD) & (time < t_off - FIT_GUARD)
    fit[0].extend(current[plateau])
    fit[1].extend(node[plateau] - vrect[plateau])
    return half


# Demodulate window means against both neighbours
def modulation(values, signs):
    steps = [sign * (here - 0.5 * (before + after))
             for before, here, after, sign in zip(values, values[1:], values[2:], signs[1:])]
    if not steps:
        raise MeasureError("fewer than three settled load windows")
    return float(np.mean(steps))


# Average the last half of each settled load level
def load_windows(halves, loads, settle):
    high = 0.5 * (np.max(loads) + np.min(loads))
    windows = []
    for first in range(settle, len(halves) - LEVEL_CYCLES + 1, LEVEL_CYCLES):
        block = halves[first:first + LEVEL_CYCLES]
        levels = loads[first:first + LEVEL_CYCLES] > high
        if levels.min() != levels.max():
            raise MeasureError(f"load changes inside cycles {first} to {first + LEVEL_CYCLES - 1}")
        tail = block[LEVEL_CYCLES // 2:]
        windows.append((-1 if levels[0] else 1,
                        float(np.mean([half.overdrive for half in tail])),
                        float(np.mean([half.vrect for half in tail]))))
    return windows


# Read simulator cost from the ngspice log
def solver_cost(log):
    try:
        with open(log, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", text)
    if not points or not seconds:
        raise MeasureError(f"{log}: no rusage report of the transient")
    return int(points[1]), float(seconds[1])


def measure(data, settle=SETTLE_CYCLES):
    period = 1.0 / CARRIER_HZ
    cycles = int(math.floor(data["time"][-1] / period + 1e-6))
    if cycles < settle + 3 * LEVEL_CYCLES:
        raise MeasureError(f"run holds {cycles} carrier cycles, {settle + 3 * LEVEL_CYCLES} needed")
    if data["time"][0] > 0.5 * period:
        raise MeasureError("run does not start at the first carrier cycle")

    # Take every half cycle after settling
    sides = {}
    fits = {}
    for side in ("p", "n"):
        fits[side] = ([], [])
        sides[side] = [measure_half(data, side, cycle, period, fits[side]) if cycle >= settle else None
                       for cycle in range(cycles)]
    loads = np.interp((np.arange(cycles) + 0.5) * period, data["time"], data["load"])

    figures = {}
    settled = [sides[side][settle:] for side in sides]
    figures["gate_pulses_per_cycle"] = max(half.pulses for halves in settled for half in halves)
    figures["gate_missed_cycles"] = sum(half.pulses == 0 for halves in settled for half in halves)
    figures["edge_peak_cycles"] = sum(p.edge or n.edge for p, n in zip(*settled))

    # Overdrive share of the VRECT modulation, worse terminal
    # Where VRECT does not fall with load the share has no meaning, and its
    # figures are left out with a message, so that a row that reads them finds
    # no value; the figures below still describe the rectifier.
    shares = {}
    parts = {}
    for side in sides:
        windows = load_windows(sides[side], loads, settle)
        signs = [sign for sign, _, _ in windows]
        overdrive = modulation([value for _, value, _ in windows], signs)
        vrect = modulation([value for _, _, value in windows], signs)
        if vrect <= 0:
            print(f"rectifier: overdrive share left out: VRECT does not fall with load on pz{side} "
                  f"({vrect * 1e3:.3f} mV)", file=sys.stderr)
            shares = None
            break
        shares[side] = 100 * overdrive / vrect
        parts[f"vrect_modulation_{side}_mv"] = 1e3 * vrect
        parts[f"overdrive_modulation_{side}_mv"] = 1e3 * overdrive
    if shares is not None:
        figures.update(parts)
        worst = max(shares, key=lambda side: abs(shares[side]))
        figures["overdrive_share_pct"] = abs(shares[worst])
        figures["overdrive_share_signed_pct"] = shares[worst]

    halves = [half for halves in settled for half in halves if not math.isnan(half.turn_off_current)]
    if not halves:
        raise MeasureError("no complete conduction window after settling")
    figures["turnoff_current_ua"] = 1e6 * max(half.turn_off_current for half in halves)
    figures["turnoff_current_mean_ua"] = 1e6 * float(np.mean([half.turn_off_current for half in halves]))
    figures["turnon_level_max_mv"] = 1e3 * max(half.turn_on for half in halves)
    figures["turnon_level_mean_mv"] = 1e3 * float(np.mean([half.turn_on for half in halves]))
    figures["plateau_overdrive_mean_mv"] = 1e3 * float(np.mean([half.overdrive for halves in settled
                                                                 for half in halves]))
    figures["vrect_mean_v"] = float(np.mean([half.vrect for half in settled[0]]))

    # Fit the pass resistance on the plateau
    drops = []
    for side, (current, drop) in fits.items():
        if len(current) < 10 or np.ptp(current) < 20e-6:
            raise MeasureError(f"too few plateau samples on pz{side} to fit the pass resistance")
        slope, offset = np.polyfit(current, drop, 1)
        drops.append(offset + slope * DROP_CURRENT)
    figures["forward_drop_mv"] = 1e3 * max(drops)
    return figures, cycles


def main():
    parser = argparse.ArgumentParser(description="Measure the rectifier bench")
    parser.add_argument("data", help="wrdata file of the bench")
    parser.add_argument("--log", help="ngspice log with the rusage report")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="carrier cycles left out at the start")
    args = parser.parse_args()
    try:
        print(f"rectifier: reading {args.data}", file=sys.stderr)
        figures, cycles = measure(read_wrdata(args.data), args.settle)
        if args.log:
            points, seconds = solver_cost(args.log)
            figures["points_per_cycle"] = points / cycles
            figures["cpu_ms_per_cycle"] = 1e3 * seconds / cycles
    except MeasureError as error:
        print(f"rectifier: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
