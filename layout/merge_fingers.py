#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist back into one instance each."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.netlist import logical_lines  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError("not a number: %r" % text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def number(amount, unit):
    return "%.6g%s" % (amount / SCALES[unit], unit)


class Mos:
    def __init__(self, line, number_in_file):
        words = line.split()
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) != 5:
            raise NetlistError("line %d: a MOS needs four nets and a model" % number_in_file)
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = nodes
        self.params = []
        for word in words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                self.params.append((key.lower(), text))
        values = dict(self.params)
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError("line %d: %s has no %s" % (number_in_file, self.name, key))
        self.values = {key: value(text) for key, text in self.params
                       if key in ("w", "l", "as", "ad", "ps", "pd", "ng", "m")}
        if self.values.get("m", 1.0) != 1.0:
            raise NetlistError("line %d: %s has m, which this merge does not handle"
                               % (number_in_file, self.name))

    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, self.gate, self.bulk, ends, round(self.values["l"] * 1e9, 3))


def merge(group):
    first = group[0]
    totals = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    fingers = 0
    for mos in group:
        same_way = mos.drain == first.drain
        fingers += int(round(mos.values.get("ng", 1.0)))
        totals["w"] += mos.values["w"]
        # A finger drawn the other way round brings its source junction to our drain
        for ours, theirs in (("as", "as"), ("ad", "ad"), ("ps", "ps"), ("pd", "pd")):
            if not same_way:
                theirs = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[ours]
            totals[ours] += mos.values.get(theirs, 0.0)
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    words += ["w=" + number(totals["w"], "u"), "l=" + number(first.values["l"], "u"),
              "ng=%d" % fingers]
    words += ["%s=%s" % (key, number(totals[key], "p" if key in ("as", "ad") else "u"))
              for key in ("as", "ad", "ps", "pd")]
    kept = [(k, t) for k, t in first.params if k not in ("w", "l", "ng", "as", "ad", "ps", "pd")]
    words += ["%s=%s" % item for item in kept]
    return " ".join(words)


def merge_netlist(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    output = []
    groups = {}
    for index, line in enumerate(lines, start=1):
        words = line.split()
        is_mos = (words and words[0][:1].lower() in "xm"
                  and any(w in MOS_MODELS for w in words[1:] if "=" not in w))
        if not is_mos:
            output.append(line)
            continue
        mos = Mos(line, index)
        key = mos.key()
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(mos)

    merged = [merge(groups[item]) if isinstance(item, tuple) else item for item in output]
    fingers = sum(len(group) for group in groups.values())
    return "\n".join(merged) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("-o", "--output", required=True, help="merged netlist")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, fingers, devices = merge_netlist(text)
    except (OSError, NetlistError) as error:
        print("merge_fingers: %s: %s" % (args.netlist, error), file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    print("merge_fingers: %d MOS fingers merged into %d devices" % (fingers, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
