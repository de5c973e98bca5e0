import argparse
import re
import sys

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"rolid_slack (setup|hold) (slow|fast) (\S+)")
SCENES = [(check, scene) for scene in ("slow", "fast") for check in ("setup", "hold")]
SEL_ARRIVAL = re.compile(r"rolid_sel_arrival slow (sel_[ab]\[\d+\]) (\S+)")
SEL_PORTS = [f"sel_{side}[{bit}]" for side in "ab" for bit in range(21)]


class LogError(Exception):
    pass


def route_violations(text):
    """Detailed-route violations at the end of routing plus antenna net violations."""
    if not ROUTE_DONE.search(text):
        raise LogError("route log: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise LogError("route log: no count of detailed-route violations")
    antenna = ANTENNA.findall(text)
    if not antenna:
        raise LogError("route log: no antenna check result")
    return int(counts[-1]), int(antenna[-1])


def slacks(text):
    """Worst slack in ns of each check and scene; every one must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if line.startswith("rolid_slack") and not match:
            raise LogError(f"timing log: unparsed line {line!r}")
        if not match:
            continue
        key = (match.group(1), match.group(2))
        if key in found:
            raise LogError(f"timing log: {key[0]} {key[1]} given twice")
        try:
            value = float(match.group(3))
        except ValueError:
            raise LogError(f"timing log: unparsed slack {match.group(3)!r}") from None
        if value != value or abs(value) > 1e3:
            raise LogError(f"timing log: slack {match.group(3)} of {key[0]} {key[1]}")
        found[key] = value
    missing = [f"{check} {scene}" for check, scene in SCENES if (check, scene) not in found]
    if missing:
        raise LogError("timing log: no slack for " + ", ".join(missing))
    return found


def sel_arrivals(text):
    """Latest arrival in ns of each sel port after the falling clk at the slow library; every
    one of the 42 ports must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = SEL_ARRIVAL.fullmatch(line.strip())
        if line.startswith("rolid_sel") and not match:
            raise LogError(f"timing log: unparsed line {line!r}")
        if not match:
            continue
        port = match.group(1)
        if port not in SEL_PORTS:
            raise LogError(f"timing log: arrival of an unknown port {port}")
        if port in found:
            raise LogError(f"timing log: arrival of {port} given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LogError(f"timing log: unparsed arrival {match.group(2)!r}") from None
        if value != value or abs(value) > 1e3:
            raise LogError(f"timing log: arrival {match.group(2)} of {port}")
        found[port] = value
    missing = [port for port in SEL_PORTS if port not in found]
    if missing:
        raise LogError("timing log: no arrival for " + ", ".join(missing))
    return found


def sel_means(arrivals):
    """Mean arrival in ns of the sel_a ports and of the sel_b ports."""
    a = [arrivals[f"sel_a[{bit}]"] for bit in range(21)]
    b = [arrivals[f"sel_b[{bit}]"] for bit in range(21)]
    return sum(a) / len(a), sum(b) / len(b)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="slack, violations and mean sel arrivals of the decoder's flow")
    parser.add_argument("--route", required=True, help="5_2_route.log")
    parser.add_argument("--sta", required=True, help="the timing script's log")
    args = parser.parse_args(argv)
    try:
        with open(args.route) as f:
            route, antenna = route_violations(f.read())
        with open(args.sta) as f:
            text = f.read()
        found = slacks(text)
        mean_a, mean_b = sel_means(sel_arrivals(text))
    except (OSError, LogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (check, scene), value in found.items():
        print(f"{check} slack at {scene}: {value:.4f} ns")
    print(f"route violations {route}, antenna net violations {antenna}")
    print(f"slack_ns = {min(found.values()):.4f}")
    print(f"violations = {route + antenna}")
    print(f"sel_a_mean_ns = {mean_a:.4f}")
    print(f"sel_b_mean_ns = {mean_b:.4f}")
    print(f"sel_ab_mean_ps = {(mean_a - mean_b) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
