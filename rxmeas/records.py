import argparse
import csv
import math
import re
import sys
from pathlib import Path

from rxmeas import MeasurementError
from rxmeas.files import environment, print_figures, read_scalars, read_text, read_wrdata, run_directory
from rxmeas.transient import input_match, window

SPECTRUM_COLUMNS = ["frequency_hz", "i_dbv", "q_dbv"]
SPECTRUM_STEP_HZ = 1e6
SPECTRUM_HIGHEST_HZ = 200e6

# figures of each two-tone level that the record needs, in the post's names: the quadrature
# output's upper sideband first, then the I and Q outputs alone
TWO_TONE_FIGURES = ["p_in_dbm", "p_pilot_dbm", "pilot_dbv", "pilot_gain_db", "im3_dbv", "tone1_dbv", "tone2_dbv",
                    "im3_in_dbm", "oob_iip3_dbm", "floor_dbv", "im3_above_floor_db", "im3_image_dbv",
                    "pilot_i_dbv", "pilot_q_dbv", "pilot_gain_i_db", "pilot_gain_q_db", "im3_i_dbv", "im3_q_dbv",
                    "tone1_i_dbv", "tone1_q_dbv", "tone2_i_dbv", "tone2_q_dbv", "oob_iip3_i_dbm", "oob_iip3_q_dbm",
                    "floor_i_dbv", "floor_q_dbv"]

TARGETS = {"two-tone": "record-two-tone", "nf-if": "record-nf-if", "compression": "record-compression",
           "pad-s11": "record-pad-s11"}

# gain figures that the compression post prints, then the phase 0 levels and replica currents
# that the deck prints for each of its two transients
COMPRESSION_GAINS = ["gain_small_db", "gain_large_db", "compression_signed_db"]
COMPRESSION_LEVELS = ["x1_mv", "y1_mv", "z_mv", "x2_mv", "vb2_mv", "g2_mv", "i_m2_ua", "i_m2_min_ua",
                      "i_m3_ua", "i_m3_min_ua", "i_mpz_ua", "i_mpz_min_ua"]

PAD_COLUMNS = ["time", "port", "ref", "s1", "s2", "is1", "is2"]
# the deck's capacitance, then the post's figures
PAD_FIGURES = ["c_pad_ff", "s11_db", "y_s1_re_ms", "y_s1_im_ms", "y_s2_re_ms", "y_s2_im_ms"]
PAD_CORNERS = ["tt", "ff_cold"]
S11_MAX_DB = -8.0

NF_ROW = "nf"
NF_CORNER = "tt"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text!r} is not finite")
    return value


def netlist_of(run):
    """Which netlist of rx_core a run simulated, from the cells that signoff gave it."""
    path, text = read_text(Path(run) / "cells.spice")
    if re.search(r"(?m)^\* rx_core, extracted\b", text):
        return "rx_core extracted from its layout, the rest schematic"
    if re.search(r"(?m)^\* rx_core\s*$", text):
        return "every cell schematic"
    raise MeasurementError(f"{path}: rx_core is not among the cells")


def describe(run):
    """Corner and netlist of one run folder, from the deck and cells that signoff gave it."""
    path, text = read_text(Path(run) / "run.sp")
    match = re.match(r"\* run at (.+)", text)
    if not match:
        raise MeasurementError(f"{path}: first line does not say where the run was made")
    return f"{match.group(1).strip()}, {netlist_of(run)}"


def describe_runs(runs):
    found = {describe(run) for run in runs}
    if len(found) != 1:
        raise MeasurementError(f"the runs differ in corner or netlist: {'; '.join(sorted(found))}")
    return found.pop()


def cpu_time(path):
    """CPU and wall minutes from /usr/bin/time -f '%U %S %e'."""
    path, text = read_text(path)
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    fields = lines[-1].split()
    if len(fields) != 3:
        raise MeasurementError(f"{path}: last line {lines[-1]!r} is not 'user system wall'")
    user, system, wall = (number(field, str(path)) for field in fields)
    return {"cpu_minutes": (user + system) / 60, "wall_minutes": wall / 60}


def provenance(describe_runs_now, time_path, failures, unknown="an unknown corner and netlist"):
    """Where the runs were made and their CPU and wall minutes; a failure to read either is
    added to failures and leaves the unknown description or no times."""
    description, times = unknown, {}
    try:
        description = describe_runs_now() or unknown
        times = cpu_time(time_path)
    except MeasurementError as error:
        failures.append(str(error))
    return description, times


def failure_reason(status, log):
    """The exit status with the lines of the run that name a failure."""
    try:
        _, text = read_text(log)
    except MeasurementError as error:
        return f"signoff sim exited with {status}, and its log is unreadable ({error})"
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    named = [line for line in lines if re.search(r"\bfail|error|no line|gave no value|not found", line, re.I)]
    return f"signoff sim exited with {status}: " + (" / ".join(named) if named else lines[-1] if lines else "empty log")


def read_spectrum(path):
    path, text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != SPECTRUM_COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(SPECTRUM_COLUMNS)}")
    count = round(SPECTRUM_HIGHEST_HZ / SPECTRUM_STEP_HZ) + 1
    if len(rows) - 1 != count:
        raise MeasurementError(f"{path}: {len(rows) - 1} rows, not {count}")

    table = []
    for index, row in enumerate(rows[1:]):
        where = f"{path}:{index + 2}"
        if len(row) != len(SPECTRUM_COLUMNS):
            raise MeasurementError(f"{where}: {len(row)} fields, not {len(SPECTRUM_COLUMNS)}")
        values = [number(field, where) for field in row]
        if abs(values[0] - index * SPECTRUM_STEP_HZ) > 1e-3 * SPECTRUM_STEP_HZ:
            raise MeasurementError(f"{where}: frequency {row[0]} is not {index * SPECTRUM_STEP_HZ:.0f} Hz")
        table.append(row)
    return table


def two_tone_level(run):
    run = Path(run)
    figures = read_scalars(run / "figures.txt", TWO_TONE_FIGURES)
    return {"run": run, "figures": figures, "spectrum": read_spectrum(run / "spectrum.csv")}


def two_tone_lines(levels):
    """name = value lines: the strongest level, then the next one as low_, and the slopes between them."""
    if len(levels) > 2:
        raise MeasurementError(f"{len(levels)} tone levels, the record holds two")
    levels = sorted(levels, key=lambda level: -level["figures"]["p_in_dbm"])
    main = levels[0]["figures"]
    lines = [(name, main[name]) for name in TWO_TONE_FIGURES]
    if len(levels) == 2:
        low = levels[1]["figures"]
        step = main["p_in_dbm"] - low["p_in_dbm"]
        if step <= 0:
            raise MeasurementError("both runs have the same tone power")
        lines += [(f"low_{name}", low[name]) for name in TWO_TONE_FIGURES]
        for suffix in ("", "_i", "_q"):
            lines.append((f"im3_slope{suffix}", (main[f"im3{suffix}_dbv"] - low[f"im3{suffix}_dbv"]) / step))
        lines.append(("pilot_gain_change_db", main["pilot_gain_db"] - low["pilot_gain_db"]))
    return lines


def write_lines(path, comments, lines=(), table=None):
    text = "".join(f"# {comment}\n" for comment in comments)
    if table is not None:
        text += "".join(",".join(row) + "\n" for row in table)
    text += "".join(f"{name} = {value:.4f}\n" for name, value in lines)
    Path(path).write_text(text)


def header(kind, description):
    return f"generated by make {TARGETS[kind]}, run at {description}; do not edit"


def run_folders(folder):
    runs = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    if not runs:
        raise MeasurementError(f"no run folder in {folder}")
    return runs


def two_tone_record(arguments):
    failures = []
    if arguments.status != 0:
        failures.append(failure_reason(arguments.status, arguments.log))

    levels = []
    try:
        for run in run_folders(arguments.runs):
            try:
                levels.append(two_tone_level(run))
            except MeasurementError as error:
                failures.append(str(error))
    except MeasurementError as error:
        failures.append(str(error))

    lines, description, table = [], "an unknown corner and netlist", None
    try:
        if levels:
            description = describe_runs(level["run"] for level in levels)
            lines = two_tone_lines(levels)
        lines += list(cpu_time(arguments.time).items())
    except MeasurementError as error:
        failures.append(str(error))

    comments = [header(arguments.kind, description)]
    comments += [f"failed: {failure}" for failure in failures]
    notes = list(comments)
    if levels:
        strongest = max(levels, key=lambda level: level["figures"]["p_in_dbm"])
        notes.append(f"peak levels of the differential outputs, {strongest['figures']['p_in_dbm']:g} dBm a tone")
        table = [SPECTRUM_COLUMNS] + strongest["spectrum"]
    if lines:
        comments.append("levels in dBV of the peak amplitude; unsuffixed figures from the upper sideband of I + jQ, "
                        "_i and _q from each output alone, low_ at the lower tone power")
    output = Path(arguments.output)
    write_lines(output.with_suffix(".csv"), notes, table=table)
    write_lines(output.with_suffix(".txt"), comments, lines)
    return failures


def read_values(path):
    path, text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path}: header does not begin with row,where,value")
    return path, rows[1:]


def nf_points(path, points):
    """NF at each requested f_if from the nf row's values at tt, one value a point."""
    path, rows = read_values(path)
    found = {}
    for index, row in enumerate(rows):
        where = f"{path}:{index + 2}"
        if len(row) < 3:
            raise MeasurementError(f"{where}: {len(row)} fields")
        if row[0] != NF_ROW:
            continue
        match = re.fullmatch(rf"{NF_CORNER} f_if=(\S+)", row[1])
        if not match:
            raise MeasurementError(f"{where}: {row[1]!r} is not '{NF_CORNER} f_if=...'")
        frequency = number(match.group(1), where)
        if frequency in found:
            raise MeasurementError(f"{where}: f_if = {frequency:g} Hz appears twice")
        found[frequency] = number(row[2], where)

    missing = [point for point in points if not any(math.isclose(point, frequency) for frequency in found)]
    extra = [frequency for frequency in found if not any(math.isclose(point, frequency) for point in points)]
    if extra:
        raise MeasurementError(f"{path}: values at f_if = {', '.join(f'{value:g}' for value in extra)} Hz, "
                               "which were not asked for")
    return {frequency: found[frequency] for frequency in sorted(found)}, missing


def nf_record(arguments):
    failures = []
    values, missing = {}, list(arguments.points)
    try:
        values, missing = nf_points(arguments.values, arguments.points)
    except MeasurementError as error:
        failures.append(str(error))
    if missing:
        reason = failure_reason(arguments.status, arguments.log) if arguments.status else "no value printed"
        failures.append(f"no NF at f_if = {', '.join(f'{point:g}' for point in missing)} Hz ({reason})")

    description, times = provenance(lambda: describe_runs(run_folders(arguments.runs)), arguments.time, failures)

    comments = [header(arguments.kind, description)]
    comments += [f"failed: {failure}" for failure in failures]
    if arguments.status and not failures:
        comments.append(f"signoff sim exited with {arguments.status}, since a row missed its limit at some f_if")
    comments += [f"{name} = {value:.2f}" for name, value in times.items()]
    table = [["f_if_hz", "nf_db"]] + [[f"{frequency:.0f}", f"{value:.3f}"] for frequency, value in values.items()]
    write_lines(arguments.output, comments, table=table)
    return failures


def run_parameter(run, name):
    """A parameter that signoff set in a run's deck, which may repeat it with the same value."""
    path, text = read_text(Path(run) / "run.sp")
    found = {number(value, f"{path}: {name}")
             for value in re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)}
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} values of '.param {name} = ...', one expected")
    return found.pop()


def compression_point(run):
    """Input level, gain change (positive for a rise) and the phase 0 levels of one run."""
    run = Path(run)
    figures = read_scalars(run / "post.log", COMPRESSION_GAINS)
    figures.update(read_scalars(run / "run.log", [f"{tag}_{name}" for tag in ("large", "small")
                                                  for name in COMPRESSION_LEVELS]))
    point = {"p_in_dbm": run_parameter(run, "p_comp_dbm"), "gain_change_db": -figures["compression_signed_db"],
             "gain_small_db": figures["gain_small_db"], "gain_large_db": figures["gain_large_db"]}
    point.update({f"{tag}_{name}": figures[f"{tag}_{name}"] for tag in ("large", "small")
                  for name in COMPRESSION_LEVELS})
    return run, point


def compression_record(arguments):
    failures, points = [], {}
    try:
        for run in run_folders(arguments.runs):
            try:
                run, point = compression_point(run)
            except MeasurementError as error:
                failures.append(str(error))
                continue
            if point["p_in_dbm"] in points:
                failures.append(f"{run}: {point['p_in_dbm']:g} dBm appears twice")
                continue
            points[point["p_in_dbm"]] = (run, point)
    except MeasurementError as error:
        failures.append(str(error))

    extra = [level for level in points if not any(math.isclose(level, asked) for asked in arguments.points)]
    if extra:
        failures.append(f"runs at {', '.join(f'{level:g}' for level in extra)} dBm, which were not asked for")
    missing = [asked for asked in arguments.points if not any(math.isclose(level, asked) for level in points)]
    if missing:
        reason = failure_reason(arguments.status, arguments.log) if arguments.status else "no value printed"
        failures.append(f"no gain change at {', '.join(f'{level:g}' for level in missing)} dBm ({reason})")

    description, times = provenance(
        lambda: describe_runs(run for run, _ in points.values()) if points else None, arguments.time, failures)

    comments = [header(arguments.kind, description)]
    comments += [f"failed: {failure}" for failure in failures]
    if arguments.status and not failures:
        comments.append(f"signoff sim exited with {arguments.status}, since the compression row misses its "
                        "limit at the higher levels")
    comments.append("gain change of the worse of I and Q against -60 dBm, positive for a rise; levels are "
                    "means over the read window, large_ with the tone at p_in_dbm and small_ at -60 dBm")
    comments += [f"{name} = {value:.2f}" for name, value in times.items()]
    names = ["p_in_dbm", "gain_change_db", "gain_small_db", "gain_large_db"]
    names += [f"{tag}_{name}" for tag in ("large", "small") for name in COMPRESSION_LEVELS]
    table = [names] + [[f"{point[name]:.4f}" for name in names] for _, point in
                       (points[level] for level in sorted(points))]
    write_lines(arguments.output, comments, table=table)
    return failures


def pad_point(arguments):
    """S11 and each half's admittance of one pad_s11 run, as the bench's post."""
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    f_if = environment("SIGNOFF_F_IF")
    f_rf = f_lo + f_if
    data = read_wrdata(directory / "pad_s11.dat", PAD_COLUMNS)
    window(data["time"], [f_lo, f_rf, f_if])
    print_figures(input_match(data, f_rf))
    return []


def run_corner(run):
    """The corner of a run, from its folder's name (CORNER_c_pad_VALUE)."""
    match = re.fullmatch(r"(\w+?)_c_pad_\S+", Path(run).name)
    if not match:
        raise MeasurementError(f"{run}: the folder's name does not begin with a corner and c_pad")
    return match.group(1)


def pad_allowance(points, limit=S11_MAX_DB):
    """Largest added capacitance at which S11 stays at or below limit, from (c_pad_ff, s11_db)
    points of one corner, interpolated between the points that straddle it; None when S11
    holds over every point."""
    points = sorted(points)
    if len(points) < 2 or len({c for c, _ in points}) != len(points):
        raise MeasurementError("the allowance needs at least two distinct capacitances")
    if points[0][1] > limit:
        return 0.0
    for (c_low, s_low), (c_high, s_high) in zip(points, points[1:]):
        if s_high > limit:
            return c_low + (limit - s_low) * (c_high - c_low) / (s_high - s_low)
    return None


def pad_record(arguments):
    failures, points = [], []
    try:
        for run in run_folders(arguments.runs):
            try:
                figures = read_scalars(run / "run.log", PAD_FIGURES[:1])
                figures.update(read_scalars(run / "post.log", PAD_FIGURES[1:]))
                points.append((run, run_corner(run), figures))
            except MeasurementError as error:
                failures.append(str(error))
    except MeasurementError as error:
        failures.append(str(error))

    allowances = {}
    for corner in PAD_CORNERS:
        found = {round(figures["c_pad_ff"], 6) for _, where, figures in points if where == corner}
        missing = [c for c in arguments.points if round(c, 6) not in found]
        if missing:
            reason = failure_reason(arguments.status, arguments.log) if arguments.status else "no value printed"
            failures.append(f"no S11 at {corner} with {', '.join(f'{c:g}' for c in missing)} fF ({reason})")
            continue
        try:
            allowances[corner] = pad_allowance([(figures["c_pad_ff"], figures["s11_db"])
                                                for _, where, figures in points if where == corner])
        except MeasurementError as error:
            failures.append(f"{corner}: {error}")

    def pad_runs():
        if not points:
            return None
        cells = {netlist_of(run) for run, _, _ in points}
        if len(cells) != 1:
            raise MeasurementError(f"the runs differ in netlist: {'; '.join(sorted(cells))}")
        return f"{' and '.join(PAD_CORNERS)}, {cells.pop()}"

    description, times = provenance(pad_runs, arguments.time, failures, unknown="an unknown netlist")

    comments = [header(arguments.kind, description)]
    comments += [f"failed: {failure}" for failure in failures]
    comments.append(f"c_pad_ff added at rfa and at rfb, each to the chip's ground; S11 at the 50 ohm port, "
                    f"LO 2.44 GHz, RF 10 MHz above it")
    for corner, allowance in allowances.items():
        text = f"more than {max(arguments.points):g}" if allowance is None else f"{allowance:.0f}"
        comments.append(f"largest c_pad_ff with s11_db at most {S11_MAX_DB:g} at {corner}: {text}")
    if len(allowances) == len(PAD_CORNERS):
        held = [value for value in allowances.values() if value is not None]
        text = f"more than {max(arguments.points):g}" if not held else f"{min(held):.0f}"
        comments.append(f"allowance_ff = {text} at both corners")
    comments += [f"{name} = {value:.2f}" for name, value in times.items()]
    names = ["corner", *PAD_FIGURES]
    rows = sorted(points, key=lambda point: (PAD_CORNERS.index(point[1]) if point[1] in PAD_CORNERS else 99,
                                              point[2]["c_pad_ff"]))
    table = [names] + [[where] + [f"{figures[name]:.4f}" for name in PAD_FIGURES] for _, where, figures in rows]
    write_lines(arguments.output, comments, table=table)
    return failures


def _points(text):
    try:
        points = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    if not points:
        raise argparse.ArgumentTypeError("needs at least one point")
    return points


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rxmeas.records")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kinds.add_parser("pad-point", help="post of the pad_s11 bench, in its run folder")
    for kind in ("two-tone", "nf-if", "compression", "pad-s11"):
        record = kinds.add_parser(kind)
        record.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
        record.add_argument("--log", required=True, help="output of signoff sim")
        record.add_argument("--time", required=True, help="output of /usr/bin/time -f '%%U %%S %%e'")
        record.add_argument("--runs", required=True, help="folder of the bench's run folders")
        record.add_argument("--output", required=True)
        if kind == "nf-if":
            record.add_argument("--values", required=True, help="values.csv of the run")
        if kind in ("nf-if", "compression", "pad-s11"):
            record.add_argument("--points", type=_points, required=True, help="f_if values, input levels or "
                                "capacitances in fF, comma-separated")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    record = {"two-tone": two_tone_record, "nf-if": nf_record, "compression": compression_record,
              "pad-point": pad_point, "pad-s11": pad_record}[arguments.kind]
    try:
        failures = record(arguments)
    except MeasurementError as error:
        failures = [str(error)]
    for failure in failures:
        print(f"rxmeas.records {arguments.kind}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
