"""Routing figures of the counter's ORFS run: detailed-route DRC plus antenna violations."""
import re
import sys

DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ValueError(f"no {what} count in the route log")
    return int(found[-1])


def route_violations(text):
    """(drc, antenna nets, antenna pins) as the route log last reports them."""
    return (last_count(DRC, text, "detailed-route DRC"),
            last_count(ANTENNA_NETS, text, "antenna net"),
            last_count(ANTENNA_PINS, text, "antenna pin"))


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: flow_report.py 5_2_route.log")
    with open(argv[1]) as handle:
        drc, nets, pins = route_violations(handle.read())
    print(f"flow: detailed-route DRC {drc}, antenna nets {nets}, antenna pins {pins}")
    print(f"violations = {drc + nets + pins}")


if __name__ == "__main__":
    main(sys.argv)
