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


# loads on a net, through the levels of a hierarchy

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# gate charge of a rail step at ff_hot over the step, per um of width at L 0.15 um; a longer
# gate adds the thin oxide's capacitance over the extra length
GATE_FF_PER_UM = {"sky130_fd_pr__nfet_01v8": 0.95, "sky130_fd_pr__pfet_01v8": 0.70}
SHORTEST_UM = 0.15
OXIDE_FF_PER_UM2 = 8.3


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckts(text):
    """Every subcircuit's ports and instance lines, lower case; the first definition wins."""
    found = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is not None:
                current[-1] += " " + line[1:].strip()
            continue
        if line.startswith(".subckt "):
            name = line.split()[1]
            current = found.setdefault(name, [line]) if name not in found else None
            continue
        if line.startswith(".ends"):
            current = None
        elif current is not None:
            current.append(line)
    return {name: ([port for port in lines[0].split()[2:] if "=" not in port], lines[1:])
            for name, lines in found.items()}


def gate_ff(model, values, instance):
    try:
        width = float(values["w"]) * float(values.get("m", 1)) * float(values.get("mult", 1))
        length = round(float(values["l"]), 3)
    except (KeyError, ValueError):
        raise NetlistError(f"{instance} without W or L") from None
    per_um = GATE_FF_PER_UM.get(model)
    if per_um is None or length < SHORTEST_UM:
        raise NetlistError(f"{instance}: no gate capacitance for {model} at L {length} um")
    return width * (per_um + OXIDE_FF_PER_UM2 * (length - SHORTEST_UM))


def net_load_ff(cells, name, net, skip=()):
    """Capacitance on one net of subcircuit name, in fF: every capacitor that touches it
    (wiring to other nets included) and the gate of every transistor on it, at every level
    below. Anything else on the net has no estimate and is refused."""
    if name not in cells:
        raise NetlistError(f"no .subckt {name} in the netlist")
    net = net.lower()
    total = 0.0
    for line in cells[name][1]:
        tokens = line.split()
        if tokens[0] in skip:
            continue
        if tokens[0].startswith("c"):
            if net in tokens[1:3] and tokens[1] != tokens[2]:
                total += spice_value(tokens[3]) * 1e15
            continue
        pins = [token for token in tokens[1:] if "=" not in token]
        if net not in pins[:-1]:
            continue
        model, pins = pins[-1], pins[:-1]
        if not tokens[0].startswith("x"):
            raise NetlistError(f"{name}: {tokens[0]} on {net} has no load estimate")
        if re.match(r"sky130_fd_pr__[np]fet", model):
            if len(pins) != 4 or pins[1] != net or net in (pins[0], pins[2], pins[3]):
                raise NetlistError(f"{name}: {net} on a diffusion or body of {tokens[0]}")
            total += gate_ff(model, parameters(tokens), f"{name}.{tokens[0]}")
        elif model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{name}: {tokens[0]} ({model}) on {net} has no load estimate")
        else:
            ports = cells.get(model, ([], []))[0]
            if len(ports) != len(pins):
                raise NetlistError(f"{name}: {tokens[0]} has {len(pins)} pins, .subckt {model} "
                                   f"{len(ports)} ports")
            total += sum(net_load_ff(cells, model, port) for pin, port in zip(pins, ports) if pin == net)
    return total


def instance_ports(cells, name, instance):
    """The subcircuit of one instance in name, and the port each of its pins meets."""
    for line in cells[name][1]:
        tokens = line.split()
        if tokens[0] == instance.lower():
            pins = [token for token in tokens[1:] if "=" not in token]
            model, pins = pins[-1], pins[:-1]
            ports = cells.get(model, ([], []))[0]
            if len(ports) != len(pins):
                raise NetlistError(f"{name}: {instance} has {len(pins)} pins, .subckt {model} has "
                                   f"{len(ports)} ports")
            return model, dict(zip(pins, ports))
    raise NetlistError(f"no instance {instance} in {name}")
