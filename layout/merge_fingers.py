"""usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice [SCHEMATIC.sp]

Magic writes every gate finger as a device. Fingers of one model and size on the same four
nets join into one device with ng set to their count, as the schematics draw them; a unary
cell's sixteen source fingers become one device, since eight parallel devices left the static
bench's DC sweep to gmin stepping. Dummies with a shorted channel become one instance with m.
Resistors, capacitors and wiring capacitors pass through as Magic wrote them. With the
schematic given, a joined device takes the name of the schematic's device of the same nets,
model and size, so that the benches' operating-point probes find it.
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


def schematic_names(path):
    """Names of the schematic's MOS devices by (nets with drain and source sorted, model, w, l)."""
    names = {}
    with open(path) as handle:
        for line in handle:
            if not is_mos(line):
                continue
            name, (drain, gate, source, bulk), model, params = parse(line)
            if "m" in params:
                continue
            key = (tuple(sorted((drain, source))), gate, bulk, model, value(params["w"]), value(params["l"]))
            names[key] = name
    return names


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
        drain, gate, source, bulk = nets
        if source != bulk and (drain == bulk or drain > source):
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, bulk, model, params["w"], params["l"], params.get("pre_layout", "0"))
        groups[key].append(params)

    out = []
    taken = set()
    for index, (key, fingers) in enumerate(groups.items()):
        drain, gate, source, bulk, model, width, length, pre_layout = key
        count, multiplier = (1, len(fingers)) if drain == source else (len(fingers), 1)
        sums = {p: sum(value(f[p]) for f in fingers) / multiplier for p in SUMMED}
        total = value(width) * count * 1e6
        extra = f" m={multiplier}" if multiplier > 1 else ""
        match = (tuple(sorted((drain, source))), gate, bulk, model, total * 1e-6, value(length))
        name = next((n for k, n in (names or {}).items()
                     if k[:4] == match[:4] and abs(k[4] - match[4]) < 1e-9 * match[4]
                     and abs(k[5] - match[5]) < 1e-12 and n not in taken), f"Xjoined{index}")
        taken.add(name)
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total:.6g}u l={length} "
                   f"ng={count}{extra} " + " ".join(f"{p}={sums[p]:.6g}" for p in SUMMED)
                   + f" pre_layout={pre_layout}\n")
    ends = [i for i, line in enumerate(others) if line.lower().startswith(".ends")]
    cut = ends[0] if ends else len(others)
    return others[:cut] + out + others[cut:]


def main(source, target, schematic=None):
    with open(source) as handle:
        lines = handle.readlines()
    names = schematic_names(schematic) if schematic else None
    with open(target, "w") as handle:
        handle.writelines(merge(lines, names))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[0])
    main(*sys.argv[1:])
