#!/usr/bin/env python3
"""Modulator follower and replica loops"""

import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

# Break points: the series gate resistor of each loop, driver net first
BREAKS = {
    "n": ("xn", "gn"),
    "p": ("xp", "gp"),
    "r": ("td", "tg"),
}

DECK = Template("""* Modulator follower and replica loops
.include $header
.include $netlist

* supplies and bias
vdd vdd 0 {vdd}
vrect vrect 0 {vrect}
iib ib 0 1u
ven en 0 {vdd}

* OTA outputs at their common mode
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}

xmod inp inn vrect vdd ib en 0 modulator

* Tian probes in series with the opened resistor bodies
vfn $vf_n dc 0 ac 0
ifn 0 $x_n dc 0 ac 0
vfp $vf_p dc 0 ac 0
ifp 0 $x_p dc 0 ac 0
vrp $vf_r dc 0 ac 0
irp 0 $x_r dc 0 ac 0

.control
set num_threads=1
save v(xmod.tg) v($x_n) i(vfn) v($x_p) i(vfp) v($x_r) i(vrp)
alter $body_n resistance=1e12
alter $body_p resistance=1e12
alter $body_r resistance=1e12
op
echo "triode gate: $$&v(xmod.tg) V"

* follower loop, mirror side
alter vfn acmag=1
ac dec 20 10 1e10
let vx1 = v($x_n)
let ix1 = i(vfn)
alter vfn acmag=0
alter ifn acmag=1
ac dec 20 10 1e10
let tn = -1/(1-1/(2*(ac1.ix1*v($x_n) - ac1.vx1*i(vfn)) + ac1.vx1 + i(vfn)))
let tn_db = db(tn)
let tn_ph = 180/pi*cph(tn)
meas ac fn when tn_db=0 fall=1
meas ac phn find tn_ph at=fn
let pmn = 180 + phn
alter ifn acmag=0

* follower loop, other side
alter vfp acmag=1
ac dec 20 10 1e10
let vx3 = v($x_p)
let ix3 = i(vfp)
alter vfp acmag=0
alter ifp acmag=1
ac dec 20 10 1e10
let tp = -1/(1-1/(2*(ac3.ix3*v($x_p) - ac3.vx3*i(vfp)) + ac3.vx3 + i(vfp)))
let tp_db = db(tp)
let tp_ph = 180/pi*cph(tp)
meas ac fp when tp_db=0 fall=1
meas ac php find tp_ph at=fp
let pmp = 180 + php
alter ifp acmag=0

* replica loop into the triode gates
alter vrp acmag=1
ac dec 20 1 1e9
let vx5 = v($x_r)
let ix5 = i(vrp)
alter vrp acmag=0
alter irp acmag=1
ac dec 20 1 1e9
let tr = -1/(1-1/(2*(ac5.ix5*v($x_r) - ac5.vx5*i(vrp)) + ac5.vx5 + i(vrp)))
let tr_db = db(tr)
let tr_ph = 180/pi*cph(tr)
meas ac fr when tr_db=0 fall=1
meas ac phr find tr_ph at=fr
let pmr = 180 + phr

* gather the three margins; vectors live in their own plots
let pmn = ac2.pmn
let pmp = ac4.pmp
let lown = ac2.tn_db[0]
let lowp = ac4.tp_db[0]
let lowr = tr_db[0]
echo "follower loop, mirror side: $$&pmn deg margin at $$&ac2.fn Hz, $$&lown dB at 10 Hz"
echo "follower loop, other side: $$&pmp deg margin at $$&ac4.fp Hz, $$&lowp dB at 10 Hz"
echo "replica loop: $$&pmr deg margin at $$&fr Hz, $$&lowr dB at 1 Hz"
let pm = pmn
if pmp < pm
  let pm = pmp
end
if pmr < pm
  let pm = pmr
end
echo "phase_margin_deg = $$&pm"
.endc
.end
""")


class BenchError(Exception):
    pass


# Read one subcircuit's instance lines, continuations joined
def subckt_lines(path, name):
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == name
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise BenchError(f"no subcircuit {name} in {path}")


# Find the poly resistor between two nets
# The schematic names the kit's res_high_po itself; Magic names a width
# variant, which wraps the same device as x0.
def break_point(lines, driver, load):
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 5 or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[4:] if "=" not in w), "").lower()
        match = re.fullmatch(r"sky130_fd_pr__res_high_po(_\d+p\d+)?", model)
        if not match or {words[1], words[2]} != {driver, load}:
            continue
        path = "xmod." + words[0].lower() + (".x0" if match.group(1) else "")
        found.append((path, words[1] == driver))
    if len(found) != 1:
        raise BenchError(f"{len(found)} poly resistors between {driver} and {load}, one expected")
    path, driver_first = found[0]

    # Keep the head on its own side and open the body next to the driver or the load
    if driver_first:
        return {"x": f"{path}.rb", "vf": f"{path}.rb xmod.{load}", "body": f"r.{path}.rbody"}
    return {"x": f"xmod.{driver}", "vf": f"xmod.{driver} {path}.rb", "body": f"r.{path}.rbody"}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Locate the three break points
    lines = subckt_lines(netlist, "modulator")
    fields = {"header": header, "netlist": netlist}
    for key, (driver, load) in BREAKS.items():
        probe = break_point(lines, driver, load)
        print(f"ssf_loop: break {key} at {probe['body']}")
        fields.update({f"x_{key}": probe["x"], f"vf_{key}": probe["vf"], f"body_{key}": probe["body"]})

    # Run the three loop analyses
    deck = folder / "ssf_loop.sp"
    deck.write_text(DECK.substitute(fields))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "ssf_loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "phase_margin_deg =" not in result.stdout:
        raise BenchError(f"ngspice failed (exit {result.returncode}), see {folder / 'ssf_loop.log'}")
    for line in result.stdout.splitlines():
        if "margin" in line or line.startswith("triode gate"):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError) as error:
        print(f"ssf_loop: {error}", file=sys.stderr)
        sys.exit(1)
