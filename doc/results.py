import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
DECIMALS = {"dB": 2, "dBm": 2, "mW": 2, "us": 2, "ps": 1, "fF": 1, "deg": 1, "mV": 1, "": 2}
PREFIXES = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, "")]
CORE_CELLS = ("rx_core", "rx_frontend", "rx_top")


class ResultsError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def load_config(root, path):
    # included files come first, so the specification's corners and rows lead
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, rows, benches = [], [], {}
    for include in includes:
        child = load_config(root, root / include)
        corners += child["corners"]
        rows += child["rows"]
        benches.update(child["benches"])

    corners += [corner["name"] for corner in config.get("corner", [])]
    origin = "specification" if path.name.endswith(".limits.toml") else "project"
    rows += [dict(row, origin=origin) for row in config.get("spec", [])]
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    return {"corners": corners, "rows": rows, "benches": benches}


def read_values(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: first line is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise ResultsError(f"{path}: holds no values")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields for {len(HEADER)}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise ResultsError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(value) or not row or not where or not netlist:
            raise ResultsError(f"{path}:{number}: garbled line {','.join(fields)}")
        values.append({"row": row, "where": where, "value": value, "unit": unit,
                       "netlist": netlist, "line": number})
    return values


def split_where(where, corners, path, line):
    # "tt", "tt f_lo=2400000000.0" or "ss_cold, mean of 40 samples"
    place, _, statistic = where.partition(",")
    corner, *settings = place.split()
    if corner not in corners:
        raise ResultsError(f"{path}:{line}: corner {corner} is not in the configuration")

    words = []
    for setting in settings:
        match = re.fullmatch(r"(\w+)=(\S+)", setting)
        if not match:
            raise ResultsError(f"{path}:{line}: garbled setting {setting!r}")
        words.append(format_setting(*match.groups()))
    if statistic.strip():
        words.append(statistic.strip())
    return corner, ", ".join(words)


def format_setting(name, text):
    try:
        value = float(text)
    except ValueError:
        return f"{name} = {text}"
    if name.startswith("f_"):
        for scale, prefix in PREFIXES:
            if abs(value) >= scale or scale == 1.0:
                return f"{name} = {value / scale:g} {prefix}Hz"
    return f"{name} = {value:g}"


def format_value(value, unit):
    decimals = DECIMALS.get(unit)
    return f"{value:.{decimals}f}" if decimals is not None else f"{value:.4g}"


def format_limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "none"
    return text + (", stretch" if row.get("stretch") else "")


def top_level_cells(deck, root, seen=None):
    # subcircuits instantiated outside any .subckt, following the bench's own includes
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)

    # netlists under build/ may not be built yet, and they only define subcircuits
    if not deck.is_file():
        if deck.is_relative_to(root / "build"):
            return set()
        raise ResultsError(f"{deck}: no such bench file")

    cells, depth = set(), 0
    for line in deck.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\"").replace("$ROOT", str(root)))
            cells |= top_level_cells(target if target.is_absolute() else root / target, root, seen)
        elif depth == 0 and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                cells.add(nodes[-1].lower())
    return cells


def source(row, netlist, config, root):
    bench = row["figure"].split(".")[0]
    if bench in ("model", "model_check"):
        return "model"
    if netlist == "layout":
        return "extracted layout"
    deck = config["benches"].get(bench, {}).get("deck")
    if deck and top_level_cells(root / deck, root) & set(CORE_CELLS):
        return "extracted core, rest schematic"
    return "schematic"


def describe_run(folder, root):
    # build/signoff/NAME is a signoff run, build/signoff/NAME.sim.BENCH a signoff sim
    name, _, bench = folder.name.partition(".sim.")
    report = folder / "report.json"
    if bench:
        command = f"signoff sim signoff/{name}.toml {bench}"
        verdict = None
    else:
        command = f"signoff run signoff/{name}.toml"
        try:
            verdict = json.loads(report.read_text())
        except OSError as error:
            raise ResultsError(f"{report}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ResultsError(f"{report}: {error}") from None
        if "verdict" not in verdict:
            raise ResultsError(f"{report}: no verdict")
    return name, command, verdict


def revision(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                  "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"at revision {head}" + (" with local changes" if changes else "")


def configuration_table(path):
    path = path.resolve()
    folder = path.parent.parent
    root = folder.parent.parent.parent
    values = read_values(path)
    name, command, report = describe_run(folder, root)
    config = load_config(root, root / "signoff" / f"{name}.toml")

    # a table row per spec row and setting, a cell per corner
    rows = {row["name"]: row for row in config["rows"]}
    cells = {}
    for value in values:
        row = rows.get(value["row"])
        if row is None:
            raise ResultsError(f"{path}:{value['line']}: row {value['row']} is not in the configuration")
        if row.get("unit", "") != value["unit"]:
            raise ResultsError(f"{path}:{value['line']}: unit {value['unit']!r} where "
                               f"{row['name']} has {row.get('unit', '')!r}")
        corner, setting = split_where(value["where"], config["corners"], path, value["line"])
        entry = cells.setdefault((row["name"], setting), {"netlists": set(), "corners": {}})
        if corner in entry["corners"]:
            raise ResultsError(f"{path}:{value['line']}: second value of {row['name']} at {value['where']}")
        entry["corners"][corner] = format_value(value["value"], value["unit"])
        entry["netlists"].add(value["netlist"])

    lines = []
    for origin in ("specification", "project"):
        for row in config["rows"]:
            if row["origin"] != origin:
                continue
            settings = sorted(setting for (key, setting) in cells if key == row["name"])
            if not settings:
                label = row.get("about", row["name"])
                lines.append([label, format_limit(row)] + [""] * len(config["corners"])
                             + ["no value", origin])
                continue
            for setting in settings:
                entry = cells[(row["name"], setting)]
                label = row.get("about", row["name"]) + (f" ({setting})" if setting else "")
                kinds = sorted({source(row, netlist, config, root) for netlist in entry["netlists"]})
                lines.append([label, format_limit(row)]
                             + [entry["corners"].get(corner, "") for corner in config["corners"]]
                             + [", ".join(kinds), origin])

    return {"name": name, "command": command, "report": report, "revision": revision(root),
            "corners": config["corners"], "lines": lines, "path": path.relative_to(root)}


def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return text + [""]


def layout_lines(report):
    lines = []
    for check in ("drc", "lvs"):
        for item in report["checks"].get(check, {}).get("items", []):
            lines.append([check.upper(), item["name"], item["text"]])
    for name, value in report.get("figures", {}).items():
        if not name.startswith("spec."):
            cell, _, figure = name.partition(".")
            lines.append([figure, cell, f"{value:.1f}"])
    return lines


def write(tables, output):
    runs = "; ".join(f"{table['path']} of ``{table['command']}``"
                     + (f" (SIGNOFF {table['report']['verdict']})" if table["report"] else "")
                     + f" {table['revision']}" for table in tables)
    command = " ".join(["python3 doc/results.py"] + sys.argv[1:])
    text = [f"Generated by ``{command}``" + ("" if sys.argv[1:] else " (``make datasheet``)")
            + f" from {runs}.", ""]

    for table in tables:
        header = ["Row", "Limit"] + table["corners"] + ["Source", "Row of"]
        widths = [40, 14] + [9] * len(table["corners"]) + [14, 12]
        text += list_table(f"{table['name']} configuration, ``{table['command']}``",
                           header, table["lines"], widths)
        if table["report"]:
            extra = layout_lines(table["report"])
            if extra:
                text += list_table(f"{table['name']} configuration, layout checks and figures",
                                   ["Item", "Cell", "Result"], extra, [20, 15, 65])

    output.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="*", type=Path,
                        default=[ROOT / "build/signoff/rx/spec/values.csv",
                                 ROOT / "build/signoff/core/spec/values.csv"])
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/results.rst")
    arguments = parser.parse_args()

    try:
        tables = [configuration_table(path) for path in arguments.values]
    except ResultsError as error:
        sys.exit(f"results.py: {error}")
    write(tables, arguments.output)


if __name__ == "__main__":
    main()
