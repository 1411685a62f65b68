import argparse
import sys
from collections import defaultdict
from pathlib import Path

from rxmeas import MeasurementError
from rxmeas.files import read_text
from rxmeas.netlist import joined_lines, spice_number

AREAS = ("ad", "as", "pd", "ps")


def _parameters(name, fields):
    parameters = {}
    for field in fields:
        key, _, value = field.partition("=")
        if not value:
            raise MeasurementError(f"device {name}: parameter not read: {field}")
        parameters[key.lower()] = spice_number(value)
    return parameters


def _transistor(fields):
    """Terminals, model and parameters of a MOS line (X d g s b model w=.. l=.. ...), or None."""
    positional = [field for field in fields if "=" not in field]
    if not any("fet" in field.lower() for field in positional[1:]):
        return None
    if len(positional) != 6 or "fet" not in positional[5].lower():
        raise MeasurementError(f"transistor line not read: {' '.join(fields)}")
    name, drain, gate, source, body, model = positional
    parameters = _parameters(name, [field for field in fields if "=" in field])
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasurementError(f"device {name} has no {key}")
    copies, fingers = parameters.pop("m", 1), parameters.pop("nf", 1)
    if copies != int(copies) or fingers != int(fingers) or copies < 1 or fingers < 1:
        raise MeasurementError(f"device {name}: m={copies:g}, nf={fingers:g}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body, "model": model,
            "l": parameters["l"], "finger_width": parameters["w"] / fingers, "width": parameters["w"] * copies,
            "fingers": int(fingers * copies),
            "areas": {key: parameters.get(key, 0.0) * copies for key in AREAS}}


def merge_fingers(lines):
    """Lines of a flat extracted netlist with the parallel fingers of each transistor joined into
    one device of summed width and nf fingers. Fingers are parallel where model, gate, body,
    length and finger width agree and drain and source are the same two nets in either order.
    Each net's diffusion area and perimeter are summed over the fingers, so the junctions
    stay as drawn."""
    groups, out, places = defaultdict(list), [], {}
    for line in lines:
        fields = line.split()
        device = _transistor(fields) if fields and fields[0].lower().startswith("x") else None
        if device is None:
            out.append(line)
            continue
        key = (device["model"].lower(), device["gate"], device["body"],
               frozenset((device["drain"], device["source"])), round(device["l"], 9),
               round(device["finger_width"], 9))
        if key not in places:
            places[key] = len(out)
            out.append(None)
        groups[key].append(device)

    for key, devices in groups.items():
        first = devices[0]
        drain, source = first["drain"], first["source"]
        area, perimeter = defaultdict(float), defaultdict(float)
        for device in devices:
            area[device["drain"]] += device["areas"]["ad"]
            area[device["source"]] += device["areas"]["as"]
            perimeter[device["drain"]] += device["areas"]["pd"]
            perimeter[device["source"]] += device["areas"]["ps"]
        share = 0.5 if drain == source else 1.0
        values = {"ad": share * area[drain], "as": share * area[source],
                  "pd": share * perimeter[drain], "ps": share * perimeter[source]}
        out[places[key]] = (
            f"{first['name']} {drain} {first['gate']} {source} {first['body']} {first['model']}"
            f" w={sum(device['width'] for device in devices):.6g} l={first['l']:.6g}"
            f" nf={sum(device['fingers'] for device in devices)} "
            + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxmeas.merge")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        _, text = read_text(arguments.netlist)
        lines = joined_lines(text)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MeasurementError(f"{arguments.netlist}: no .subckt line")
        merged = merge_fingers(lines)
        Path(arguments.output).write_text(
            "* merged from " + Path(arguments.netlist).name + " by rxmeas.merge, parallel fingers joined\n"
            + "\n".join(merged) + "\n")
    except MeasurementError as error:
        print(f"rxmeas.merge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
