"""usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice

Magic writes every gate finger as a device. Fingers on the same nets join into the drawn
devices (FINGERS); a cell's sixteen source fingers become one device, as in the schematic,
since eight parallel devices left the static bench's DC sweep to gmin stepping. Dummies with
a shorted channel become one instance with m.
"""
import re
import sys
from collections import defaultdict

FINGERS = {("5u", "4u"): 16, ("2u", "0.5u"): 16, ("10u", "0.45u"): 2}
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


def merge(lines):
    groups = defaultdict(list)
    others = []
    for line in lines:
        if line[:1] in "Xx" and len(line.split()) > 6 and "=" in line:
            name, nets, model, params = parse(line)
            drain, gate, source, bulk = nets
            if source != bulk and (drain == bulk or drain > source):
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = (drain, gate, source, bulk, model, params["w"], params["l"], params.get("pre_layout", "0"))
            groups[key].append(params)
        else:
            others.append(line)

    devices = []
    for key, fingers in groups.items():
        drain, gate, source, bulk, model, width, length, pre_layout = key
        if drain == source:
            size = len(fingers)
            devices.append((key, fingers, 1, size))
            continue
        per_device = FINGERS.get((width, length))
        if per_device is None or len(fingers) % per_device:
            sys.exit(f"merge_fingers.py: {len(fingers)} fingers of {width}/{length} on {key[:4]} "
                     f"do not make whole drawn devices")
        for start in range(0, len(fingers), per_device):
            devices.append((key, fingers[start:start + per_device], per_device, 1))

    out = []
    for index, (key, fingers, count, multiplier) in enumerate(devices):
        drain, gate, source, bulk, model, width, length, pre_layout = key
        sums = {p: sum(value(f[p]) for f in fingers) / multiplier for p in SUMMED}
        total = value(width) * count * 1e6
        extra = f" m={multiplier}" if multiplier > 1 else ""
        out.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={total:.6g}u l={length} "
                   f"ng={count}{extra} " + " ".join(f"{p}={sums[p]:.6g}" for p in SUMMED)
                   + f" pre_layout={pre_layout}\n")
    ends = [i for i, line in enumerate(others) if line.lower().startswith(".ends")]
    cut = ends[0] if ends else len(others)
    return others[:cut] + out + others[cut:]


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    with open(target, "w") as handle:
        handle.writelines(merge(lines))


if __name__ == "__main__":
    main(*sys.argv[1:3])
