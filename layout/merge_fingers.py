# ----------------------------------------------------------------------
# merge_fingers.py   Join parallel fingers of an extracted netlist
# ----------------------------------------------------------------------
# Magic writes every finger as its own transistor, which makes a transient
# of the core about thirteen times slower. Fingers with the same nets, model
# and length are joined into one device with their widths, junction areas
# and perimeters summed and nf counting the fingers, as in the schematic.
# Magic also flattens a net n of instance x1 to x1_n; it is named x1.n again,
# so that the benches probe the same inner nets on the schematic and the
# layout. Every other line, the wiring capacitance included, is otherwise
# copied unchanged.

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(schematic, cell):
    """Lower-case names of the subcircuit instances in the cell's schematic."""
    names = set()
    inside = False
    for line in logical_lines(schematic):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX":
            names.add(fields[0].lower())
    return names


def renamer(prefixes):
    def rename(net):
        head, _, tail = net.partition("_")
        return f"{head}.{tail}" if tail and head.lower() in prefixes else net
    return rename


def merge(text, rename=lambda net: net):
    out = []
    groups = {}
    fingers = 0
    for number, line in enumerate(logical_lines(text), start=1):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            out.append(("line", line))
            continue
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            out.append(("line", " ".join(rename(field) if "=" not in field else field for field in fields)))
            continue

        name, model = fields[0], fields[5]
        drain, gate, source, body = (rename(net) for net in fields[1:5])
        params = {}
        for field in fields[6:]:
            if "=" not in field:
                raise NetlistError(f"line {number}: '{field}' has no value")
            key, text_value = field.split("=", 1)
            params[key.lower()] = value(text_value, f"line {number}")
        if "w" not in params or "l" not in params:
            raise NetlistError(f"line {number}: {name} has no w or l")
        if set(params) - set(SUMMED) - {"l", "nf"}:
            extra = sorted(set(params) - set(SUMMED) - {"l", "nf"})
            raise NetlistError(f"line {number}: {name} has parameters that cannot be joined: {', '.join(extra)}")

        # Drain and source are interchangeable, so key on the sorted pair.
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
            params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
        key = (model, drain, gate, source, body, round(params["l"], 6))
        fingers += int(params.get("nf", 1))
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, **{k: 0.0 for k in SUMMED}}
            out.append(("device", key))
        group = groups[key]
        group["nf"] += int(params.get("nf", 1))
        for k in SUMMED:
            group[k] += params.get(k, 0.0)

    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        model, drain, gate, source, body, length = item
        group = groups[item]
        lines.append(f"{group['name']} {drain} {gate} {source} {body} {model} "
                     f"w={group['w']:.6g} l={length:.6g} nf={group['nf']} "
                     f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(lines) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join the parallel fingers of Magic's extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, required=True, help="the cell's schematic, for its instance names")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        prefixes = instances(args.schematic.read_text(), args.cell)
        if not prefixes:
            raise NetlistError(f"no instances of {args.cell} in {args.schematic}")
        text, fingers, devices = merge(args.source.read_text(), renamer(prefixes))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: error: {args.source}: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers: error: {args.source}: no transistors", file=sys.stderr)
        return 1
    header = f"* Generated by layout/merge_fingers.py from {args.source.name}: {fingers} fingers joined into {devices} devices\n"
    args.target.write_text(header + text)
    print(f"{args.target}: {fingers} fingers joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
