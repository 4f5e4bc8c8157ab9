"""Parallel fingers of the kit's MOS devices, joined into one instance for simulation.

An extracted layout gives every finger as its own device. Fingers that share all four nets,
length, width and finger count are one device of m copies: the kit's wrapper hands m to the
model as its multiplier, which scales every current, charge and noise source exactly. The
junction areas and perimeters of the copies are their mean, so their sum is kept.
"""

import argparse
import pathlib
import re
import sys

DEVICE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)((?:\s+\S+=\S+)*)\s*$",
                    re.I)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
GEOMETRY = ("as", "ad", "ps", "pd")
SIZE = ("w", "l", "ng")


class NetlistError(ValueError):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower() if found.group(2) else None]


class Finger:
    def __init__(self, line):
        found = DEVICE.match(line)
        if not found:
            raise NetlistError(f"not a kit MOS instance: {line}")
        self.name, drain, self.gate, source, self.bulk, self.model, rest = found.groups()
        self.params = dict(item.split("=", 1) for item in rest.split())
        self.geometry = {key: value(self.params.pop(key, "0")) for key in GEOMETRY}
        self.copies = value(self.params.pop("m", "1"))
        self.size = tuple(value(self.params.get(key, "1")) for key in SIZE)
        # drain and source in a fixed order, with their junctions
        if source.lower() < drain.lower():
            drain, source = source, drain
            geometry = self.geometry
            self.geometry = {"as": geometry["ad"], "ad": geometry["as"], "ps": geometry["pd"], "pd": geometry["ps"]}
        self.drain, self.source = drain, source

    def key(self):
        others = tuple(sorted((k.lower(), v) for k, v in self.params.items() if k.lower() not in SIZE))
        return (self.drain.lower(), self.gate.lower(), self.source.lower(), self.bulk.lower(), self.model.lower(),
                self.size, others)


def joined(fingers):
    first = fingers[0]
    count = len(fingers)
    params = " ".join(f"{key}={text}" for key, text in first.params.items())
    line = f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} {params}"
    if any(finger.geometry[key] for finger in fingers for key in GEOMETRY):
        line += "".join(f" {key}={sum(finger.geometry[key] for finger in fingers) / count:.9g}" for key in GEOMETRY)
    return line + f" m={count}"


def join_fingers(text):
    """The netlist with every group of parallel fingers in a subcircuit as one instance."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read; join them first")
    out = []
    groups = None
    order = []
    for line in lines:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if groups is not None:
                raise NetlistError(f"subcircuit inside a subcircuit: {stripped}")
            groups, order = {}, []
            out.append(line)
        elif lowered.startswith(".ends"):
            if groups is None:
                raise NetlistError(f".ends outside a subcircuit: {stripped}")
            for slot, key in order:
                if len(groups[key]) > 1:
                    out[slot] = joined(groups[key])
            out = [line for line in out if line is not None]
            groups = None
            out.append(line)
        elif groups is not None and DEVICE.match(stripped):
            finger = Finger(stripped)
            key = finger.key()
            if finger.copies != 1:
                out.append(line)
            elif key in groups:
                groups[key].append(finger)
                out.append(None)
            else:
                groups[key] = [finger]
                order.append((len(out), key))
                out.append(stripped)
        else:
            out.append(line)
    if groups is not None:
        raise NetlistError("the last subcircuit has no .ends")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="join the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text = join_fingers(pathlib.Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
