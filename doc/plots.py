import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter

ROOT = Path(__file__).resolve().parent.parent
SIZE = (6.4, 4.0)
DPI = 100


class RecordError(Exception):
    pass


def read_record(path, columns):
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path.name}: {error.strerror}") from None

    comments, rows, numbers = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            if not rows:
                comments.append(line.lstrip("#").strip())
        elif line.strip():
            rows.append(line)
            numbers.append(number)
    if not any(comments):
        raise RecordError(f"{path.name}: no comment line naming its generator and run")

    # a failed run is recorded with its reason in the comments and no data
    if len(rows) < 3:
        reason = "; ".join(comment for comment in comments if comment)
        raise RecordError(f"{path.name}: fewer than two data lines ({reason})")

    table = list(csv.reader(rows))
    header = [name.strip() for name in table[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path.name}: no column {', '.join(missing)}")

    data = {name: [] for name in columns}
    for number, fields in zip(numbers[1:], table[1:]):
        if len(fields) != len(header):
            raise RecordError(f"{path.name}:{number}: {len(fields)} fields for {len(header)}")
        for name in columns:
            text = fields[header.index(name)].strip()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RecordError(f"{path.name}:{number}: {name} = {text!r} is not a finite number")
            data[name].append(value)

    order = sorted(range(len(data[columns[0]])), key=data[columns[0]].__getitem__)
    return comments, {name: [values[index] for index in order] for name, values in data.items()}


def escape(text):
    for character in "\\*`|_":
        text = text.replace(character, "\\" + character)
    return text


def line_plot(axes, data, x, y, scale, xlabel, ylabel, log):
    axes.plot([value / scale for value in data[x]], data[y], marker="o", markersize=3)
    if log:
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)


def spectrum_plot(axes, data, x, y, scale, xlabel, ylabel, log):
    frequency = [value / scale for value in data[x]]
    axes.plot(frequency, data["i_dbv"], linestyle="none", marker="o", markersize=3, label="I")
    axes.plot(frequency, data["q_dbv"], linestyle="none", marker="x", markersize=3, label="Q")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(loc="upper right")


def change_plot(axes, data, x, y, scale, xlabel, ylabel, log, beside):
    """Transistor gain change against input level, with the model's P1dB sweep referred to its
    own first level (-60 dBm) beside it."""
    axes.plot([value / scale for value in data[x]], data[y], marker="o", markersize=3, label="transistors")
    reference = beside["gain_db"][0]
    axes.plot(beside["p_in_dbm"], [gain - reference for gain in beside["gain_db"]], marker="x", markersize=3,
              label="model")
    axes.axhline(-1.0, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(loc="lower left")


# records drawn beside another record's curve, with the columns read from it
BESIDE = {"compression_tt": ("model_p1db_tt", ("p_in_dbm", "gain_db"))}

# record, columns, drawing, x scale, axis labels, log x, caption, source
PLOTS = [
    ("model_gain_if_tt", ("f_if_hz", "cg_db"), line_plot, 1e6,
     "IF (MHz)", "conversion gain (dB)", True,
     "Conversion gain of the weaker of I and Q against IF at tt.", "the model"),
    ("nf_if_tt", ("f_if_hz", "nf_db"), line_plot, 1e6,
     "IF (MHz)", "DSB NF estimate (dB)", True,
     "DSB NF estimate against IF at tt, from .noise with the switches held in one phase.",
     "transistors, the extracted core with the rest schematic"),
    ("model_s11_tt", ("f_lo_hz", "s11_db"), line_plot, 1e9,
     "LO frequency (GHz)", "S11 (dB)", False,
     "S11 at the 50 ohm port, balun included, across the band at tt.", "the model"),
    ("model_p1db_tt", ("p_in_dbm", "gain_db"), line_plot, 1.0,
     "available input power (dBm)", "conversion gain (dB)", False,
     "Conversion gain against in-band input power at tt, the P1dB sweep.", "the model"),
    ("compression_tt", ("p_in_dbm", "gain_change_db"), change_plot, 1.0,
     "available input power (dBm)", "gain change against -60 dBm (dB)", False,
     "Gain change of the weaker of I and Q against in-band input power at tt, from the compression "
     "bench, with the model's P1dB sweep beside it. The dashed line marks 1 dB of compression.",
     "transistors on the netlist that the record names, and the model"),
    ("two_tone_tt", ("frequency_hz", "i_dbv", "q_dbv"), spectrum_plot, 1e6,
     "output frequency (MHz)", "level (dBV)", False,
     "Spectrum of the I and Q differential outputs in the out-of-band two-tone test at tt, "
     "tones at LO +80 and +159 MHz with the IM3 product at +1 MHz.",
     "transistors, the extracted core with the rest schematic"),
    ("model_two_tone_tt", ("frequency_hz", "i_dbv", "q_dbv"), spectrum_plot, 1e6,
     "output frequency (MHz)", "level (dBV)", False,
     "Spectrum of the I and Q differential outputs in the out-of-band two-tone test at tt, "
     "tones at LO +80 and +159 MHz with the IM3 product at +1 MHz.", "the model"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", type=Path, default=ROOT / "doc/records")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    # read every record before drawing, so that a bad one leaves no partial set
    records, besides, errors = {}, {}, []
    for name, columns, *_ in PLOTS:
        try:
            records[name] = read_record(arguments.records / f"{name}.csv", columns)
            if name in BESIDE:
                other, other_columns = BESIDE[name]
                besides[name] = read_record(arguments.records / f"{other}.csv", other_columns)[1]
        except RecordError as error:
            errors.append(str(error))
    if errors:
        sys.exit("plots.py: " + "\nplots.py: ".join(errors))

    folder = arguments.records.resolve()
    folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    command = " ".join(["python3 doc/plots.py"] + sys.argv[1:])
    text = [f"Generated by ``{command}``" + ("" if sys.argv[1:] else " (``make datasheet``)")
            + f" from the records in {folder}.", ""]
    for name, columns, draw, scale, xlabel, ylabel, log, caption, source in PLOTS:
        comments, data = records[name]
        figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
        extra = [besides[name]] if name in besides else []
        draw(axes, data, columns[0], columns[1], scale, xlabel, ylabel, log, *extra)
        axes.grid(True, which="both", linewidth=0.4)
        figure.tight_layout()
        figure.savefig(arguments.output / f"{name}.png", dpi=DPI)
        plt.close(figure)

        made_by = " ".join(escape(comment.rstrip(".")) + "." for comment in comments if comment)
        text += [f".. figure:: {name}.png", "",
                 f"   {caption} Source: {source}. Record ``{folder}/{name}.csv``: {made_by}", ""]

    (arguments.output / "plots.rst").write_text("\n".join(text))


if __name__ == "__main__":
    main()
