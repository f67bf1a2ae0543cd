"""Subcircuits and their MiM capacitors and poly resistors, read from a SPICE netlist."""

import re


class NetlistError(ValueError):
    pass


def subckt_lines(text, name):
    """Instance lines of one subcircuit, continuations joined, lower case."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if not inside:
            if lower.startswith(".subckt ") and lower.split()[1] == name:
                inside = True
            continue
        if lower.startswith(".ends"):
            return lines
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + lower[1:].strip()
        else:
            lines.append(lower)
    raise NetlistError(f"no complete .subckt {name} in the netlist")


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def capacitors(lines):
    """(name, plus, minus, model, parameters) of every MiM capacitor instance."""
    found = []
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0].startswith("x") and tokens[3].startswith("sky130_fd_pr__cap_mim_m3"):
            found.append((tokens[0], tokens[1], tokens[2], tokens[3], parameters(tokens[4:])))
    return found


def area(capacitor):
    """W times L times mult of one capacitor, in um^2."""
    values = capacitor[4]
    try:
        return float(values["w"]) * float(values["l"]) * float(values.get("mult", 1))
    except (KeyError, ValueError):
        raise NetlistError(f"capacitor {capacitor[0]} without W, L or mult") from None


def resistors(lines):
    """Names of the kit's poly resistor instances."""
    return [line.split()[0] for line in lines
            if len(line.split()) >= 5 and re.match(r"sky130_fd_pr__res_\w*po", line.split()[4])]
