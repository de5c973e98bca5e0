"""usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice [SCHEMATIC.sp]

Magic writes every gate finger as a device. Fingers of one model and size on the same four
nets join into one device with ng set to their count, as the schematics draw them; a unary
cell's sixteen source fingers become one device, since eight parallel devices left the static
bench's DC sweep to gmin stepping. Dummies with a shorted channel become one instance with m.
Resistors, capacitors and wiring capacitors pass through as Magic wrote them.
Given the schematic, a joined device takes the name of the one schematic device of its model
and length on the same four nets, so that benches can probe it by name; others are named
Xjoined0, Xjoined1.., apart from the names Magic gives resistors and capacitors.

Magic leaves the body of a poly resistor as a net of its own that only wiring capacitors
touch, held by a 1e15 ohm resistor to ground. Such a net is joined to the block's vss, and
its wiring capacitors with it: left floating, it sent the whole-DAC benches' operating point
through gmin and source stepping.
"""
import re
import sys
from collections import defaultdict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.match(r"[-+0-9.eE]+", text).group(0)
    return float(number) * scale.get(text[len(number):len(number) + 1], 1.0)


def parse(line):
    words = line.split()
    name, drain, gate, source, bulk, model = words[:6]
    params = dict(word.split("=", 1) for word in words[6:])
    return name, [drain, gate, source, bulk], model, params


def is_mos(line):
    words = line.split()
    return line[:1] in "Xx" and len(words) > 6 and words[5] in MOS


def oriented(nets, params):
    """Drain and source in one order for devices that Magic may write either way round."""
    drain, gate, source, bulk = nets
    if source != bulk and (drain == bulk or drain > source):
        drain, source = source, drain
        if "ad" in params:
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
    return drain, gate, source, bulk


def schematic_names(lines):
    """Schematic device name for each (nets, model, length) that only one device has."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1].rstrip("\n") + " " + line[1:]
        else:
            joined.append(line)
    names = defaultdict(list)
    for line in joined:
        if is_mos(line):
            name, nets, model, params = parse(line)
            names[oriented(nets, params) + (model, params["l"])].append(name)
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(lines, names=None):
    groups = defaultdict(list)
    others = []
    for line in lines:
        if not is_mos(line):
            others.append(line)
            continue
        name, nets, model, params = parse(line)
        if "m" in params or "ng" in params and params["ng"] != "1":
            sys.exit(f"merge_fingers.py: {name} is not one finger ({line.strip()})")
        drain, gate, source, bulk = oriented(nets, params)
        key = (drain, gate, source, bulk, model, params["w"], params["l"], params.get("pre_layout", "0"))
        groups[key].append(params)

    named = defaultdict(int)
    for key in groups:
        named[(names or {}).get(key[:5] + key[6:7])] += 1
    out = []
    for index, (key, fingers) in enumerate(groups.items()):
        drain, gate, source, bulk, model, width, length, pre_layout = key
        name = (names or {}).get(key[:5] + key[6:7])
        label = name if name and named[name] == 1 else f"Xjoined{index}"
        count, multiplier = (1, len(fingers)) if drain == source else (len(fingers), 1)
        sums = {p: sum(value(f[p]) for f in fingers) / multiplier for p in SUMMED}
        total = value(width) * count * 1e6
        extra = f" m={multiplier}" if multiplier > 1 else ""
        out.append(f"{label} {drain} {gate} {source} {bulk} {model} w={total:.6g}u l={length} "
                   f"ng={count}{extra} " + " ".join(f"{p}={sums[p]:.6g}" for p in SUMMED)
                   + f" pre_layout={pre_layout}\n")
    ends = [i for i, line in enumerate(others) if line.lower().startswith(".ends")]
    cut = ends[0] if ends else len(others)
    return others[:cut] + out + others[cut:]


def ground_floating(lines, ground="vss"):
    """Wiring capacitors of nets that no device, port or other element touches go to ground."""
    touched, floating = set(), set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            touched.update(words[2:])
        elif words[0].startswith("Rfloat"):
            floating.add(words[1])
        elif words[0][:1] in "Xx":
            touched.update(w for w in words[1:] if "=" not in w)
        elif words[0][:1] != "C" and not words[0].startswith("."):
            touched.update(words[1:3])
    floating -= touched
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Rfloat") and words[1] in floating:
            continue
        if words and words[0][:1] == "C" and len(words) == 4 and floating & set(words[1:3]):
            a, b = (ground if w in floating else w for w in words[1:3])
            if a == b:
                continue
            line = f"{words[0]} {a} {b} {words[3]}\n"
        out.append(line)
    return out


def main(source, target, schematic=None):
    with open(source) as handle:
        lines = handle.readlines()
    names = None
    if schematic:
        with open(schematic) as handle:
            names = schematic_names(handle.readlines())
    with open(target, "w") as handle:
        handle.writelines(merge(ground_floating(lines), names))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[0])
    main(*sys.argv[1:])
