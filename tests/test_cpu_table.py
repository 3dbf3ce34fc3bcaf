# CPU table tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "design" / "cpu_table.py"


def write_log(folder, bench, point, seconds):
    path = folder / "spec" / bench / point / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"Total analysis time (seconds) = {value}\n" for value in seconds))


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True,
                          text=True, timeout=60)


def test_sums_per_corner(tmp_path):
    write_log(tmp_path, "staircase", "tt_vpk_3.2", [100.0])
    write_log(tmp_path, "staircase", "slow_vpk_4.5", [300.0])
    write_log(tmp_path, "staircase", "slow_vpk_3.2", [200.0])
    write_log(tmp_path, "ldo_loop", "fast_vrect_4.5", [1.5, 2.5])
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): line for line in result.stdout.splitlines() if line.startswith("| ")}
    assert "| 3 | 100 | 500 |  | 300 (slow_vpk_4.5) |" in rows["staircase"]
    assert "| 1 |  |  | 4 | 4 (fast_vrect_4.5) |" in rows["ldo_loop"]
    assert "604 CPU seconds" in result.stdout


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "none")
    assert result.returncode != 0 and "no folder" in result.stderr


def test_log_without_time_is_named(tmp_path):
    write_log(tmp_path, "noise", "tt", [])
    write_log(tmp_path, "record", "tt_vpk_3.2", [50.0])
    result = run(tmp_path)
    assert result.returncode == 0
    assert "no analysis time in spec/noise/tt/run.log" in result.stdout
