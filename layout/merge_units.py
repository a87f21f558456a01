#!/usr/bin/env python3
# Parallel unit transistors of a flat Magic extraction merged into one device each, as in the schematic,
# and dummies (every terminal on one net) dropped. With --lump FF, a coupling capacitor of less than FF
# femtofarads between two signal nets (neither vdd nor vss) becomes a capacitor of the same value from
# each of its nets to vss, and all capacitors from one net to vss are merged into one: the netlist keeps
# every net's capacitance (the lumped couplings count once at each end) with far fewer elements. Caps
# to vdd stay as drawn, because the supply moves in the psens and powerup benches.
#
#     python3 layout/merge_units.py [--lump 0.5] build/extracted/simrel_dac.spice build/extracted/simrel_dac_merged.spice
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
         "mil": 25.4e-6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def metres(value):
    return f"{value / 1e-6:.12g}u"


def square_metres(value):
    return f"{value / 1e-12:.12g}p"


class Device:
    """One X line: instance name, nodes, subcircuit name and parameters in their order."""

    def __init__(self, number, lines, text):
        tokens = text.split()
        first_param = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
        if first_param < 3:
            raise NetlistError(f"line {number}: an instance needs nodes and a subcircuit: {text!r}")
        self.name = tokens[0]
        self.nodes = tokens[1:first_param - 1]
        self.model = tokens[first_param - 1]
        self.params = []
        for token in tokens[first_param:]:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise NetlistError(f"line {number}: can't read the parameter {token!r}")
            self.params.append((key.lower(), value))
        self.number = number
        self.lines = lines
        self.values = {}
        if self.is_mos():
            self._read_sizes(text)

    def is_mos(self):
        return bool(MOS.match(self.model))

    def _read_sizes(self, text):
        if len(self.nodes) != 4:
            raise NetlistError(f"line {self.number}: a transistor needs four nodes: {text!r}")
        given = dict(self.params)
        for key in ("w", "l"):
            if key not in given:
                raise NetlistError(f"line {self.number}: a transistor without {key}: {text!r}")
        try:
            self.values = {key: spice_number(given[key]) for key in ("w", "l", *SUMMED) if key in given}
            fingers = float(given.get("ng", "1"))
        except ValueError as bad:
            raise NetlistError(f"line {self.number}: can't read the number {bad} in {text!r}") from None
        if fingers < 1 or fingers != int(fingers):
            raise NetlistError(f"line {self.number}: ng is not a whole number of fingers: {text!r}")
        if self.values["w"] <= 0 or self.values["l"] <= 0:
            raise NetlistError(f"line {self.number}: w and l must be positive: {text!r}")
        self.fingers = int(fingers)

    def is_dummy(self):
        return len(self.nodes) > 1 and len(set(self.nodes)) == 1

    def key(self):
        """Devices with equal keys are parallel copies of one another."""
        drain, gate, source, bulk = self.nodes
        others = tuple(sorted((k, v) for k, v in self.params if k not in ("w", "l", "ng", *SUMMED)))
        present = tuple(k for k in SUMMED if k in self.values)
        return (self.model.lower(), tuple(sorted((drain, source))), gate, bulk,
                round(self.values["l"] * 1e12), round(self.values["w"] / self.fingers * 1e12), present, others)

    def oriented(self, drain):
        """Junction sizes as seen with `drain` as the drain: ad and as trade places when flipped."""
        sizes = dict(self.values)
        if self.nodes[0] != drain:
            for near, far in (("ad", "as"), ("pd", "ps")):
                if near in sizes or far in sizes:
                    sizes[near], sizes[far] = self.values.get(far, 0.0), self.values.get(near, 0.0)
        return sizes


def merged_line(group):
    """One device standing for the group, under the first member's name and orientation."""
    head = group[0]
    totals = {key: 0.0 for key in ("w", *SUMMED) if key in head.values}
    for device in group:
        sizes = device.oriented(head.nodes[0])
        for key in totals:
            totals[key] += sizes[key]
    fingers = sum(device.fingers for device in group)
    words = [head.name, *head.nodes, head.model]
    for key, value in head.params:
        if key == "w":
            words += [f"w={metres(totals['w'])}", f"ng={fingers}"]
        elif key in ("ad", "as"):
            words.append(f"{key}={square_metres(totals[key])}")
        elif key in ("pd", "ps"):
            words.append(f"{key}={metres(totals[key])}")
        elif key != "ng":
            words.append(f"{key}={value}")
    return " ".join(words)


def logical_lines(raw):
    """(first line number, raw lines, joined text), with '+' continuations folded in."""
    found = []
    for number, line in enumerate(raw, 1):
        if line.startswith("+") and found and found[-1][2].strip() and not found[-1][2].startswith("*"):
            first, lines, text = found[-1]
            found[-1] = (first, lines + [line], text + " " + line[1:].strip())
        else:
            found.append((number, [line], line.strip()))
    return found


def merge(text, lump_below=None, ground="vss", supply="vdd"):
    """The merged netlist and a summary of what was done. lump_below (farads), if given, lumps the small
    couplings between signal nets (neither `supply` nor `ground`) to `ground`, a port of the cell."""
    entries = []          # raw lines kept, a Device, or "lumped" where the caps to ground are written
    groups = {}
    ports = set()
    to_ground = {}        # net -> capacitance to ground, in the order the nets first appear
    depth, ends, dropped, capacitors, capacitance, lumped = 0, 0, 0, 0, 0.0, 0
    for number, lines, line in logical_lines(text.split("\n")):
        word = line.split()[0].lower() if line else ""
        if not line or line.startswith("*"):
            entries.append(lines)
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number}: a continuation with nothing to continue")
        if word == ".subckt":
            depth += 1
            ports = set(line.split()[2:])
            if lump_below is not None and ground not in ports:
                raise NetlistError(f"line {number}: the cell has no port {ground} to lump capacitors to")
        elif word == ".ends":
            depth -= 1
            ends += 1
            if lump_below is not None:
                entries.append("lumped")
        if depth < 0 or depth > 1:
            raise NetlistError(f"line {number}: .subckt and .ends do not pair up")
        if word.startswith("."):
            entries.append(lines)
            continue
        if not word[0].isalpha():
            raise NetlistError(f"line {number}: not a SPICE element: {line!r}")
        if depth != 1:
            raise NetlistError(f"line {number}: an element outside the .subckt")
        if word[0] == "x":
            device = Device(number, lines, line)
            if device.is_dummy():
                dropped += 1
            elif device.is_mos():
                groups.setdefault(device.key(), []).append(device)
                entries.append(device)
            else:
                entries.append(lines)
            continue
        fields = line.split()
        if word[0] == "c":
            try:
                value = spice_number(fields[3])
            except (IndexError, ValueError):
                raise NetlistError(f"line {number}: can't read the capacitor {line!r}") from None
            capacitance += value
            capacitors += 1
            if lump_below is not None:
                one, other = fields[1], fields[2]
                if ground in (one, other) and one != other:
                    net = other if one == ground else one
                    to_ground[net] = to_ground.get(net, 0.0) + value
                    continue
                if value < lump_below and one != other and supply not in (one, other):
                    for net in (one, other):
                        to_ground[net] = to_ground.get(net, 0.0) + value
                    lumped += 1
                    continue
        elif len(fields) < 4:
            raise NetlistError(f"line {number}: too few fields: {line!r}")
        entries.append(lines)
    if depth != 0 or ends == 0:
        raise NetlistError("no complete .subckt ... .ends: the file is cut short")
    if lump_below is not None and ends != 1:
        raise NetlistError("--lump takes one flat cell, and this file has more")

    out, transistors, written, written_farads = [], 0, 0, 0.0
    for entry in entries:
        if isinstance(entry, str):
            for k, (net, value) in enumerate(to_ground.items()):
                out.append(f"Clump{k} {net} {ground} {value:.6g}")
                written += 1
                written_farads += value
            continue
        if not isinstance(entry, Device):
            for line in entry:
                fields = line.split()
                if fields and fields[0][0] in "cC":
                    written += 1
                    written_farads += spice_number(fields[3])
            out += entry
            continue
        group = groups[entry.key()]
        transistors += entry is group[0]
        if len(group) == 1:
            out += entry.lines
        elif entry is group[0]:
            out.append(merged_line(group))
    if out and out[0].startswith("*"):
        what = "parallel units merged into one device each, dummies dropped"
        if lump_below is not None:
            what += f", couplings under {lump_below * 1e15:g} fF between signal nets lumped to {ground}"
        out.insert(1, f"* {what} (layout/merge_units.py)")
    kept = sum(len(group) for group in groups.values())
    summary = f"{dropped} dummies dropped, {kept} transistors merged into {transistors}, "
    if lump_below is None:
        summary += f"{capacitors} capacitors ({capacitance * 1e15:.6g} fF) kept"
    else:
        summary += (f"{capacitors} capacitors ({capacitance * 1e15:.6g} fF) written as {written} "
                    f"({written_farads * 1e15:.6g} fF): {lumped} couplings under {lump_below * 1e15:g} fF "
                    f"lumped to {ground} at both ends, and each net's capacitors to {ground} merged")
    return "\n".join(out), summary


def main(argv):
    args = argv[1:]
    lump_below = None
    if args[:1] == ["--lump"]:
        try:
            lump_below = float(args[1]) * 1e-15
        except (IndexError, ValueError):
            lump_below = -1.0
        args = args[2:]
        if not lump_below > 0:
            print("merge_units: --lump takes a positive number of femtofarads", file=sys.stderr)
            return 2
    if len(args) != 2:
        print("usage: merge_units.py [--lump FF] EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(args[0]) as handle:
            text = handle.read()
        merged, summary = merge(text, lump_below)
    except (OSError, NetlistError) as error:
        print(f"merge_units: {args[0]}: {error}", file=sys.stderr)
        return 1
    with open(args[1], "w") as handle:
        handle.write(merged)
    print(f"merge_units: {args[0]}: {summary} -> {args[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
