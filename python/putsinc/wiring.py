"""Wiring capacitance of nets in an extracted netlist"""

import sys

from putsinc.fingers import join_lines, value


def net_capacitance(text):
    """Total of the extracted C elements on each net, in farads"""
    totals = {}
    for line in join_lines(text):
        fields = line.split()
        if len(fields) < 4 or not line[:1].upper() == "C":
            continue
        farads = value(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python -m putsinc.wiring NETLIST NET...")
    with open(argv[0]) as handle:
        totals = net_capacitance(handle.read())
    for net in argv[1:]:
        if net not in totals:
            sys.exit(f"wiring: {argv[0]} has no capacitor on {net}")
        print(f"{net}_wiring_ff = {totals[net] * 1e15:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
