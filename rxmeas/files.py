import math
import os
import re
from pathlib import Path

import numpy as np

from rxmeas import MeasurementError


def _number(text, allow_nan=False):
    try:
        value = float(text)
    except ValueError:
        return None
    if math.isnan(value) and allow_nan:
        return value
    return value if math.isfinite(value) else None


def read_text(path):
    path = Path(path)
    try:
        return path, path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def read_wrdata(path, names=(), allow_nan=False):
    path, text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = lines[0][1]
    if _number(header[0]) is not None:
        raise MeasurementError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    values = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        numbers = [_number(field, allow_nan) for field in fields]
        if None in numbers:
            raise MeasurementError(f"{path}:{number}: not a finite number: {fields[numbers.index(None)]}")
        values[row] = numbers

    # wrdata all repeats the scale of a noise plot
    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            if not np.array_equal(columns[name], values[:, index]):
                raise MeasurementError(f"{path}: column {name} appears twice with different values")
            continue
        columns[name] = values[:, index]

    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return columns


def read_scalars(path, names):
    path, text = read_text(path)

    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))

    scalars = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: no line '{name} = ...'")
        values = [_number(text) for text in found[name]]
        if None in values:
            raise MeasurementError(f"{path}: {name} = {found[name][values.index(None)]} is not a number")
        if len(set(values)) > 1:
            raise MeasurementError(f"{path}: {name} is printed with different values")
        scalars[name] = values[0]
    return scalars


def environment(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"environment variable {name} is not set")
    value = _number(text.strip())
    if value is None:
        raise MeasurementError(f"environment variable {name}={text!r} is not a number")
    return value


def run_directory():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasurementError("environment variable SIGNOFF_DIR is not set")
    path = Path(text)
    if not path.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR={text} is not a directory")
    return path


def print_figures(figures):
    """Print figures as 'name = value' lines, after checking that every one is finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
