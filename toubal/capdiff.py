"""Capacitance difference of the mixer core's pairs."""

import argparse
import os
import pathlib
import re
import sys

CELL = "mixer_core"

# pairs in print order: figure stem, first net, second net
PAIRS = [
    ("cs", "csp", "csn"),
    ("in", "inp", "inn"),
    ("loi", "loip_g", "loin_g"),
    ("loq", "loqp_g", "loqn_g"),
    ("ifi", "ifip_c", "ifin_c"),
    ("ifq", "ifqp_c", "ifqn_c"),
]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?f?", re.IGNORECASE)


class NetlistError(Exception):
    """A missing or garbled extracted netlist, or a net that it lacks."""


def spice_value(token):
    """Return a SPICE number such as 2.1e-15, 2.1f or 2.1fF in farads."""
    match = VALUE.fullmatch(token)
    if not match:
        raise ValueError(token)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_subckt(path, cell=CELL):
    """Return the ports and the joined lines of one subcircuit of a netlist."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't read ({error.strerror or error})") from None

    # join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    # find the cell
    ports = None
    body = []
    for number, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
                ports = tokens[2:]
            continue
        if keyword == ".ends":
            return ports, body
        body.append((number, tokens))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def net_capacitance(path, cell=CELL):
    """Return each net's total capacitance in farads, summed over every capacitor on it."""
    ports, body = read_subckt(path, cell)
    totals = {port: 0.0 for port in ports}
    found = {port: False for port in ports}
    for number, tokens in body:
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) != 4:
            raise NetlistError(f"{path}:{number}: capacitor line is not 'name node node value'")
        name, first, second, value = tokens
        try:
            farads = spice_value(value)
        except ValueError:
            raise NetlistError(f"{path}:{number}: {name} has no value ('{value}')") from None
        if farads < 0:
            raise NetlistError(f"{path}:{number}: {name} is negative")
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
            found[net] = True
    return totals, found


def differences(path, cell=CELL):
    """Return each net's total and each pair's difference, first less second, in fF."""
    totals, found = net_capacitance(path, cell)
    for _stem, first, second in PAIRS:
        for net in (first, second):
            if net not in totals:
                raise NetlistError(f"{path}: net {net} is not in {cell}")
            if not found[net]:
                raise NetlistError(f"{path}: net {net} has no capacitor in {cell}")
    totals_ff = {net: value * 1e15 for net, value in totals.items()}
    pairs_ff = {stem: totals_ff[first] - totals_ff[second] for stem, first, second in PAIRS}
    return totals_ff, pairs_ff


def figures(path, cell=CELL):
    """Return the printed figures in order, each net's total, each difference and the largest."""
    totals, pairs = differences(path, cell)
    result = {}
    for _stem, first, second in PAIRS:
        result[f"c_{first}_ff"] = totals[first]
        result[f"c_{second}_ff"] = totals[second]
    for stem, _first, _second in PAIRS:
        result[f"diff_{stem}_ff"] = pairs[stem]
    result["diff_max_ff"] = max(abs(value) for value in pairs.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.capdiff")
    parser.add_argument("netlist", nargs="?", type=pathlib.Path,
                        help="extracted netlist, $SIGNOFF_NETLIST if not given")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args(argv)

    # read the extraction
    netlist = arguments.netlist
    if netlist is None:
        if not os.environ.get("SIGNOFF_NETLIST"):
            print("capdiff: FAILED, no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
            return 1
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    print(f"capdiff: reading {arguments.cell} from {netlist}")
    try:
        result = figures(netlist, arguments.cell)
    except NetlistError as error:
        print(f"capdiff: FAILED, {error}", file=sys.stderr)
        return 1

    # print every figure
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
