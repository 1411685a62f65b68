from rxmeas import MeasurementError
from rxmeas.files import read_text


def read_subckt(path, name):
    """Instances of one subcircuit of a SPICE netlist as (instance, nets, model) tuples."""
    path, text = read_text(path)

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, inside = [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if inside or devices:
                raise MeasurementError(f"{path}: subcircuit {name} is defined twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            if not devices:
                raise MeasurementError(f"{path}: subcircuit {name} holds no instances")
        elif inside and keyword[0] in "xm":
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise MeasurementError(f"{path}: instance {fields[0]} has no nets")
            devices.append((fields[0], tuple(positional[:-1]), positional[-1]))
    if inside:
        raise MeasurementError(f"{path}: subcircuit {name} has no .ends")
    if not devices:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return devices


def transistors(devices, model, gate, channel):
    """Instances of a model whose gate is on net gate and whose drain and source are the two
    nets of channel, in either order."""
    found = [instance for instance, nets, name in devices
             if name.lower() == model.lower() and len(nets) == 4
             and nets[1] == gate and {nets[0], nets[2]} == set(channel)]
    if not found:
        raise MeasurementError(f"no {model} with its gate on {gate} between {' and '.join(channel)}")
    return found
