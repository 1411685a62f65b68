import re

from rxmeas import MeasurementError
from rxmeas.files import read_text


def joined_lines(text):
    """Lines of a SPICE netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Instances of one subcircuit of a SPICE netlist as (instance, nets, model) tuples."""
    devices = []
    for fields in subckt_statements(path, name):
        if fields[0][0].lower() in "xm":
            nets, model = _nets_and_model(path, fields)
            devices.append((fields[0], nets, model))
    if not devices:
        raise MeasurementError(f"{path}: subcircuit {name} holds no instances")
    return devices


def _nets_and_model(path, fields):
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise MeasurementError(f"{path}: instance {fields[0]} has no nets")
    return tuple(positional[:-1]), positional[-1]


def transistors(devices, model, gate, channel):
    """Instances of a model whose gate is on net gate and whose drain and source are the two
    nets of channel, in either order."""
    found = [instance for instance, nets, name in devices
             if name.lower() == model.lower() and len(nets) == 4
             and nets[1] == gate and {nets[0], nets[2]} == set(channel)]
    if not found:
        raise MeasurementError(f"no {model} with its gate on {gate} between {' and '.join(channel)}")
    return found


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value with its scale suffix (30f, 2meg, 1.5e-12); a unit after the suffix is ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt_statements(path, name):
    """Statements of one subcircuit as lists of fields, continuation lines joined."""
    path, text = read_text(path)
    lines = joined_lines(text)

    statements, inside, found = [], False, False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if found:
                raise MeasurementError(f"{path}: subcircuit {name} is defined twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            statements.append(fields)
    if inside:
        raise MeasurementError(f"{path}: subcircuit {name} has no .ends")
    if not found:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return statements


def instance(path, subckt, name):
    """Nets, model and parameters (name=value fields) of one instance of a subcircuit."""
    matches = [fields for fields in subckt_statements(path, subckt) if fields[0].lower() == name.lower()]
    if not matches:
        raise MeasurementError(f"{path}: no instance {name} in {subckt}")
    if len(matches) > 1:
        raise MeasurementError(f"{path}: instance {name} appears twice in {subckt}")
    fields = matches[0]
    if any(field == "=" or field.startswith("=") or field.endswith("=") for field in fields):
        raise MeasurementError(f"{path}: parameters of {name} are spaced around '=': {' '.join(fields)}")
    nets, model = _nets_and_model(path, fields)
    return nets, model, tuple(field for field in fields[1:] if "=" in field)


def capacitance_on(path, subckt, net):
    """Sum of the plain capacitors (C lines) of a subcircuit with a terminal on net."""
    total, count = 0.0, 0
    for fields in subckt_statements(path, subckt):
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) != 4:
            raise MeasurementError(f"{path}: capacitor line not read: {' '.join(fields)}")
        terminals = [terminal.lower() for terminal in fields[1:3]]
        if net.lower() not in terminals or terminals[0] == terminals[1]:
            continue
        try:
            total += spice_number(fields[3])
        except MeasurementError:
            raise MeasurementError(f"{path}: capacitor {fields[0]} has no plain value: {fields[3]}") from None
        count += 1
    if not count:
        raise MeasurementError(f"{path}: no capacitor on net {net} in {subckt}")
    return total
