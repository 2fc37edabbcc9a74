#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fold.py  merge extracted MOSFET fingers into one device each
# ------------------------------------------------------------------------------
import re
import sys

SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def number(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def logical_lines(text):
    """Join continuation lines; return (first line number, text) pairs."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def split_element(line, where):
    """Name, nodes, model and parameters of an X or M element."""
    tokens = line.split()
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: malformed parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{where}: too few nodes")
    return tokens[0], positional[:-1], positional[-1], parameters


def is_mosfet(line):
    first = line[:1].lower()
    if first == "m":
        return True
    if first != "x":
        return False
    positional = [token for token in line.split()[1:] if "=" not in token]
    return len(positional) == 5 and "fet" in positional[-1].lower()


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, name, nodes, model, parameters, where):
        if len(nodes) != 4:
            raise NetlistError(f"{where}: a MOSFET needs drain, gate, source and bulk")
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: {name} has no {key}")
        values = {key: number(value, where) for key, value in parameters.items()}
        multiplier = values.pop("m", 1.0)
        if multiplier <= 0 or values["w"] <= 0 or values["l"] <= 0:
            raise NetlistError(f"{where}: {name} has a size of zero or less")
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.sums = {key: multiplier * values.pop(key, 1.0 if key == "nf" else 0.0)
                     for key in SUMMED}
        self.given = [key for key in SUMMED if key in parameters]
        self.fixed = values

    # Fingers fold when these agree; drain and source may come in either order.
    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        fixed = tuple(sorted((key, f"{value:.9g}") for key, value in self.fixed.items()))
        return (self.model.lower(), ends, self.gate, self.bulk, fixed)

    def add(self, finger):
        swapped = finger.drain != self.drain
        for key in SUMMED:
            other = key
            if swapped and key in ("ad", "as", "pd", "ps"):
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
            self.sums[key] += finger.sums[other]
        self.given = [key for key in SUMMED if key in self.given or key in finger.given]

    def line(self):
        text = f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model}"
        for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
            if key == "l":
                text += f" l={self.fixed['l']:.10g}"
            elif key == "nf" or key in self.given:
                text += f" {key}={self.sums[key]:.10g}"
        for key, value in self.fixed.items():
            if key != "l":
                text += f" {key}={value:.10g}"
        return text


def fold(text):
    """Folded netlist text and counts (fingers, devices, other elements).

    A dummy, whose drain, gate and source are one net, carries no current and
    is dropped, as LVS drops it.
    """
    lines = logical_lines(text)
    output = []
    devices = {}
    fingers = 0
    others = 0
    depth = 0
    seen_subckt = False
    for line_number, line in lines:
        where = f"line {line_number}"
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            output.append(line)
            continue
        if lowered.startswith(".subckt"):
            if len(stripped.split()) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            depth += 1
            seen_subckt = True
            devices = {}
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if depth == 0:
                raise NetlistError(f"{where}: .ends without .subckt")
            depth -= 1
            output.append(line)
            continue
        if stripped.startswith("."):
            output.append(line)
            continue
        if not stripped[0].isalpha() or len(stripped.split()) < 3:
            raise NetlistError(f"{where}: not a netlist element: '{stripped[:40]}'")
        if stripped[0].lower() == "c":
            number(stripped.split()[3] if len(stripped.split()) > 3 else "", where)
        if is_mosfet(stripped):
            fingers += 1
            finger = Device(*split_element(stripped, where), where)
            if finger.drain == finger.gate == finger.source:
                continue
            key = finger.key()
            if key in devices:
                devices[key].add(finger)
            else:
                devices[key] = finger
                output.append(finger)
            continue
        others += 1
        output.append(line)
    if not seen_subckt:
        raise NetlistError("no .subckt in the netlist")
    if depth != 0:
        raise NetlistError(".subckt without .ends")
    folded = sum(1 for item in output if isinstance(item, Device))
    body = "\n".join(item.line() if isinstance(item, Device) else item for item in output)
    return body + "\n", fingers, folded, others


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: fold.py EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source, encoding="utf-8") as handle:
            text = handle.read()
        folded, fingers, devices, others = fold(text)
    except (OSError, UnicodeDecodeError) as error:
        print(f"fold.py: {source}: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"fold.py: {source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"fold.py: {source}: no MOSFET found", file=sys.stderr)
        return 1
    with open(target, "w", encoding="utf-8") as handle:
        handle.write(folded)
    print(f"{source}: {fingers} fingers folded into {devices} devices, "
          f"{others} other elements kept, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
