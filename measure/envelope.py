#!/usr/bin/env python3
# Piezo envelope measurement

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

COLUMNS = ("time", "pz", "vrect", "vdd", "chopa", "chopb", "porn", "ipz", "vin", "gatep", "clk")
RESIDUAL_PREFIX = "res_"
BENCHES = ("staircase", "record", "wakeup", "ramp", "restart")
CARRIER_HZ = 1.78e6
FIRST_ARRIVAL = 2e-6
PULSE_CYCLES = 400
PHASE_CYCLES = 16
EDGE_TOLERANCE = 0.25
EDGE_GUARD = 2e-9
SETTLE_SHARE = 0.02
GAP_AFTER_PULSE = 20e-6

STARTUP_CYCLES = 20
GATE_COLUMNS = ("gatep", "gaten")
GATE_VRECT_MIN = 0.8
RESTART_COLUMNS = ("gaten", "dgate", "clear", "res_por_above", "res_por_valid_level", "res_por_pzp_clock",
                   "res_por_release")

# A chop node counts as high only once the rail is up, so that noise on a
# dead rail is not read as a phase.
RAIL_VALID = 0.9


class MeasureError(Exception):
    pass


@dataclass
class Phase:
    sign: int
    t_on: float
    t_off: float


@dataclass
class Window:
    phase: Phase
    first: int
    last: int
    value: float
    vin: float
    centre: float


# Read a wrdata file
def read_wrdata(path, columns=COLUMNS):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [alias(name) for name in lines[0].split()]
    if names.count("time") != 1 or names[0] != "time":
        raise MeasureError(f"{path}: header must start with a single time column "
                           "(write it with wr_singlescale and wr_vecnames)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric line: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if len(rows) < 3:
        raise MeasureError(f"{path}: too short, {len(rows)} data lines")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not increasing (more than one plot written?)")
    return {name: table[:, index] for index, name in enumerate(names)}


# Accept v(node) for node
def alias(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    return name


# Find threshold crossings
def crossings(time, level, rising):
    above = level > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for i in index:
        if above[i + 1] != rising:
            continue
        step = level[i + 1] - level[i]
        share = -level[i] / step if step != 0 else 0.0
        edges.append(time[i] + share * (time[i + 1] - time[i]))
    return np.array(edges)


def logic_level(data, name, share=0.5):
    vdd = data["vdd"]
    level = data[name] - share * vdd
    return np.where(vdd > RAIL_VALID, level, -1.0)


# Sample a column at a time
def sample(data, name, when):
    return float(np.interp(when, data["time"], data[name]))


# Take the peak of each carrier cycle
def cycle_peaks(time, pz, arrival, period, cycles, with_index=False):
    bounds = np.searchsorted(time, arrival + period * np.arange(cycles + 1))
    peaks = np.full(cycles, np.nan)
    where = np.full(cycles, -1)
    for n in range(cycles):
        start, stop = bounds[n], bounds[n + 1]
        if stop - start < 3 or arrival + (n + 1) * period > time[-1]:
            continue
        i = start + int(np.argmax(pz[start:stop]))
        peaks[n] = pz[i]
        where[n] = i
        if start + 1 < i < stop - 2:
            peaks[n] = refined_peak(time[i - 2:i + 3], pz[i - 2:i + 3])
    return (peaks, where) if with_index else peaks


# Refine a sampled peak with a parabola
# The parabola through the top three samples must also predict the two
# samples beyond them. A peak that ends in a step (a comparator spike) fails
# that test and keeps its highest sample, so it is never extrapolated.
def refined_peak(times, values):
    t = times - times[2]
    curvature, linear, top = np.polyfit(t[1:4], values[1:4], 2)
    if curvature >= 0:
        return values[2]
    vertex = -linear / (2 * curvature)
    if not t[1] <= vertex <= t[3]:
        return values[2]
    predicted = curvature * t**2 + linear * t + top
    drop = values[2] - np.array([values[0], values[4]])
    misfit = np.abs(predicted[[0, 4]] - values[[0, 4]])
    if np.any(misfit > 0.05 * np.abs(drop) + 1e-6):
        return values[2]
    return top - linear**2 / (4 * curvature)


# Find chop phases
def chop_phases(data):
    time = data["time"]
    phases = []
    for name, sign in (("chopa", 1), ("chopb", -1)):
        level = logic_level(data, name)
        ons = crossings(time, level, True)
        offs = crossings(time, level, False)
        for t_on in ons:
            later = offs[offs > t_on]
            if later.size:
                phases.append(Phase(sign, float(t_on), float(later[0])))
    phases.sort(key=lambda phase: phase.t_on)
    return phases


# Find chop turn-off edges in a pulse
def chop_edges(data, arrival, period):
    time = data["time"]
    porn = logic_level(data, "porn")
    edges = []
    for name in ("chopa", "chopb"):
        edges.extend(crossings(time, logic_level(data, name), False))
    edges = sorted(edge for edge in edges if arrival <= edge <= arrival + PULSE_CYCLES * period)

    # Drop edges caused by reset
    return [edge for edge in edges
            if np.interp(edge + 0.25 * period, time, porn) > 0]


def edge_errors(edges, period):
    errors = 0
    for before, after in zip(edges, edges[1:]):
        if abs((after - before) / period - PHASE_CYCLES) > EDGE_TOLERANCE:
            errors += 1
    return errors


# Read the last half of each phase
def read_windows(data, arrival, period, cycles, peaks=None):
    if peaks is None:
        peaks = cycle_peaks(data["time"], data["pz"], arrival, period, cycles)
    windows = []
    for phase in chop_phases(data):
        cycle_on = (phase.t_on - arrival) / period
        cycle_off = (phase.t_off - arrival) / period
        if cycle_on < 0 or cycle_off > cycles + EDGE_TOLERANCE:
            continue

        # The switch turns off up to 0.75 cycle into the cycle after its window.
        last = math.ceil(cycle_off - 0.75) - 1
        half = max(1, round((cycle_off - cycle_on) / 2))
        first = last - half + 1
        if first < 0 or last >= cycles or np.isnan(peaks[first:last + 1]).any():
            continue

        start, stop = arrival + first * period, arrival + (last + 1) * period
        windows.append(Window(phase, first, last,
                              float(np.mean(peaks[first:last + 1])),
                              mean_over(data, "vin", start, stop),
                              0.5 * (start + stop)))
    return windows


def mean_over(data, name, start, stop):
    return time_mean(data["time"], data[name], start, stop)


# Average over time with interpolated ends
def time_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(times)) / (stop - start))


# Demodulate against both neighbours
# The input goes through the same operator, so that a level change between
# neighbours mixes both sides alike and a linear channel fits exactly.
def demodulate(windows):
    result = []
    for before, here, after in zip(windows, windows[1:], windows[2:]):
        if before.phase.sign == here.phase.sign or after.phase.sign == here.phase.sign:
            continue
        sign = here.phase.sign
        output = sign * (here.value - 0.5 * (before.value + after.value)) / 2
        chopped = sign * (sign * here.vin
                          - 0.5 * (before.phase.sign * before.vin + after.phase.sign * after.vin)) / 2
        result.append((here, output, chopped))
    return result


def line_fit(inputs, outputs):
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise MeasureError("input does not vary over the read windows")
    slope, offset = np.polyfit(inputs, outputs, 1)
    return slope, offset


def decibels(ratio):
    if ratio == 0:
        raise MeasureError("zero gain")
    return 20 * math.log10(abs(ratio))


def window_range(data, name, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples of {name} between {start:.3e} and {stop:.3e} s")
    return data[name][inside]


def pulse_windows(data, arrival, period, after_cycle, before_cycle=PULSE_CYCLES):
    windows = read_windows(data, arrival, period, PULSE_CYCLES)
    if not windows:
        raise MeasureError("no chop phase found")
    demodulated = [item for item in demodulate(windows)
                   if item[0].first >= after_cycle and item[0].last < before_cycle]
    if len(demodulated) < 2:
        raise MeasureError(f"fewer than two demodulated chop phases between cycles "
                           f"{after_cycle} and {before_cycle}")
    return demodulated


def require_length(data, arrival, period, cycles):
    if data["time"][0] > arrival:
        raise MeasureError(f"record starts at {data['time'][0]:.3e} s, after the arrival")
    if data["time"][-1] < arrival + (cycles - 0.01) * period:
        raise MeasureError(f"record ends at {data['time'][-1]:.3e} s, before cycle {cycles} "
                           f"of the pulse at {arrival:.3e} s")


# Find where the pzp pass device conducts
def conduction_windows(data):
    level = data["vrect"] * 0.5 - data["gatep"]
    time = data["time"]
    starts = crossings(time, level, True)
    ends = crossings(time, level, False)
    windows = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            windows.append((float(start), float(later[0])))
    return windows


# Count cycles whose peak is not on the conduction plateau
# A peak before the pass device turns on is the comparator's turn-on
# overdrive, and one after it turns off is the step of pz when the current
# stops. Both must lie inside the window, clear of its edges.
def edge_peaks(data, arrival, period, first, last):
    peaks, where = cycle_peaks(data["time"], data["pz"], arrival, period, last, with_index=True)
    windows = conduction_windows(data)
    starts = np.array([window[0] for window in windows])
    count = 0
    for n in range(first, last):
        if where[n] < 0:
            raise MeasureError(f"no samples in cycle {n}")
        when = data["time"][where[n]]
        k = np.searchsorted(starts, when) - 1
        inside = k >= 0 and starts[k] + EDGE_GUARD <= when <= windows[k][1] - EDGE_GUARD
        count += not inside
    return count


# Share of the demodulated envelope that is not VRECT
def overdrive_share(data, arrival, period, after_cycle, before_cycle):
    peaks, where = cycle_peaks(data["time"], data["pz"], arrival, period, PULSE_CYCLES,
                               with_index=True)
    valid = where >= 0
    rail = np.full(PULSE_CYCLES, np.nan)
    rail[valid] = data["vrect"][where[valid]]
    slopes = []
    for series in (rail, peaks - rail):
        windows = read_windows(data, arrival, period, PULSE_CYCLES, series)
        demodulated = [item for item in demodulate(windows)
                       if item[0].first >= after_cycle and item[0].last < before_cycle]
        slope, _ = line_fit([item[2] for item in demodulated], [item[1] for item in demodulated])
        slopes.append(slope)
    if slopes[0] == 0:
        raise MeasureError("VRECT carries no modulation")
    return 100 * abs(slopes[1] / slopes[0])


# Staircase bench
def staircase(data, arrivals, period, cycles):
    arrival = arrivals[0]
    require_length(data, arrival, period, PULSE_CYCLES)
    demodulated = pulse_windows(data, arrival, period, 200, 200 + 5 * 32)
    print(f"{len(demodulated)} demodulated phases between cycles 200 and 360")
    inputs = [item[2] for item in demodulated]
    outputs = [item[1] for item in demodulated]
    slope, offset = line_fit(inputs, outputs)
    residual = np.abs(np.asarray(outputs) - (slope * np.asarray(inputs) + offset))
    span = abs(slope) * 20e-3

    vdd_window = window_range(data, "vdd", arrival + 160 * period, arrival + 400 * period)
    mean_power = time_mean(data["time"], data["pz"] * data["ipz"],
                           arrival, arrival + PULSE_CYCLES * period)

    return {
        "gain_db": decibels(slope),
        "slope": slope,
        "nonlinearity_pct": 100 * float(residual.max()) / span,
        "vdd_min_v": float(vdd_window.min()),
        "vdd_max_v": float(vdd_window.max()),
        "vdd_peak_v": float(window_range(data, "vdd", arrival, data["time"][-1]).max()),
        "power_uw": 1e6 * mean_power,
        "chop_edge_errors": edge_errors(chop_edges(data, arrival, period), period),
        "edge_peak_cycles": edge_peaks(data, arrival, period, 160, PULSE_CYCLES),
        "overdrive_share_pct": overdrive_share(data, arrival, period, 200, 200 + 5 * 32),
    }


# Fit a sine and an offset
def sine_fit(times, values, frequency):
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(a, b)


def input_frequency(data, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], data["vin"][inside]
    if times.size < 10:
        raise MeasureError("too few vin samples to find the input frequency")

    def residual(frequency):
        amplitude = sine_fit(times, values, frequency)
        omega = 2 * math.pi * frequency
        model = amplitude.real * np.sin(omega * times) + amplitude.imag * np.cos(omega * times)
        return float(np.sum((values - values.mean() - model + model.mean()) ** 2))

    span = stop - start
    grid = np.linspace(0.25 / span, 50 / span, 800)
    best = grid[int(np.argmin([residual(f) for f in grid]))]
    low, high = best - grid[1] + grid[0], best + grid[1] - grid[0]
    for _ in range(60):
        third = (high - low) / 3
        if residual(low + third) < residual(high - third):
            high = high - third
        else:
            low = low + third
    return 0.5 * (low + high)


# Record bench
def record(data, arrivals, period, cycles):
    arrival = arrivals[0]
    require_length(data, arrival, period, PULSE_CYCLES)
    demodulated = pulse_windows(data, arrival, period, 160)
    frequency = input_frequency(data, arrival + 160 * period, arrival + PULSE_CYCLES * period)
    print(f"input frequency {frequency:.1f} Hz, {len(demodulated)} demodulated phases")

    times = np.array([item[0].centre for item in demodulated])
    output = sine_fit(times, np.array([item[1] for item in demodulated]), frequency)
    chopped = sine_fit(times, np.array([item[2] for item in demodulated]), frequency)
    if abs(chopped) == 0:
        raise MeasureError("no input sine in the read windows")
    ratio = output / chopped
    return {
        "gain_db": decibels(abs(ratio)),
        "phase_deg": math.degrees(math.atan2(ratio.imag, ratio.real)),
        "chop_edge_errors": edge_errors(chop_edges(data, arrival, period), period),
    }


# Subcarrier envelope per phase
def envelope(windows):
    result = []
    for before, here in zip(windows, windows[1:]):
        if before.phase.sign != here.phase.sign:
            result.append((here, here.phase.sign * (here.value - before.value) / 2))
    return result


def settle_cycle(envelope_values, final, cycles):
    tolerance = SETTLE_SHARE * abs(final)
    settled = cycles
    for window, value in reversed(envelope_values):
        if abs(value - final) > tolerance:
            break
        settled = window.first
    return settled


def first_chop_on(data, arrival, period, sign=None):
    for phase in chop_phases(data):
        if phase.t_on >= arrival and (sign is None or phase.sign == sign):
            return phase
    raise MeasureError(f"no chop phase after the arrival at {arrival:.3e} s")


def release_time(data, arrival):
    rises = crossings(data["time"], logic_level(data, "porn"), True)
    rises = rises[rises >= arrival]
    if not rises.size:
        raise MeasureError(f"no por_n release after the arrival at {arrival:.3e} s")
    return float(rises[0])


def release_cycle(data, arrival, period):
    return (release_time(data, arrival) - arrival) / period


# Distance from the release to the nearest clock edge
# The synchronizer captures por_n on clk rising, so the release must keep
# clear of the edge before it as well as the one that captures it.
def capture_margin(data, arrival, period):
    release = release_time(data, arrival)
    rises = crossings(data["time"], data["clk"] - 0.5 * data["vdd"], True)
    before, after = rises[rises < release], rises[rises >= release]
    if not after.size:
        raise MeasureError(f"no clk edge after the release at {release:.3e} s")
    distances = [after[0] - release] + ([release - before[-1]] if before.size else [])
    return min(distances) / period


# Largest voltage on the nodes that time the release
def residual(data, when):
    names = [name for name in data if name.startswith(RESIDUAL_PREFIX)]
    if not names:
        raise MeasureError(f"no {RESIDUAL_PREFIX}* columns for the node residuals")
    values = {name: abs(sample(data, name, when)) for name in names}
    worst = max(values, key=values.get)
    print(f"largest residual {values[worst] * 1e3:.1f} mV on {worst[len(RESIDUAL_PREFIX):]}")
    return values[worst]


# Count start-up cycles with a pass gate held low
# A gate that stays under half of VRECT through a whole cycle, once VRECT can
# turn a pass device on, lets the piezo current flow both ways and stalls the
# store. Below GATE_VRECT_MIN the body diodes carry the charge.
def low_gate_cycles(data, arrival, period, cycles=STARTUP_CYCLES):
    time = data["time"]
    require_length(data, arrival, period, cycles)
    count = 0
    for n in range(cycles):
        inside = (time >= arrival + n * period) & (time <= arrival + (n + 1) * period)
        vrect = data["vrect"][inside]
        if inside.sum() < 3 or vrect.min() < GATE_VRECT_MIN:
            continue
        count += any(np.all(data[gate][inside] < 0.5 * vrect) for gate in GATE_COLUMNS)
    return count


# Highest value of a column over the start-up of a pulse
def startup_max(data, name, arrival, period, cycles=STARTUP_CYCLES):
    return float(window_range(data, name, arrival, arrival + cycles * period).max())


# How far each input of the release latch was from deciding another cycle
# VRECT's margin is how far it had risen past the trip by the time the latch
# set, as a share of its gain over the carrier cycle before; a share over 1
# means the trip did not decide the cycle. The enable counts whole cycles from
# the first sample of a valid VDD, taken where the inverse of pzp rises at the
# end of each pzp half cycle, so its margin is how far the valid level's last rise before
# the release lay from the nearer of the two samples around it, as a share of
# the carrier period: at 0 the valid level rose on a sampling edge, and a
# slightly later or earlier rise would move the release by a cycle.
# The latch set that counts is the last one before por_n rises: a set that the
# latch drops again before the output stage passes it on releases nothing, and
# latch_early_sets counts those.
def latch_sets(data, arrival):
    time = data["time"]
    output = crossings(time, logic_level(data, "porn"), True)
    output = output[output > arrival]
    if not output.size:
        raise MeasureError(f"por_n does not rise after the arrival at {arrival:.3e} s")
    release = crossings(time, logic_level(data, "res_por_release"), True)
    release = release[(release > arrival) & (release < output[0])]
    if not release.size:
        raise MeasureError(f"the release latch does not set between the arrival at {arrival:.3e} s and por_n")
    return release


def decision_margins(data, arrival, period):
    time = data["time"]
    set_time = float(latch_sets(data, arrival)[-1])
    margins = {}

    def last_rise(name):
        rises = crossings(time, logic_level(data, name), True)
        rises = rises[(rises > arrival) & (rises <= set_time)]
        if not rises.size:
            raise MeasureError(f"{name} does not rise before the release latch sets")
        return float(rises[-1])

    trip = last_rise("res_por_above")
    step = sample(data, "vrect", set_time) - sample(data, "vrect", set_time - period)
    if step <= 0:
        raise MeasureError("vrect does not rise in the cycle before the release latch sets")
    margins["trip"] = (sample(data, "vrect", set_time) - sample(data, "vrect", trip)) / step

    valid = last_rise("res_por_valid_level")
    samples = crossings(time, logic_level(data, "res_por_pzp_clock"), True)
    before, after = samples[samples <= valid], samples[samples > valid]
    if not before.size or not after.size:
        raise MeasureError(f"no sampling edge on both sides of the valid level's rise at {valid:.3e} s")
    margins["valid"] = min(after[0] - valid, valid - before[-1]) / period
    return margins


# Wakeup bench
# The first pulse is only as long as its final envelope needs. The second
# stops once its first chop phase has been read, which is all that the phase
# and residual figures need, so wake-up is judged on the first pulse.
def wakeup(data, arrivals, period, cycles):
    if len(arrivals) < 2:
        raise MeasureError("the wakeup bench needs two arrivals")
    first_arrival = arrivals[0]
    first_cycles = cycles[0]
    require_length(data, first_arrival, period, first_cycles)
    if data["time"][-1] < arrivals[1]:
        raise MeasureError("record ends before the second pulse")

    first_envelope = envelope(read_windows(data, first_arrival, period, first_cycles))
    if len(first_envelope) < 4:
        raise MeasureError("fewer than four chop phases in the first pulse")
    final = float(np.mean([value for _, value in first_envelope[-4:]]))
    if final == 0:
        raise MeasureError("final envelope is zero")
    print(f"final envelope {final * 1e3:.3f} mV from the first pulse")
    settle = settle_cycle(first_envelope, final, first_cycles)
    print(f"settled at cycle {settle}")

    figures = {"wakeup_cycles": settle}
    figures.update(restart(data, arrivals[:2], period, cycles))
    figures["vrect_at_second_v"] = sample(data, "vrect", arrivals[1])
    figures["vdd_at_second_v"] = sample(data, "vdd", arrivals[1])
    return figures


# Restart bench
# Every later pulse must put its first chop edge as far after its arrival
# as the first pulse, which starts from 0 V.
def restart(data, arrivals, period, cycles):
    if len(arrivals) < 2:
        raise MeasureError("a restart needs at least two arrivals")
    first_chop = first_chop_on(data, arrivals[0], period)
    delay = [(first_chop_on(data, arrival, period, first_chop.sign).t_on - arrival) / period
             for arrival in arrivals]
    figures = {}
    shifts = []
    for k in range(1, len(arrivals)):
        shifts.append(abs(delay[k] - delay[k - 1]))
        if len(arrivals) > 2:
            figures[f"phase_shift_{k}_cycles"] = shifts[-1]
    figures["phase_shift_cycles"] = max(abs(value - delay[0]) for value in delay[1:])
    for k, arrival in enumerate(arrivals, start=1):
        figures[f"release_cycle_{k}"] = release_cycle(data, arrival, period)
    figures["capture_margin_cycles"] = min(capture_margin(data, arrival, period)
                                           for arrival in arrivals)
    figures["residual_max_mv"] = 1e3 * max(residual(data, arrival) for arrival in arrivals[1:])

    missing = [name for name in RESTART_COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"missing column(s) {' '.join(missing)} for the start-up figures")
    for k, arrival in enumerate(arrivals, start=1):
        for name, value in decision_margins(data, arrival, period).items():
            figures[f"decision_margin_{name}_{k}"] = value
    figures["latch_early_sets"] = sum(len(latch_sets(data, arrival)) - 1 for arrival in arrivals)
    figures["low_gate_cycles"] = sum(low_gate_cycles(data, arrival, period) for arrival in arrivals)
    figures["discharge_gate_max_v"] = max(startup_max(data, "dgate", arrival, period)
                                          for arrival in arrivals)
    figures["clear_max_v"] = max(startup_max(data, "clear", arrival, period) for arrival in arrivals)
    return figures


# Ramp bench
def ramp(data, arrivals, period, cycles):
    arrival = arrivals[0]
    require_length(data, arrival, period, PULSE_CYCLES)
    demodulated = pulse_windows(data, arrival, period, 272)
    print(f"{len(demodulated)} demodulated phases from cycle 272")
    slope, _ = line_fit([item[2] for item in demodulated], [item[1] for item in demodulated])
    vdd_window = window_range(data, "vdd", arrival + 300 * period, arrival + 400 * period)
    return {
        "gain_db": decibels(slope),
        "slope": slope,
        "vdd_min_v": float(vdd_window.min()),
    }


MEASURES = {"staircase": staircase, "record": record, "wakeup": wakeup, "ramp": ramp,
            "restart": restart}


def default_arrivals(bench, period, cycles):
    if bench in ("wakeup", "restart"):
        return [FIRST_ARRIVAL, FIRST_ARRIVAL + cycles[0] * period + GAP_AFTER_PULSE]
    return [FIRST_ARRIVAL]


def measure(bench, path, arrivals=None, frequency=CARRIER_HZ, cycles=None):
    period = 1 / frequency
    data = read_wrdata(path)
    cycles = cycles or [PULSE_CYCLES]
    if arrivals is None:
        arrivals = default_arrivals(bench, period, cycles)
    return MEASURES[bench](data, arrivals, period, cycles)


def number_list(kind):
    def parse(text):
        try:
            values = [kind(item) for item in text.split(",") if item.strip()]
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad list: {text}") from None
        if not values or min(values) <= 0:
            raise argparse.ArgumentTypeError(f"bad list: {text}")
        return values
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-cycle piezo envelope figures from a wrdata file.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("file")
    parser.add_argument("--arrivals", type=number_list(float), default=None,
                        help="pulse arrival times in s, comma separated")
    parser.add_argument("--cycles", type=number_list(int), default=None,
                        help="carrier cycles of each pulse, comma separated")
    parser.add_argument("--freq", type=float, default=CARRIER_HZ, help="carrier frequency in Hz")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.bench, args.file, args.arrivals, args.freq, args.cycles)
    except MeasureError as error:
        print(f"envelope: {args.bench}: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
