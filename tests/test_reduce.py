# Extracted netlist reduction tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402

PASS = "sky130_fd_pr__pfet_g5v0d10v5"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# Four fingers of one pass device, two of them drawn the other way round, and a shorted dummy
EXTRACTED = f"""* pass, extracted by Magic
.subckt pass pz g vrect
X0 pz g vrect vrect {PASS} ad=2.4 pd=10.48 as=2.4 ps=10.48 w=10 l=0.5
X1 vrect g pz vrect {PASS} ad=4.8 pd=20.96 as=2.4 ps=10.48 w=10 l=0.5
X2 pz g vrect vrect {PASS} ad=2.4 pd=10.48 as=4.8 ps=20.96 w=10 l=0.5
X3 vrect g pz vrect {PASS} ad=2.4 pd=10.48 as=2.4 ps=10.48 w=10 l=0.5
X4 vrect vrect vrect vrect {PASS} ad=2.4 pd=10.48 as=0 ps=0 w=10 l=0.5
X5 pz g vrect vrect {PASS} ad=2.4 pd=10.48 as=2.4 ps=10.48 w=5 l=0.5
X6 pz gnd sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
Cw0 g pz 6.4e-15
Cw1 pz vrect 1.7e-14
.ends pass
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def field(line, key):
    return float(re.search(rf"\b{key}=([^ ]+)", line).group(1))


# Merge fingers, keeping their junction totals
def test_fingers_merged():
    text, report = reduce.reduce_netlist(EXTRACTED)
    merged = devices(text)
    print(text)
    assert report["before"] == 6 and report["after"] == 2
    assert set(merged) == {"X0", "X5", "X6"}
    assert field(merged["X0"], "m") == 4
    assert field(merged["X0"], "mult") == 4
    assert field(merged["X0"], "w") == 10 and field(merged["X0"], "l") == 0.5
    assert field(merged["X0"], "ad") == pytest.approx((2.4 + 2.4 + 2.4 + 2.4) / 4)
    assert field(merged["X0"], "as") == pytest.approx((2.4 + 4.8 + 4.8 + 2.4) / 4)
    assert field(merged["X0"], "pd") == pytest.approx(10.48)
    assert field(merged["X0"], "ps") == pytest.approx((10.48 + 20.96 + 20.96 + 10.48) / 4)
    assert " m=" not in merged["X5"]


# Keep every other line exactly
def test_other_lines_kept():
    text, report = reduce.reduce_netlist(EXTRACTED)
    kept = [line for line in EXTRACTED.splitlines() if not line.startswith("X")]
    reduced = [line for line in text.splitlines() if not line.startswith("X")]
    assert [line for line in reduced if "layout/reduce.py" not in line] == kept
    assert ".subckt pass pz g vrect" in text.splitlines()[2]
    assert report["dropped"] == ["X4 (vrect)"]


# Leave a netlist with nothing to merge unchanged
def test_nothing_to_merge():
    lines = [line for line in EXTRACTED.splitlines(keepends=True) if not line.startswith(("X1", "X2", "X3", "X4"))]
    text, report = reduce.reduce_netlist("".join(lines))
    assert [line for line in text.splitlines(keepends=True) if "layout/reduce.py" not in line] == lines
    assert report["merged"] == [] and report["dropped"] == []


# Check that ngspice multiplies a subcircuit instance by m
def test_ngspice_multiplies(tmp_path):
    if shutil.which("ngspice") is None or not MODELS.exists():
        pytest.fail("ngspice or the sky130A models are missing")
    text, _ = reduce.reduce_netlist(EXTRACTED)
    merged = devices(text)["X0"].split(maxsplit=5)[5]
    deck = [
        "* m check",
        f".lib {MODELS} tt",
        ".subckt fingers pz g vrect",
        *[line for line in EXTRACTED.splitlines() if line.startswith(("X0", "X1", "X2", "X3"))],
        ".ends fingers",
        "vrect vrect 0 2.6",
        "vg g 0 0",
        "vpz pz 0 2.0",
        "vfingers pz a 0",
        "vmerged pz b 0",
        "vsingle pz c 0",
        "xfingers a g vrect fingers",
        f"xmerged b g vrect vrect {merged}",
        f"xsingle c g vrect vrect {EXTRACTED.splitlines()[3].split(maxsplit=5)[5]}",
        ".control",
        "dc vpz 2.0 3.2 0.4",
        "print i(vfingers) i(vmerged) i(vsingle)",
        ".endc",
        ".end",
    ]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    print("running ngspice on the m check")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(result.stdout[-3000:])
    assert result.returncode == 0

    rows = re.findall(r"^\s*\d+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", result.stdout, re.M)
    assert len(rows) == 4
    for fingers, merged_current, single in ((float(a), float(b), float(c)) for a, b, c in rows):
        assert merged_current == pytest.approx(fingers, rel=1e-6)
        assert merged_current == pytest.approx(4 * single, rel=0.05)
