# Rectifier measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import rectifier  # noqa: E402

PERIOD = 1.0 / rectifier.CARRIER_HZ
CYCLES = 96
R_ON = 100.0
WINDOW = 100e-9
TAIL = 5e-3


# Build a rectifier run with known plateau, load modulation and turn-off current
def synthetic(spike_cycles=()):
    time = np.arange(0.0, CYCLES * PERIOD + 1e-9, 0.5e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    high = (cycle // rectifier.LEVEL_CYCLES) % 2 == 1
    vrect = np.where(high, 2.25, 2.30)
    crest_height = np.where(high, 22e-3, 20e-3)
    columns = {"time": time, "vrect": vrect, "load": np.where(high, 71e-6, 49e-6)}

    for side, quarter in (("p", 0.25), ("n", 0.75)):
        offset = time - (cycle + quarter) * PERIOD
        inside = np.abs(offset) < WINDOW
        plateau = crest_height * np.cos(0.5 * math.pi * offset / WINDOW) - TAIL
        node = np.where(inside, vrect + plateau, 0.0)
        outside_half = np.abs(offset) < 0.25 * PERIOD
        node = np.where(outside_half & ~inside, vrect - 0.5, node)
        if side == "p":
            for n in spike_cycles:
                start = (n + quarter) * PERIOD - WINDOW
                node = np.where((time > start - 2e-9) & (time < start), vrect + 60e-3, node)
        columns["pz" + side] = node
        columns["gate" + side] = np.where(inside, 0.0, vrect)
        # The current runs on for 2 ns after the gate edge, as through a real pass device
        columns["ipz" + side] = np.where(np.abs(offset) < WINDOW + 2e-9, plateau / R_ON, 0.0)

    columns["pz"] = columns["pzp"] - columns["pzn"]
    return columns


def write(path, columns, names=rectifier.COLUMNS):
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


# Check the figures of a clean run
def test_known_plateau(tmp_path):
    print("test: clean synthetic run")
    path = tmp_path / "rectifier.txt"
    write(path, synthetic())
    figures, cycles = rectifier.measure(rectifier.read_wrdata(path))
    assert cycles == CYCLES
    assert figures["gate_pulses_per_cycle"] == 1
    assert figures["gate_missed_cycles"] == 0
    assert figures["edge_peak_cycles"] == 0
    assert figures["vrect_modulation_p_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["overdrive_modulation_p_mv"] == pytest.approx(-2.0, abs=0.1)
    assert figures["overdrive_share_signed_pct"] == pytest.approx(-4.0, abs=0.2)
    assert figures["overdrive_share_pct"] == pytest.approx(4.0, abs=0.2)
    assert figures["turnoff_current_ua"] == pytest.approx(-50.0, abs=3.0)
    assert figures["forward_drop_mv"] == pytest.approx(50.0, abs=1.0)


# Count a spike at turn-on as an edge peak
def test_spike_at_turn_on(tmp_path):
    print("test: spike ahead of the plateau in three cycles")
    path = tmp_path / "rectifier.txt"
    write(path, synthetic(spike_cycles=(40, 41, 70)))
    figures, _ = rectifier.measure(rectifier.read_wrdata(path))
    assert figures["edge_peak_cycles"] == 3


# Reject a run without a needed column
def test_missing_column(tmp_path):
    print("test: missing gate column")
    path = tmp_path / "rectifier.txt"
    names = [name for name in rectifier.COLUMNS if name != "gaten"]
    write(path, synthetic(), names)
    with pytest.raises(rectifier.MeasureError, match="missing column"):
        rectifier.read_wrdata(path)


# Reject a garbled line and fail from the command line
def test_garbled_line(tmp_path):
    print("test: garbled data line")
    path = tmp_path / "rectifier.txt"
    write(path, synthetic())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rectifier.MeasureError, match="non-numeric"):
        rectifier.read_wrdata(path)
    script = Path(rectifier.__file__)
    done = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "gate_pulses_per_cycle" not in done.stdout


# Reject a run too short to settle
def test_short_run(tmp_path):
    print("test: run shorter than the settling and three load levels")
    path = tmp_path / "rectifier.txt"
    columns = synthetic()
    keep = columns["time"] < 60 * PERIOD
    write(path, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(rectifier.MeasureError, match="carrier cycles"):
        rectifier.measure(rectifier.read_wrdata(path))


# Leave the overdrive share out, and keep the other figures, where VRECT does not fall with load
def test_vrect_without_load_modulation(tmp_path):
    print("test: VRECT flat over the load levels")
    path = tmp_path / "rectifier.txt"
    columns = synthetic()
    columns["vrect"] = np.full_like(columns["time"], 1.25)
    write(path, columns)
    script = Path(rectifier.__file__)
    done = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "overdrive share left out" in done.stderr
    assert "overdrive_share_pct" not in done.stdout
    assert "vrect_modulation_p_mv" not in done.stdout
    assert "vrect_mean_v = 1.25" in done.stdout
