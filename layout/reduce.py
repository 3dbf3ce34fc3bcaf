#!/usr/bin/env python3
# Extracted netlist reduction
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "reduced"

MOSFET = re.compile(r"(^|_)[np]fet(_|$)", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


# Read a SPICE number, or keep the text of an expression
def value(text):
    match = NUMBER.match(text)
    if not match:
        return text.lower()
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIX[match.group(2).lower()]
    return number


def number_text(number):
    if number == int(number) and abs(number) < 1e15:
        return str(int(number))
    return format(number, ".12g")


class Transistor:
    def __init__(self, index, text):
        body = text.split("$")[0].split()
        self.index = index
        self.name = body[0]
        self.drain, self.gate, self.source, self.bulk = body[1:5]
        self.model = body[5]
        self.params = []
        for token in body[6:]:
            key, _, setting = token.partition("=")
            self.params.append((key.lower(), setting))

    def param(self, key, default=None):
        for name, setting in self.params:
            if name == key:
                return setting
        return default

    def multiplier(self):
        return value(self.param("m", "1"))

    def key(self):
        sizes = tuple(sorted((name, value(setting)) for name, setting in self.params
                             if name not in JUNCTION and name != "m"))
        return (self.model.lower(), self.gate, self.bulk, tuple(sorted((self.drain, self.source))), sizes)

    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk


# Split one logical line into an element, keeping continuation lines with it
def logical_lines(lines):
    group = []
    for line in lines:
        if line.startswith("+") and group:
            group.append(line)
            continue
        if group:
            yield group
        group = [line]
    if group:
        yield group


# Accept an instance of four nets and a MOSFET model
def is_transistor(text):
    body = text.split("$")[0].split()
    if len(body) < 6 or body[0][0].lower() not in "xm":
        return False
    return bool(MOSFET.search(body[5])) and all("=" not in token for token in body[1:6])


# Write one instance for a group of parallel fingers
def merge(fingers):
    first = fingers[0]
    total = sum(finger.multiplier() for finger in fingers)
    sums = dict.fromkeys(JUNCTION, 0.0)
    swaps = 0
    for finger in fingers:
        reversed_finger = finger.drain != finger.source and finger.drain == first.source
        swaps += reversed_finger
        for key in JUNCTION:
            source_key = SWAPPED[key] if reversed_finger else key
            sums[key] += finger.multiplier() * value(finger.param(source_key, "0"))

    params = []
    for name, setting in first.params:
        if name in JUNCTION:
            setting = number_text(sums[name] / total)
        if name not in ("m", "mult"):
            params.append(f"{name}={setting}")
    for name in JUNCTION:
        if first.param(name) is None and sums[name]:
            params.append(f"{name}={number_text(sums[name] / total)}")
    # The kit's mismatch divides by sqrt(l w mult), so mult keeps each finger's share
    params.append(f"m={number_text(total)}")
    params.append(f"mult={number_text(total)}")

    nets = f"{first.drain} {first.gate} {first.source} {first.bulk}"
    return f"{first.name} {nets} {first.model} {' '.join(params)}\n", swaps


# Reduce the elements between one .subckt and its .ends
def reduce_block(block, report):
    transistors = []
    for index, group in enumerate(block):
        text = " ".join(line.lstrip("+").strip() if number else line.strip()
                        for number, line in enumerate(group))
        if is_transistor(text):
            transistors.append(Transistor(index, text))

    output = {index: "".join(group) for index, group in enumerate(block)}
    groups = {}
    for device in transistors:
        if device.shorted():
            output[device.index] = ""
            report["dropped"].append(f"{device.name} ({device.drain})")
            continue
        groups.setdefault(device.key(), []).append(device)

    for fingers in groups.values():
        report["after"] += 1
        if len(fingers) == 1:
            continue
        line, swaps = merge(fingers)
        output[fingers[0].index] = line
        for finger in fingers[1:]:
            output[finger.index] = ""
        names = " ".join(finger.name for finger in fingers)
        report["merged"].append(f"{fingers[0].name} from {len(fingers)} fingers ({names}), {swaps} reversed")

    report["before"] += len(transistors)
    return [output[index] for index in range(len(block))]


# Reduce every subcircuit of a netlist
def reduce_netlist(text):
    report = {"before": 0, "after": 0, "merged": [], "dropped": []}
    lines = text.splitlines(keepends=True)
    output = []
    block = []
    inside = False
    for group in logical_lines(lines):
        word = group[0].strip().lower()
        if word.startswith(".subckt"):
            inside = True
            output.append("".join(group))
            block = []
            continue
        if word.startswith(".ends") and inside:
            output.extend(reduce_block(block, report))
            output.append("".join(group))
            block = []
            inside = False
            continue
        if inside:
            block.append(group)
        else:
            output.append("".join(group))
    if inside:
        output.extend(reduce_block(block, report))

    # Mark the file after its first line, which Magic writes as a title comment
    note = "* parallel fingers merged and shorted dummies dropped by layout/reduce.py\n"
    if output and output[0].startswith("*"):
        output.insert(1, note)
    else:
        output.insert(0, note)
    return "".join(output), report


def main(cells):
    if not cells:
        sys.exit("usage: layout/reduce.py CELL...")
    OUT.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = SOURCE / f"{cell}.spice"
        if not source.exists():
            sys.exit(f"reduce: {source} is missing; run signoff extract first")
        text, report = reduce_netlist(source.read_text())
        target = OUT / f"{cell}.spice"
        target.write_text(text)

        print(f"reduce: {cell}: {report['before']} transistors -> {report['after']}, "
              f"{len(report['merged'])} merged, {len(report['dropped'])} dropped")
        for line in report["merged"]:
            print(f"reduce: {cell}: merged {line}")
        for line in report["dropped"]:
            print(f"reduce: {cell}: dropped {line}")
        print(f"reduce: {cell} -> {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
