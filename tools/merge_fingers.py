"""Merge the fingers of a flat Magic extraction into m copies of the drawn finger."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# areas in square micrometres (written p) and perimeters in micrometres, as Magic writes them
UNITS = {"ad": (1e-12, "p"), "as": (1e-12, "p"), "pd": (1e-6, "u"), "ps": (1e-6, "u")}

# Magic's flat extraction holds only these elements besides the kit's MOS calls
OTHER_ELEMENTS = "RCLKDQX"


class Finger:
    def __init__(self, where, tokens, originals):
        self.where, self.originals = where, originals
        self.name = tokens[0]
        self.drain, self.gate, self.source, self.bulk = tokens[1:5]
        self.model = tokens[5]
        self.parameters = {}
        for token in tokens[6:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value:
                raise SystemExit(f"{where}: {token!r} is no name=value parameter")
            key = key.lower()
            if key in self.parameters:
                raise SystemExit(f"{where}: {key} is given twice")
            self.parameters[key] = value
        missing = [key for key in ("w", "l", *JUNCTION) if key not in self.parameters]
        if missing:
            raise SystemExit(f"{where}: {self.name} has no {', '.join(missing)}")
        self.values = {key: number(self.parameters[key], where) for key in ("w", "l", *JUNCTION)}
        self.count = number(self.parameters.get("m", "1"), where)
        if self.count <= 0 or self.count != int(self.count):
            raise SystemExit(f"{where}: m={self.parameters['m']} is no whole number of copies")

    def key(self):
        others = tuple(sorted((key, value.lower()) for key, value in self.parameters.items() if key not in ("w", "l", "m", *JUNCTION)))
        ends = tuple(sorted((self.drain.lower(), self.source.lower())))
        return (self.model.lower(), round(self.values["w"], 15), round(self.values["l"], 15),
                self.gate.lower(), self.bulk.lower(), ends, others)

    def junctions(self, drain):
        """ad, as, pd and ps seen from the drain net given, so that a finger written the other way round adds to its own side."""
        if self.drain.lower() == drain.lower():
            return dict((key, self.values[key]) for key in JUNCTION)
        return dict((key, self.values[JUNCTION[key]]) for key in JUNCTION)


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise SystemExit(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(lines, path):
    """Each statement with its physical lines, continuations joined."""
    statements = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not statements or not statements[-1][1].strip() or statements[-1][1].lstrip().startswith("*"):
                raise SystemExit(f"{path}:{index}: a continuation line with nothing to continue")
            where, text, originals = statements[-1]
            statements[-1] = (where, f"{text} {line[1:].strip()}", originals + [line])
        else:
            statements.append((f"{path}:{index}", line, [line]))
    return statements


def is_mos(tokens):
    return tokens[0][:1] in "Xx" and any(MOS_MODEL.fullmatch(token) for token in tokens[1:] if "=" not in token)


def merged_line(fingers):
    first = fingers[0]
    copies = sum(finger.count for finger in fingers)
    sums = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        for key, value in finger.junctions(first.drain).items():
            sums[key] += value * finger.count
    parameters = dict(first.parameters)
    for key, (unit, suffix) in UNITS.items():
        parameters[key] = f"{sums[key] / copies / unit:.6g}{suffix}"
    parameters["m"] = f"{copies:g}"
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(words + [f"{key}={value}" for key, value in parameters.items()])


def merge(text, path="netlist"):
    """The merged netlist, the number of MOS calls read and the number written."""
    statements = logical_lines(text.splitlines(), path)
    groups, output = {}, []
    depth, circuits = 0, 0
    for where, line, originals in statements:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            output.append(originals)
            continue
        if tokens[0].startswith("."):
            card = tokens[0].lower()
            if card == ".subckt":
                depth, circuits = depth + 1, circuits + 1
            elif card == ".ends":
                depth -= 1
                if depth < 0:
                    raise SystemExit(f"{where}: .ends with no .subckt")
            output.append(originals)
            continue
        if is_mos(tokens):
            if len(tokens) < 6 or not MOS_MODEL.fullmatch(tokens[5]):
                raise SystemExit(f"{where}: a MOS call needs drain, gate, source and bulk before its model: {line.strip()}")
            finger = Finger(where, tokens, originals)
            key = (circuits, finger.key())
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(finger)
            continue
        if tokens[0][0] not in OTHER_ELEMENTS + OTHER_ELEMENTS.lower() or len(tokens) < 3:
            raise SystemExit(f"{where}: cannot read {line.strip()!r}")
        output.append(originals)

    if circuits == 0 or depth != 0:
        raise SystemExit(f"{path}: no complete .subckt")
    if not groups:
        raise SystemExit(f"{path}: no MOS device of the kit")

    lines = []
    for entry in output:
        if isinstance(entry, tuple):
            fingers = groups[entry]
            if len(fingers) == 1:
                lines.extend(fingers[0].originals)
            else:
                lines.append(merged_line(fingers))
        else:
            lines.extend(entry)
    fingers = sum(len(group) for group in groups.values())
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat extraction, one MOS call a finger")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"{args.netlist}: no such file")
    text, fingers, devices = merge(args.netlist.read_text(), str(args.netlist))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {fingers} MOS fingers written as {devices} devices")


if __name__ == "__main__":
    sys.exit(main())
