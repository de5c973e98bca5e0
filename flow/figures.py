import argparse
import re
import sys

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"rolid_slack (setup|hold) (slow|fast) (\S+)")
SCENES = [(check, scene) for scene in ("slow", "fast") for check in ("setup", "hold")]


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and violations of the decoder's flow")
    parser.add_argument("--route", required=True, help="5_2_route.log")
    parser.add_argument("--sta", required=True, help="the timing script's log")
    args = parser.parse_args(argv)
    try:
        with open(args.route) as f:
            route, antenna = route_violations(f.read())
        with open(args.sta) as f:
            found = slacks(f.read())
    except (OSError, LogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (check, scene), value in found.items():
        print(f"{check} slack at {scene}: {value:.4f} ns")
    print(f"route violations {route}, antenna net violations {antenna}")
    print(f"slack_ns = {min(found.values()):.4f}")
    print(f"violations = {route + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
