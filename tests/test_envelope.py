# Envelope measurement tests

import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import envelope  # noqa: E402

PERIOD = 1 / 1.78e6
ARRIVAL = 2e-6
STEP = PERIOD / 40
VDD = 1.8
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class Pulse:
    arrival: float = ARRIVAL
    cycles: int = 400
    mean: object = 3.0
    gain: float = 10.0
    vin: object = 0.0
    first_on: float = 12.8
    first_off: float = 22.3
    first_sign: int = 1
    slips: dict = field(default_factory=dict)
    release: float = 8.3
    reset: float = 420.0
    modulation_from: float = 0.0
    lag: float = 0.0
    vdd: object = VDD
    swap_chop: bool = False
    transfer: object = None
    overdrive: float = 0.03
    overdrive_share: float = 0.0
    spike: float = 0.0
    stalled: tuple = ()
    stalled_gate: str = "gatep"
    discharge_gate: float = 0.0
    trip: float = 7.3
    enable: float = 6.8
    latch_glitch: object = None


def value_at(spec, cycle, time):
    return spec(cycle, time) if callable(spec) else np.full_like(cycle, spec, dtype=float)


# Build the chop phases of one pulse
def chop_schedule(pulse):
    offs, off = [], pulse.first_off
    index = 0
    while off < pulse.cycles:
        offs.append(off)
        off += 16 + pulse.slips.get(index, 0)
        index += 1
    ons = [pulse.first_on] + [edge + 0.5 for edge in offs]
    offs = offs + [pulse.reset]
    signs = [pulse.first_sign * (-1) ** i for i in range(len(ons))]
    return list(zip(ons, offs, signs))


# Write a synthetic wrdata file
RESTART_COLUMNS = ("gaten", "dgate", "clear", "res_por_above", "res_por_valid_level", "res_por_pzp_clock",
                   "res_por_release")
ALL_COLUMNS = envelope.COLUMNS + ("res_node",) + RESTART_COLUMNS


def synthesize(path, pulses, stop=None, columns=ALL_COLUMNS, drop=None,
               header_names=None, residual=0.0):
    last = pulses[-1]
    stop = stop if stop is not None else last.arrival + (last.reset + 5) * PERIOD
    time = np.arange(0, stop, STEP)
    data = {name: np.zeros_like(time) for name in ALL_COLUMNS}
    data["res_node"] += residual
    data["vdd"] += 0.03
    data["vrect"] += 0.08

    for pulse in pulses:
        cycle = (time - pulse.arrival) / PERIOD
        inside = (cycle >= 0) & (cycle < pulse.reset + 2)
        carrier_on = (cycle >= 0) & (cycle < pulse.cycles)
        charge = np.clip(cycle / 3, 0, 1)
        vdd = np.where(cycle < 3, 0.03 + (VDD - 0.03) * charge, value_at(pulse.vdd, cycle, time))
        vin = value_at(pulse.vin, cycle, time)

        sign = np.zeros_like(time)
        chopa = np.zeros_like(time)
        chopb = np.zeros_like(time)
        for on, off, phase_sign in chop_schedule(pulse):
            active = (cycle >= on) & (cycle < off)
            (chopa if phase_sign > 0 else chopb)[active] = 1.0
            sign[cycle >= on] = phase_sign

        response = pulse.transfer(vin) if pulse.transfer else vin
        modulation = np.where(cycle >= pulse.modulation_from, sign * pulse.gain * response, 0.0)
        if pulse.lag > 0:
            modulation = lagged(time, modulation, pulse.lag)
        peak = value_at(pulse.mean, cycle, time) + modulation
        pz = np.where(carrier_on, peak * np.sin(2 * math.pi * cycle), 0.0)
        rail = peak - pulse.overdrive - pulse.overdrive_share * modulation

        # Pass device on around each crest, clock high with it
        phase = cycle - np.floor(cycle)
        conducting = carrier_on & (phase >= 0.15) & (phase < 0.35)
        if pulse.spike:
            pz = np.where(carrier_on & (phase >= 0.13) & (phase < 0.15), peak + pulse.spike, pz)

        if pulse.swap_chop:
            chopa, chopb = chopb, chopa
        data["pz"] = np.where(inside, pz, data["pz"])
        data["ipz"] = np.where(inside, pz / 4e3, data["ipz"])
        data["vin"] = np.where(inside, vin, data["vin"])
        data["vdd"] = np.where(inside, vdd, data["vdd"])
        store_charge = np.clip(cycle / 12, 0, 1)
        data["vrect"] = np.where(inside, np.where(carrier_on, 0.08 + (rail - 0.08) * store_charge, 1.0),
                                 data["vrect"])
        data["gatep"] = np.where(inside, np.where(conducting, 0.0, data["vrect"]), data["gatep"])
        conducting_n = carrier_on & (phase >= 0.65) & (phase < 0.85)
        data["gaten"] = np.where(inside, np.where(conducting_n, 0.0, data["vrect"]), data["gaten"])
        for n in pulse.stalled:
            held = inside & (cycle >= n - 0.01) & (cycle < n + 1.01)
            data[pulse.stalled_gate] = np.where(held, 0.0, data[pulse.stalled_gate])
        bump = inside & (cycle >= 5) & (cycle < 5.2)
        data["dgate"] = np.where(bump, pulse.discharge_gate, data["dgate"])
        data["clear"] = np.where(bump, 0.5 * pulse.discharge_gate, data["clear"])

        # Release latch inputs: trip past VDD / 2 and the valid level, sampled where the inverse of
        # pzp rises at half of each cycle; the latch half a cycle after the later of the two
        data["res_por_above"] = np.where(inside, (cycle >= pulse.trip) * vdd, data["res_por_above"])
        data["res_por_valid_level"] = np.where(inside, (cycle >= pulse.enable) * vdd, data["res_por_valid_level"])
        data["res_por_pzp_clock"] = np.where(inside, (cycle - np.floor(cycle) >= 0.5) * vdd, data["res_por_pzp_clock"])
        latch = (cycle >= max(pulse.trip, pulse.enable) + 0.5) & (cycle < pulse.reset)
        if pulse.latch_glitch is not None:
            latch |= (cycle >= pulse.latch_glitch) & (cycle < pulse.latch_glitch + 0.25)
        data["res_por_release"] = np.where(inside, latch * vdd, data["res_por_release"])
        data["clk"] = np.where(inside, conducting * vdd, data["clk"])
        data["chopa"] = np.where(inside, chopa * vdd, data["chopa"])
        data["chopb"] = np.where(inside, chopb * vdd, data["chopb"])
        porn = (cycle >= pulse.release) & (cycle < pulse.reset)
        data["porn"] = np.where(inside, porn * vdd, data["porn"])

    data["time"] = time
    names = [name for name in columns if name != drop]
    header = header_names or names
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s} " for name in header) + "\n")
        for row in np.column_stack([data[name] for name in names]):
            handle.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")
    return path


def lagged(time, values, tau):
    result = np.empty_like(values)
    state = values[0]
    for i, value in enumerate(values):
        if i:
            state += (value - state) * (1 - math.exp(-(time[i] - time[i - 1]) / tau))
        result[i] = state
    return result


def staircase_input(cycle, time):
    levels = np.array([-10e-3, -5e-3, 0.0, 5e-3, 10e-3])
    index = np.clip(np.floor((cycle - 200) / 32), 0, 4).astype(int)
    return np.where(cycle < 200, -10e-3, levels[index])


# Run the command line tool
def run_tool(*args):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "envelope.py"), *map(str, args)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert " = " not in line, f"informative line looks like a figure: {line}"
    return result, figures


def measured(tmp_path, bench, pulses, name="run.txt", **options):
    path = synthesize(tmp_path / name, pulses, **options)
    print(f"{bench}: {path.name}")
    arrivals = ",".join(f"{pulse.arrival:.9e}" for pulse in pulses)
    result, figures = run_tool(bench, path, "--arrivals", arrivals)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return figures


def fails(tmp_path, bench, path, *words):
    result, figures = run_tool(bench, path)
    print(result.stderr)
    assert result.returncode != 0
    assert not figures
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message


# Staircase gain and linearity
def test_staircase_gain(tmp_path):
    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input)])
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["slope"] == pytest.approx(10.0, rel=0.003)
    assert figures["nonlinearity_pct"] < 0.05
    assert figures["chop_edge_errors"] == 0


@pytest.mark.parametrize("delay", [0.05, 0.7])
def test_staircase_clock_delay(tmp_path, delay):
    pulse = Pulse(vin=staircase_input, first_on=12.5 + delay, first_off=22 + delay)
    figures = measured(tmp_path, "staircase", [pulse])
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["nonlinearity_pct"] < 0.05


def test_staircase_half_gain(tmp_path):
    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, gain=5.0)])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.02)


def test_staircase_bent_level(tmp_path):
    def bent(vin):
        return np.where(np.isclose(vin, 5e-3), 5.4e-3, vin)

    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, transfer=bent)])

    # A 0.4 mV error on one level is 2% of the span. Its own windows keep three
    # quarters of it after neighbour subtraction, and the fit absorbs part of that.
    assert 0.8 < figures["nonlinearity_pct"] < 1.1


def test_staircase_sign(tmp_path):
    plain = measured(tmp_path, "staircase", [Pulse(vin=staircase_input)], "plain.txt")
    swapped = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, swap_chop=True)], "swap.txt")
    inverted = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, gain=-10.0)], "inv.txt")
    assert plain["slope"] > 9.9
    assert swapped["slope"] < -9.9
    assert inverted["slope"] < -9.9


def test_staircase_lagging_step(tmp_path):
    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, lag=1.2e-6)])

    # The last half of a phase starts 3.5 time constants after the chop edge, so
    # about 2% of the step is left. A whole phase would leave about 25%.
    assert 19.75 < figures["gain_db"] < 20.0
    assert figures["nonlinearity_pct"] < 0.3


@pytest.mark.parametrize("dip_first", [True, False])
def test_staircase_supply_extremes(tmp_path, dip_first):
    dip, bump = (200, 300) if dip_first else (300, 200)

    def rail(cycle, time):
        values = np.full_like(cycle, VDD)
        values[(cycle > 120) & (cycle < 121)] = 2.2
        values[(cycle > dip) & (cycle < dip + 1)] = 1.70
        values[(cycle > bump) & (cycle < bump + 1)] = 1.88
        return values

    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, vdd=rail)])
    assert figures["vdd_min_v"] == pytest.approx(1.70, abs=1e-6)
    assert figures["vdd_max_v"] == pytest.approx(1.88, abs=1e-6)
    assert figures["vdd_peak_v"] == pytest.approx(2.2, abs=1e-6)


def test_staircase_power(tmp_path):
    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, mean=3.2)])
    assert figures["power_uw"] == pytest.approx(1e6 * 3.2**2 / (2 * 4e3), rel=0.005)


@pytest.mark.parametrize("slip, errors", [(1, 1), (-1, 1), (0.5, 1), (0.1, 0)])
def test_chop_slip(tmp_path, slip, errors):
    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, slips={6: slip})])
    assert figures["chop_edge_errors"] == errors


# Record gain from a sine
@pytest.mark.parametrize("gain", [10.0, 5.0])
def test_record_gain(tmp_path, gain):
    def sine(cycle, time):
        return 10e-3 * np.sin(2 * math.pi * 5e3 * time + 0.3)

    figures = measured(tmp_path, "record", [Pulse(vin=sine, gain=gain)])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert figures["chop_edge_errors"] == 0


# Wake-up of the first pulse, short second pulse
@pytest.mark.parametrize("modulation_from, settled", [(100, 126), (80, 110)])
def test_wakeup_first_pulse(tmp_path, modulation_from, settled):
    second = ARRIVAL + 400 * PERIOD + 20e-6
    pulses = [Pulse(vin=10e-3, modulation_from=modulation_from, reset=400),
              Pulse(arrival=second, vin=10e-3, cycles=48, reset=50)]
    figures = measured(tmp_path, "wakeup", pulses, stop=second + 48.5 * PERIOD)

    # Windows start at cycle 30 + 16 k and a value needs two clean windows, so
    # modulation from cycle 100 settles at the window from cycle 126.
    assert figures["wakeup_cycles"] == settled
    assert figures["phase_shift_cycles"] == pytest.approx(0, abs=0.05)
    assert figures["release_cycle_1"] == pytest.approx(8.3, abs=0.05)
    assert figures["release_cycle_2"] == pytest.approx(8.3, abs=0.05)
    assert figures["vrect_at_second_v"] == pytest.approx(0.08, abs=0.01)
    assert figures["vdd_at_second_v"] == pytest.approx(0.03, abs=0.01)


def test_wakeup_phase_shift(tmp_path):
    second = ARRIVAL + 400 * PERIOD + 20e-6
    pulses = [Pulse(vin=10e-3, reset=400),
              Pulse(arrival=second, vin=10e-3, cycles=48, reset=50,
                    release=9.3, first_on=13.8, first_off=23.3)]
    figures = measured(tmp_path, "wakeup", pulses, stop=second + 48.5 * PERIOD)
    assert figures["phase_shift_cycles"] == pytest.approx(1.0, abs=0.05)
    assert figures["release_cycle_2"] == pytest.approx(9.3, abs=0.05)


# Ramp gain and supply
def test_ramp(tmp_path):
    def rising(cycle, time):
        return 3.2 * np.clip(cycle / 200, 0, 1)

    def levels(cycle, time):
        return np.where(cycle < 272, 0.0, np.where(cycle < 336, 10e-3, -10e-3))

    def rail(cycle, time):
        values = np.full_like(cycle, VDD)
        values[(cycle > 250) & (cycle < 251)] = 1.5
        values[(cycle > 350) & (cycle < 351)] = 1.74
        return values

    figures = measured(tmp_path, "ramp", [Pulse(vin=levels, mean=rising, vdd=rail)])
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["vdd_min_v"] == pytest.approx(1.74, abs=1e-6)


# Peak refinement on coarse samples
def test_cycle_peaks():
    time = np.arange(0, 20 * PERIOD, PERIOD / 37)
    pz = 3.0 * np.sin(2 * math.pi * time / PERIOD + 0.2)
    peaks = envelope.cycle_peaks(time, pz, 0.0, PERIOD, 19)
    assert np.allclose(peaks, 3.0, atol=2e-4)


# The file format ngspice writes
def test_reads_node_names(tmp_path):
    names = ["time", "pz", "v(vrect)", "v(vdd)", "v(chopa)", "v(chopb)", "porn", "ipz", "vin",
             "v(gatep)", "clk", "v(res_node)"]
    path = synthesize(tmp_path / "names.txt", [Pulse(vin=staircase_input)], header_names=names,
                      columns=envelope.COLUMNS + ("res_node",))
    data = envelope.read_wrdata(path)
    assert set(data) == set(envelope.COLUMNS) | {"res_node"}
    assert data["vdd"].max() == pytest.approx(VDD)


# Broken inputs
def test_missing_file(tmp_path):
    fails(tmp_path, "staircase", tmp_path / "absent.txt", "cannot read")


def test_missing_column(tmp_path):
    path = synthesize(tmp_path / "nochop.txt", [Pulse()], drop="chopb")
    fails(tmp_path, "staircase", path, "missing column", "chopb")


def test_non_numeric_line(tmp_path):
    path = synthesize(tmp_path / "garbled.txt", [Pulse(vin=staircase_input)])
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "staircase", path, "non-numeric", ":501:")


def test_short_record(tmp_path):
    path = synthesize(tmp_path / "short.txt", [Pulse(vin=staircase_input)], stop=ARRIVAL + 300 * PERIOD)
    fails(tmp_path, "staircase", path, "before cycle 400")


def test_no_chop_phase(tmp_path):
    path = synthesize(tmp_path / "flat.txt", [Pulse(vin=staircase_input, first_on=500, first_off=600)])
    fails(tmp_path, "staircase", path, "no chop phase")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    fails(tmp_path, "record", path, "empty")


def test_wakeup_needs_second_pulse(tmp_path):
    path = synthesize(tmp_path / "single.txt", [Pulse(vin=10e-3)])
    fails(tmp_path, "wakeup", path, "second pulse")


# Plot of a run
def test_plot(tmp_path):
    path = synthesize(tmp_path / "plot.txt", [Pulse(vin=staircase_input)])
    image = tmp_path / "plot.png"
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "plot_envelope.py"), str(path), str(image)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert image.stat().st_size < 200_000


# A spike that ends in a step keeps its highest sample
def test_spike_peak_not_extrapolated():
    step = 1e-9
    time = np.arange(0, 3.2 * PERIOD, step)
    phase = (time / PERIOD) % 1
    pz = 2.3 + 0.02 * np.sin(2 * math.pi * phase)
    ramp = (phase > 0.10) & (phase < 0.14)
    pz = np.where(ramp, 2.3 + 0.3 * (phase - 0.10) / 0.04, pz)
    peaks = envelope.cycle_peaks(time, pz, 0.0, PERIOD, 3)
    for n in range(3):
        inside = (time >= n * PERIOD) & (time < (n + 1) * PERIOD)
        assert peaks[n] == pytest.approx(pz[inside].max(), abs=1e-9)


# Cycles whose peak is the comparator's spike
@pytest.mark.parametrize("spike, count", [(0.0, 0), (0.2, 240)])
def test_edge_peaks(tmp_path, spike, count):
    figures = measured(tmp_path, "staircase", [Pulse(vin=staircase_input, spike=spike)])
    assert figures["edge_peak_cycles"] == count


# Overdrive that follows the signal
def test_overdrive_share(tmp_path):
    pulse = Pulse(vin=staircase_input, overdrive_share=0.1)
    figures = measured(tmp_path, "staircase", [pulse])
    assert figures["overdrive_share_pct"] == pytest.approx(100 / 9, rel=0.02)
    plain = measured(tmp_path, "staircase", [Pulse(vin=staircase_input)], name="plain.txt")
    assert plain["overdrive_share_pct"] == pytest.approx(0, abs=0.05)


# Release against the capturing clock edge, worse pulse in both orders
@pytest.mark.parametrize("releases, margin", [((8.3, 8.7), 0.15), ((8.7, 8.3), 0.15),
                                              ((8.7, 8.6), 0.45)])
def test_capture_margin(tmp_path, releases, margin):
    second = ARRIVAL + 400 * PERIOD + 20e-6
    pulses = [Pulse(vin=10e-3, release=releases[0], reset=400),
              Pulse(arrival=second, vin=10e-3, cycles=48, reset=50, release=releases[1])]
    figures = measured(tmp_path, "wakeup", pulses, stop=second + 48.5 * PERIOD, residual=0.04)
    assert figures["capture_margin_cycles"] == pytest.approx(margin, abs=0.01)
    assert figures["residual_max_mv"] == pytest.approx(40, abs=0.01)


# Short pulses of the restart bench
def test_restart_shifts(tmp_path):
    gap = 3e-6
    second = ARRIVAL + 64 * PERIOD + gap
    third = second + 64 * PERIOD + gap
    pulses = [Pulse(vin=10e-3, cycles=64, reset=70),
              Pulse(arrival=second, vin=10e-3, cycles=64, reset=70, first_on=14.8, first_off=24.3),
              Pulse(arrival=third, vin=10e-3, cycles=64, reset=70, first_on=12.3, first_off=21.8)]
    figures = measured(tmp_path, "restart", pulses, stop=third + 66 * PERIOD)
    assert figures["phase_shift_1_cycles"] == pytest.approx(2.0, abs=0.02)
    assert figures["phase_shift_2_cycles"] == pytest.approx(2.5, abs=0.02)
    assert figures["phase_shift_cycles"] == pytest.approx(2.0, abs=0.02)


def test_restart_needs_residual_columns(tmp_path):
    second = ARRIVAL + 64 * PERIOD + 3e-6
    pulses = [Pulse(vin=10e-3, cycles=64, reset=70),
              Pulse(arrival=second, vin=10e-3, cycles=64, reset=70)]
    columns = envelope.COLUMNS
    path = synthesize(tmp_path / "nores.txt", pulses, stop=second + 66 * PERIOD, columns=columns)
    result, figures = run_tool("restart", path, "--arrivals", f"{ARRIVAL:.9e},{second:.9e}")
    assert result.returncode != 0 and not figures
    assert "res_" in result.stderr


# Start-up figures of the restart bench
def restart_pulses(first=None, second=None):
    second_arrival = ARRIVAL + 64 * PERIOD + 3e-6
    pulses = [Pulse(vin=10e-3, cycles=64, reset=70, **(first or {})),
              Pulse(arrival=second_arrival, vin=10e-3, cycles=64, reset=70, **(second or {}))]
    return pulses, second_arrival + 66 * PERIOD


def test_restart_clean_start(tmp_path):
    pulses, stop = restart_pulses()
    figures = measured(tmp_path, "restart", pulses, stop=stop)
    assert figures["low_gate_cycles"] == 0
    assert figures["latch_early_sets"] == 0
    assert figures["discharge_gate_max_v"] == pytest.approx(0, abs=1e-9)
    assert figures["clear_max_v"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("stall_first", [True, False])
def test_restart_low_gate_cycles(tmp_path, stall_first):
    stall = {"stalled": (4, 5, 6), "stalled_gate": "gaten"}
    pulses, stop = restart_pulses(*((stall, None) if stall_first else (None, stall)))
    figures = measured(tmp_path, "restart", pulses, stop=stop)
    assert figures["low_gate_cycles"] == 3


def test_restart_low_gate_needs_store(tmp_path):
    # A gate held low while the store is still under a threshold counts nothing.
    pulses, stop = restart_pulses({"stalled": (1, 2)})
    figures = measured(tmp_path, "restart", pulses, stop=stop)
    assert figures["low_gate_cycles"] == 0


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_restart_discharge_gate(tmp_path, order):
    pulses, stop = restart_pulses({"discharge_gate": order[0]}, {"discharge_gate": order[1]})
    figures = measured(tmp_path, "restart", pulses, stop=stop)
    assert figures["discharge_gate_max_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["clear_max_v"] == pytest.approx(0.35, abs=1e-6)


# The valid margin is the distance of the valid level's rise from the nearer sampling edge.
def test_restart_decision_margins(tmp_path):
    pulses, stop = restart_pulses({"trip": 7.3, "enable": 6.8}, {"trip": 7.05, "enable": 7.45})
    figures = measured(tmp_path, "restart", pulses, stop=stop)
    assert figures["decision_margin_trip_1"] == pytest.approx(0.5, abs=0.02)
    assert figures["decision_margin_valid_1"] == pytest.approx(0.3, abs=0.02)
    assert figures["decision_margin_trip_2"] == pytest.approx(0.9, abs=0.02)
    assert figures["decision_margin_valid_2"] == pytest.approx(0.05, abs=0.02)


# A set that the latch drops before por_n rises is counted and does not decide the margins.
def test_restart_latch_early_set(tmp_path):
    pulses, stop = restart_pulses({"trip": 7.3, "enable": 6.8},
                                  {"trip": 7.05, "enable": 7.45, "latch_glitch": 5.0})
    figures = measured(tmp_path, "restart", pulses, stop=stop)
    assert figures["latch_early_sets"] == 1
    assert figures["decision_margin_trip_2"] == pytest.approx(0.9, abs=0.02)
    assert figures["decision_margin_valid_2"] == pytest.approx(0.05, abs=0.02)


def test_restart_needs_startup_columns(tmp_path):
    pulses, stop = restart_pulses()
    path = synthesize(tmp_path / "nodgate.txt", pulses, stop=stop, drop="dgate")
    arrivals = ",".join(f"{pulse.arrival:.9e}" for pulse in pulses)
    result, figures = run_tool("restart", path, "--arrivals", arrivals)
    assert result.returncode != 0 and not figures
    assert "dgate" in result.stderr
