#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lump.py  folded netlist with lumped switch terminal resistances
# ------------------------------------------------------------------------------
import copy
import os
import sys

# One BLAS thread: the nets are small, and the threaded solve took ten times
# the CPU on the shared machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

import fold  # noqa: E402
from fold import NetlistError  # noqa: E402

ROLES = ("d", "g", "s")


# ------------------------------------------------------------------------------
# Resistance extraction
# ------------------------------------------------------------------------------

def net_of(node):
    """Magic names the pieces of net n as n__label..., and the port piece n."""
    return node.split("__", 1)[0]


class Network:
    def __init__(self, text):
        self.resistors = []
        self.fingers = []
        self.ports = None
        depth = 0
        for line_number, line in fold.logical_lines(text):
            where = f"line {line_number}"
            stripped = line.strip()
            lowered = stripped.lower()
            if not stripped or stripped.startswith("*"):
                continue
            if lowered.startswith(".subckt"):
                if self.ports is not None:
                    raise NetlistError(f"{where}: more than one .subckt")
                depth += 1
                self.ports = stripped.split()[2:]
                continue
            if lowered.startswith(".ends"):
                depth -= 1
                continue
            if stripped.startswith("."):
                continue
            if not stripped[0].isalpha() or len(stripped.split()) < 3:
                raise NetlistError(f"{where}: not a netlist element: '{stripped[:40]}'")
            if lowered[0] == "r":
                tokens = stripped.split()
                if len(tokens) < 4:
                    raise NetlistError(f"{where}: resistor without a value")
                value = fold.number(tokens[3], where)
                if value <= 0:
                    raise NetlistError(f"{where}: resistor of {value} ohm")
                self.resistors.append((tokens[1], tokens[2], value))
            elif fold.is_mosfet(stripped):
                finger = fold.Device(*fold.split_element(stripped, where), where)
                if not finger.drain == finger.gate == finger.source:
                    self.fingers.append(finger)
        if self.ports is None:
            raise NetlistError("no .subckt in the resistance extraction")
        if depth != 0:
            raise NetlistError(".subckt without .ends in the resistance extraction")
        if not self.resistors:
            raise NetlistError("the resistance extraction holds no resistor")
        if not self.fingers:
            raise NetlistError("the resistance extraction holds no MOSFET")
        self.neighbours = {}
        for first, second, _ in self.resistors:
            self.neighbours.setdefault(first, []).append(second)
            self.neighbours.setdefault(second, []).append(first)

    def resistance(self, pieces, port):
        """Resistance from the pieces, joined, to the port node."""
        pieces = set(pieces)
        if port in pieces:
            return 0.0

        # nodes reachable from the port
        reached = {port}
        frontier = [port]
        while frontier:
            node = frontier.pop()
            for other in self.neighbours.get(node, ()):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        stranded = sorted(pieces - reached)
        if stranded:
            raise NetlistError(f"no resistive path from {stranded[0]} to {port}")

        # nodal solve, pieces as one node, port as ground
        index = {}
        for node in sorted(reached - pieces - {port}):
            index[node] = len(index) + 1
        for node in pieces:
            index[node] = 0
        size = len(index) - len(pieces) + 1
        conductance = numpy.zeros((size, size))
        for first, second, value in self.resistors:
            if first not in reached:
                continue
            ends = [index.get(first), index.get(second)]
            for one, other in (ends, ends[::-1]):
                if one is not None:
                    conductance[one, one] += 1 / value
                    if other is not None:
                        conductance[one, other] -= 1 / value
        current = numpy.zeros(size)
        current[0] = 1.0
        return float(numpy.linalg.solve(conductance, current)[0])


# ------------------------------------------------------------------------------
# Lumping
# ------------------------------------------------------------------------------

def lump(capacitive, resistive):
    """Lumped netlist text and the resistances as {device: {role: ohm}}."""
    folded, _, _, _ = fold.fold(capacitive)
    network = Network(resistive)

    # fingers of the resistance extraction, grouped as fold groups them
    groups = {}
    for finger in network.fingers:
        key = copy.copy(finger)
        key.drain, key.gate = net_of(finger.drain), net_of(finger.gate)
        key.source, key.bulk = net_of(finger.source), net_of(finger.bulk)
        groups.setdefault(key.key(), []).append(finger)

    # folded devices of the capacitance-only extraction
    lines = folded.splitlines()
    used = {token for line in lines for token in line.split()}
    resistances = {}
    output = []
    ports = None
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            ports = stripped.split()[2:]
            if ports != network.ports:
                raise NetlistError("the two extractions have different ports")
        if not stripped or stripped[0] in "*." or not fold.is_mosfet(stripped):
            output.append(line)
            continue
        device = fold.Device(*fold.split_element(stripped, "folded"), "folded")
        fingers = groups.pop(device.key(), None)
        if not fingers:
            raise NetlistError(f"{device.name} has no fingers in the resistance extraction")
        if len(fingers) != round(device.sums["nf"]):
            raise NetlistError(f"{device.name} has {round(device.sums['nf'])} fingers, "
                               f"the resistance extraction {len(fingers)}")
        nets = {"d": device.drain, "g": device.gate, "s": device.source}
        values = {}
        for role, net in nets.items():
            pieces = [node for finger in fingers
                      for node in (finger.drain, finger.gate, finger.source)
                      if net_of(node) == net]
            values[role] = network.resistance(pieces, net)
        resistances[device.name] = values

        inner = {}
        for role, net in nets.items():
            if values[role] == 0:
                inner[role] = net
                continue
            inner[role] = f"{device.name}_{role}"
            if inner[role] in used:
                raise NetlistError(f"node {inner[role]} already exists")
        device.drain, device.gate, device.source = inner["d"], inner["g"], inner["s"]
        output.append(device.line())
        for role in ROLES:
            if inner[role] != nets[role]:
                output.append(f"R{device.name}_{role} {nets[role]} {inner[role]} "
                              f"{values[role]:.6g}")
    if groups:
        raise NetlistError("fingers of the resistance extraction match no folded device")
    if not resistances:
        raise NetlistError("no MOSFET in the capacitance-only extraction")
    return "\n".join(output) + "\n", resistances


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        print("usage: lump.py EXTRACTED.spice EXTRACTED_RC.spice LUMPED.spice", file=sys.stderr)
        return 2
    capacitive, resistive, target = argv[1:]
    try:
        texts = []
        for source in (capacitive, resistive):
            with open(source, encoding="utf-8") as handle:
                texts.append(handle.read())
        text, resistances = lump(*texts)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"lump.py: {error}", file=sys.stderr)
        return 1
    with open(target, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"{'device':<8} {'drain':>10} {'gate':>10} {'source':>10}")
    for name, values in resistances.items():
        print(f"{name:<8} {values['d']:>10.3f} {values['g']:>10.3f} {values['s']:>10.3f}")
    print(f"{len(resistances)} devices lumped, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
