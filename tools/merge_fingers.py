"""Merge the fingers of Magic's extraction into one device each, for simulation.

Magic writes every finger of a drawn transistor as a device of its own, and
the cal run at tt did not finish in its 30 min on that netlist. Fingers that
share gate, bulk, model, length and finger width and join the same two nets are
one device: they become one instance with their count as ng, their widths
summed and their junction areas and perimeters summed. Dummies with every
terminal on one net are dropped. Every other line, every capacitor and
resistor among them, is kept as it is.
"""
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def is_mos(line):
    fields = line.split()
    return len(fields) >= 6 and fields[0][0] in "Xx" and "mos" in fields[5]


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of a transistor line, or None for any other line."""
    if not is_mos(line):
        return None
    fields = line.split()
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        key, text = field.split("=", 1)
        params[key] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    if "ng" in params or "m" in params:
        raise NetlistError(f"a finger with ng or m: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The lines of an extracted subcircuit with its fingers merged."""
    out = []
    groups = {}
    slot = None
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        if drain == gate == source == bulk:
            continue
        if source < drain:
            drain, source = source, drain
            params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
        key = (model, drain, gate, source, bulk, params["l"], params["w"])
        if key not in groups:
            if slot is None:
                slot = len(out)
                out.append(None)
            groups[key] = {"name": name, "fingers": 0, **{k: 0.0 for k in ("w",) + JUNCTION}}
        group = groups[key]
        group["fingers"] += 1
        for k in ("w",) + JUNCTION:
            group[k] += value(params[k])
    devices = []
    for (model, drain, gate, source, bulk, length, _), group in groups.items():
        devices.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} w={spice(group['w'], 'u')} l={length} "
            f"ng={group['fingers']} ad={spice(group['ad'], 'p')} as={spice(group['as'], 'p')} "
            f"pd={spice(group['pd'], 'u')} ps={spice(group['ps'], 'u')}"
        )
    if slot is None:
        raise NetlistError("no transistor in the netlist")
    return out[:slot] + devices + out[slot + 1:]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tools.merge_fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* made by tools/merge_fingers.py from {source}: the fingers of each transistor merged\n"
    target.write_text(header + "\n".join(merged) + "\n")
    before = sum(map(is_mos, lines))
    after = sum(map(is_mos, merged))
    print(f"{target}: {before} fingers into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
