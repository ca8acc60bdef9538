"""Folds an extracted netlist for simulation: parallel unit devices become one instance.

Usage: python3 -m barley.netlist EXTRACTED.spice OUT.spice

Magic extracts every unit of a common-centroid array as its own device, and
ngspice then spends most of a run on them. Devices of one model and size that
share all their nets are one instance here, with m and mult equal to their
count, which is how the schematic writes them and how the kit's models scale
their mismatch. Shorted dummies (every terminal on one net) are dropped, and
every parasitic capacitor is kept as it was extracted.
"""

import sys
from collections import OrderedDict
from pathlib import Path

from .spectrum import RecordError

PREFIX = "sky130_fd_pr__"


def _parameters(fields, line):
    try:
        return OrderedDict(field.split("=", 1) for field in fields)
    except ValueError:
        raise RecordError(f"cannot read the parameters of: {line}") from None


def fold(text):
    """The netlist with its parallel devices folded; other lines as they were."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        fields = line.split()
        model = next((field for field in fields[1:] if field.startswith(PREFIX)), None)
        if not fields or fields[0][0] not in "Xx" or model is None:
            out.append(("line", line))
            continue
        at = fields.index(model)
        nets, parameters = fields[1:at], _parameters(fields[at + 1:], line)
        if "m" in parameters or "mult" in parameters:
            raise RecordError(f"an extracted device is already multiplied: {line}")
        if "fet" in model:
            if len(nets) != 4:
                raise RecordError(f"a transistor without four nets: {line}")
            if len(set(nets[:3])) == 1:
                continue
            key = (model, tuple(sorted((nets[0], nets[2]))), nets[1], nets[3], parameters["w"], parameters["l"])
        else:
            key = (model, tuple(nets), parameters.get("w"), parameters.get("l"))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(("device", key))
        groups[key].append((nets, parameters))

    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        members = groups[item]
        nets, parameters = members[0]
        count = len(members)
        if "fet" in item[0]:
            # one unit's share of the junctions, which Magic hands out unevenly
            share = {name: sum(float(p[a]) + float(p[b]) for _, p in members) / (2 * count)
                     for name, (a, b) in (("area", ("ad", "as")), ("perimeter", ("pd", "ps")))}
            for name in ("ad", "as"):
                parameters[name] = f"{share['area']:.6g}"
            for name in ("pd", "ps"):
                parameters[name] = f"{share['perimeter']:.6g}"
        text_parameters = " ".join(f"{name}={value}" for name, value in parameters.items())
        multiplied = f" m={count} mult={count}" if count > 1 else ""
        name = f"X{len(lines)}"
        lines.append(f"{name} {' '.join(nets)} {item[0]} {text_parameters}{multiplied}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source = Path(sys.argv[1])
    if not source.is_file():
        sys.exit(f"no extracted netlist at {source}")
    Path(sys.argv[2]).write_text(fold(source.read_text()))


if __name__ == "__main__":
    main()
