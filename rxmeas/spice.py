import os
import re
import subprocess
from pathlib import Path

from rxmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|doAnalyses:|could not find|unknown subckt", re.IGNORECASE | re.MULTILINE)


def deck_text(template, header, netlist, root=ROOT):
    """A deck from a template: its title, the corner header and the cells, then the rest.

    Project files that the template includes are read in, less their copies of the cells
    that the cells netlist holds, as signoff does for its own decks.
    """
    lines = _read(template).splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{template}: no title line")
    cells = set(SUBCKT.findall(_read(netlist)))
    body = _expand("\n".join(lines[1:]), Path(root), cells, depth=0)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def _expand(text, root, cells, depth):
    if depth > 8:
        raise MeasurementError("project includes nest deeper than 8")
    kept = []
    skipping = False
    for line in text.replace("$ROOT", str(root)).splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt" and line.split()[1] in cells:
            skipping = True
        if skipping:
            skipping = word != ".ends"
            continue
        if word == ".end":
            continue
        include = INCLUDE.match(line)
        if include and Path(include.group(1)).resolve().is_relative_to(root.resolve()):
            kept.append(_expand(_read(include.group(1)), root, cells, depth + 1))
            continue
        kept.append(line)
    return "\n".join(kept)


def run_deck(template, directory, name=None, header=None, netlist=None, root=ROOT, minutes=30):
    """Run a deck template in directory through ngspice; the log is NAME.log."""
    directory = Path(directory)
    header = header or environment_path("SIGNOFF_HEADER")
    netlist = netlist or environment_path("SIGNOFF_NETLIST")
    name = name or Path(template).stem
    deck = directory / f"{name}.cir"
    log = directory / f"{name}.log"
    deck.write_text(deck_text(template, header, netlist, root))

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck}: no result after {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    failure = FAILURE.search(log.read_text())
    if failure:
        raise MeasurementError(f"{deck}: {failure.group(0).strip()} (see {log})")
    return log


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    if not Path(value).is_file():
        raise MeasurementError(f"{name}: no file {value}")
    return value
