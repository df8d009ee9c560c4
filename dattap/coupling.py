import argparse
import os
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number in farads: 1.5f, 1.5fF, 2e-15 or 0.3p."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?",
                         text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    number, scale = match.groups()
    return float(number) * SCALE.get(scale, 1.0)


def lines(text):
    """Logical lines of a SPICE netlist, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    body, ports = None, None
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            body, ports = [], [w.lower() for w in words[2:]]
        elif head == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise NetlistError(f"no complete .subckt {name}")


def couplings(body):
    """Capacitance between every pair of nets, in farads, either order."""
    found = {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        a, b = words[1].lower(), words[2].lower()
        size = value(words[3])
        key = frozenset((a, b))
        found[key] = found.get(key, 0.0) + size
    return found


def nets(body):
    seen = set()
    for line in body:
        words = line.split()
        if words[0].lower().startswith(("x", "m", "c", "r", "d")):
            seen.update(w.lower() for w in words[1:] if "=" not in w)
    return seen


def one_net(names, pattern):
    matching = sorted(n for n in names if re.fullmatch(pattern, n))
    if len(matching) != 1:
        raise NetlistError(f"{len(matching)} nets match '{pattern}', expected exactly one: {matching[:5]}")
    return matching[0]


def measure(text, cell="dattap", gate="taxel", plate="plate"):
    ports, body = subcircuit(text, cell)
    for port in (gate, plate):
        if port not in ports:
            raise NetlistError(f"{cell} has no port {port}")
    names = nets(body) | set(ports)
    found = couplings(body)
    spike = one_net(names, r"spike")
    spike_b = one_net(names, r"(?:.*_)?spike_b")
    return {
        "spike_gate_ff": 1e15 * found.get(frozenset((spike, gate)), 0.0),
        "spike_b_gate_ff": 1e15 * found.get(frozenset((spike_b, gate)), 0.0),
        "gate_total_ff": 1e15 * sum(c for pair, c in found.items() if gate in pair),
        "spike_plate_ff": 1e15 * found.get(frozenset((spike, plate)), 0.0),
        "spike_b_plate_ff": 1e15 * found.get(frozenset((spike_b, plate)), 0.0),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dattap.coupling",
        description="Print the extracted capacitance from SPIKE and its inverse to the gate and plate nets.")
    parser.add_argument("netlist", nargs="?", help="default: $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            figures = measure(handle.read())
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
