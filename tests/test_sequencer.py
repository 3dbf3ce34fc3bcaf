# Sequencer tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "cases" / "sequencer_tb.sv"
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PERIOD = 1 / 1.78e6
VDD = 1.8
OUTPUTS = ("chopa", "chopb", "phi1", "phi2", "mod_en")


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"missing tool(s): {' '.join(missing)}")


def run(command, cwd, timeout=600):
    print("running", " ".join(map(str, command)))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    print(result.stdout[-4000:])
    print(result.stderr[-4000:], file=sys.stderr)
    return result


def start_value():
    match = re.search(r"START\s*=\s*5'd(\d+)", RTL.read_text())
    assert match, "START default not found in rtl/sequencer.sv"
    return int(match.group(1))


# Icarus self-checking bench
def test_rtl_bench(tmp_path):
    require("iverilog", "vvp")
    build = run(["iverilog", "-g2012", "-Wall", "-o", "bench.vvp", str(RTL), str(BENCH)], tmp_path)
    assert build.returncode == 0
    result = run(["vvp", "-n", "bench.vvp"], tmp_path)
    assert result.returncode == 0
    assert re.search(r"^failures = 0$", result.stdout, re.M)
    assert re.search(r"^unknown_outputs = 0$", result.stdout, re.M)
    checks = re.search(r"^checks = (\d+)$", result.stdout, re.M)
    assert checks and int(checks.group(1)) > 600


# Synthesis without latches
def test_rtl_synthesis(tmp_path):
    require("yosys")
    script = f"read_slang {RTL} --top sequencer; synth -top sequencer; stat"
    result = run(["yosys", "-q", "-p", script, "-p", "tee -o stat.txt stat"], tmp_path)
    assert result.returncode == 0
    stat = (tmp_path / "stat.txt").read_text()
    assert not re.search(r"DLATCH|\$dlatch|\$sr", stat, re.I), stat
    flops = sum(int(count) for count, _ in re.findall(r"(\d+)\s+\$_DFF\w*_(\s|$)", stat))
    print(f"{flops} flip-flops")
    assert 0 < flops <= 24


def crossings(time, values, rising):
    above = values > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (VDD / 2 - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(edges, when):
    later = edges[edges > when]
    assert later.size, f"no edge after {when * 1e6:.3f} us"
    return later[0]


# Co-simulation through d_cosim
@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    require("ngspice", "iverilog", "make")
    folder = tmp_path_factory.mktemp("cosim")
    build = run(["make", "-C", str(ROOT), f"BUILD={folder / 'build'}", "sequencer"], folder)
    assert build.returncode == 0
    assert (folder / "build" / "sequencer.vvp").is_file()

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(DECK.read_text().replace("$ROOT", str(folder)))
    result = run(["ngspice", "-b", "deck.sp"], folder)
    assert result.returncode == 0
    output = folder / "cosim_smoke.txt"
    assert output.is_file(), "ngspice wrote no cosim_smoke.txt"

    lines = output.read_text().splitlines()
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].split()]
    table = np.loadtxt(lines[1:])
    return {name: table[:, i] for i, name in enumerate(names)}


def releases(data):
    time = data["time"]
    rises = crossings(time, data["por_n"], True)
    falls = crossings(time, data["por_n"], False)
    assert rises.size == 2, "the deck must release por_n twice"
    clock = crossings(time, data["clk"], True)
    runs = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else time[-1]
        cycle_zero = clock[clock > rise][2]
        runs.append((cycle_zero, end))
    return runs


def edges_of(data, name, start, stop, rising):
    edges = crossings(data["time"], data[name], rising)
    return edges[(edges > start) & (edges < stop)]


def test_cosim_reset_phase(cosim):
    for cycle_zero, end in releases(cosim):
        for name, width in (("phi1", 4), ("phi2", 12)):
            rise = first_after(crossings(cosim["time"], cosim[name], True), cycle_zero - 5e-9)
            fall = first_after(crossings(cosim["time"], cosim[name], False), rise)
            print(f"{name}: {(rise - cycle_zero) * 1e9:.1f} ns after cycle 0, {(fall - rise) / PERIOD:.3f} cycles")
            assert 0 < rise - cycle_zero < 30e-9
            assert (fall - rise) / PERIOD == pytest.approx(width, abs=0.05)
        enable = first_after(crossings(cosim["time"], cosim["mod_en"], True), cycle_zero)
        assert (enable - cycle_zero) / PERIOD == pytest.approx(12, abs=0.05)


def test_cosim_chop(cosim):
    start = start_value()
    for cycle_zero, end in releases(cosim):
        rises = {name: edges_of(cosim, name, cycle_zero, end, True) for name in ("chopa", "chopb")}
        falls = {name: edges_of(cosim, name, cycle_zero, end - 1e-8, False) for name in ("chopa", "chopb")}

        # First phase and first edge
        leading = "chopa" if (start + 12) % 32 < 16 else "chopb"
        first = min(rises["chopa"].min(), rises["chopb"].min())
        assert first == rises[leading][0]
        assert (first - cycle_zero) / PERIOD == pytest.approx(12.5, abs=0.05)
        edge_cycle = next(k for k in range(13, 64) if (start + k) % 16 == 0)
        offs = np.sort(np.concatenate([falls["chopa"], falls["chopb"]]))
        print(f"first chop {leading}, first turn-off {(offs[0] - cycle_zero) / PERIOD:.3f} cycles")
        assert (offs[0] - cycle_zero) / PERIOD == pytest.approx(edge_cycle, abs=0.05)

        # Subcarrier period and half-cycle gaps
        assert np.allclose(np.diff(offs) / PERIOD, 16, atol=0.05)
        for name in ("chopa", "chopb"):
            full = rises[name][rises[name] > offs[0]]
            assert full.size >= 2
            assert np.allclose(np.diff(full) / PERIOD, 32, atol=0.05)
        ons = np.sort(np.concatenate([rises["chopa"], rises["chopb"]]))[1:]
        assert ons.size >= 3
        assert np.allclose((ons - offs[:ons.size]) / PERIOD, 0.5, atol=0.05)


def test_cosim_exclusive(cosim):
    high = {name: cosim[name] > VDD / 2 for name in OUTPUTS}
    assert not np.any(high["chopa"] & high["chopb"])
    assert not np.any((high["chopa"] | high["chopb"]) & (high["phi1"] | high["phi2"]))


def test_cosim_reset(cosim):
    time = cosim["time"]
    low = cosim["por_n"] < 0.2
    fall = crossings(time, cosim["por_n"], False)[0]
    settled = low & (time > fall + 20e-9)
    for name in OUTPUTS:
        assert cosim[name][settled].max() < 0.1, f"{name} high while por_n is low"

    # Unknown outputs would sit at half the rail
    after = time > releases(cosim)[0][0] - PERIOD
    for name in OUTPUTS:
        middle = after & (cosim[name] > 0.3) & (cosim[name] < 1.5)
        assert np.sum(np.diff(time)[middle[1:]]) < 20 * 10e-9, f"{name} spends long at mid rail"


def test_cosim_restart(cosim):
    (zero_1, end_1), (zero_2, end_2) = releases(cosim)
    span = min(end_1 - zero_1, end_2 - zero_2) - PERIOD
    for name in OUTPUTS:
        for rising in (True, False):
            first = edges_of(cosim, name, zero_1 - PERIOD, zero_1 + span, rising) - zero_1
            second = edges_of(cosim, name, zero_2 - PERIOD, zero_2 + span, rising) - zero_2
            assert first.size == second.size, f"{name} edge count differs after restart"
            assert np.allclose(first, second, atol=5e-9), f"{name} edges move after restart"
