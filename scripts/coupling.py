#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DEFAULT_PAIRS = ["N1-N3", "CZ-N3", "N2-VREFB", "CX1-CX2"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class CouplingError(Exception):
    pass


def farads(text):
    found = VALUE.fullmatch(text)
    if not found:
        raise CouplingError(f"unreadable capacitance {text!r}")
    number, scale = found.groups()
    return float(number) * SCALE.get((scale or "").lower(), 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments dropped, each with the number it starts on."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def read_netlist(path):
    """Capacitors of the one scope that has them, and every node name that scope mentions."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such file")
    scope = ""
    control = False
    capacitors = defaultdict(list)
    nodes = defaultdict(set)
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if control or keyword == ".control":
            control = keyword != ".endc"
        elif keyword == ".subckt":
            if len(words) < 2:
                raise CouplingError(f"{path}:{number}: .subckt without a name")
            scope = words[1]
            nodes[scope].update(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            scope = ""
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise CouplingError(f"{path}:{number}: capacitor without two nodes and a value")
            value = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
            try:
                capacitors[scope].append((words[1], words[2], farads(value)))
            except CouplingError as e:
                raise CouplingError(f"{path}:{number}: {e}")
            nodes[scope].update(words[1:3])
        elif keyword[0] in "xmqdj":
            positional = [word for word in words[1:] if "=" not in word]
            nodes[scope].update(positional[:-1])  # the last is the model or subcircuit
        else:
            nodes[scope].update(words[1:3])

    scopes = [name for name in capacitors if capacitors[name]]
    if not scopes:
        raise CouplingError(f"{path}: no capacitor in the netlist")
    if len(scopes) > 1:
        raise CouplingError(f"{path}: capacitors in more than one subcircuit ({', '.join(scopes)})")
    return capacitors[scopes[0]], nodes[scopes[0]]


def on_net(node, net):
    # an rc extraction splits a net into pieces named NET__label1xt0 and so on
    node, net = node.casefold(), net.casefold()
    return node == net or node.startswith(net + "__")


def net_name(text):
    # the flat netlist writes a subcircuit's net x1/n as x1_n
    return text.replace("/", "_")


def parse_pair(text):
    for separator in (",", "-"):
        parts = text.split(separator)
        if len(parts) == 2 and all(parts):
            first, second = (net_name(part.strip()) for part in parts)
            if first.casefold() == second.casefold():
                raise CouplingError(f"pair {text} names one net twice")
            return first, second
    raise CouplingError(f"a pair is two nets as A-B or A,B, not {text!r}")


def coupling(capacitors, first, second):
    return sum(value for a, b, value in capacitors
               if (on_net(a, first) and on_net(b, second)) or (on_net(a, second) and on_net(b, first)))


def total(capacitors, net):
    return sum(value for a, b, value in capacitors if on_net(a, net) != on_net(b, net))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance between net pairs of an extracted netlist")
    parser.add_argument("netlist", help="extracted SPICE netlist, as signoff extract writes it")
    parser.add_argument("pairs", nargs="*", default=DEFAULT_PAIRS,
                        help=f"net pairs as A-B (default {' '.join(DEFAULT_PAIRS)})")
    args = parser.parse_args(argv)

    try:
        pairs = [parse_pair(text) for text in args.pairs]
        capacitors, nodes = read_netlist(args.netlist)
        for net in sorted({net for pair in pairs for net in pair}):
            if not any(on_net(node, net) for node in nodes):
                raise CouplingError(f"{args.netlist}: no net {net}")
    except (CouplingError, OSError, UnicodeDecodeError) as e:
        print(f"coupling: {e}", file=sys.stderr)
        return 1

    print(f"{'net A':<10} {'net B':<10} {'A-B fF':>10} {'A total fF':>11} {'B total fF':>11}")
    for first, second in pairs:
        print(f"{first:<10} {second:<10} {coupling(capacitors, first, second) * 1e15:10.3f} "
              f"{total(capacitors, first) * 1e15:11.3f} {total(capacitors, second) * 1e15:11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
