import argparse
import sys

from rxmeas import MeasurementError
from rxmeas.files import environment, print_figures, read_scalars, read_wrdata, run_directory
from rxmeas.lo import (held_resistance, lo_timing_figures, quad_thresholds,
                       quad_timing_figures, threshold_figures)
from rxmeas.noise import device_densities, dsb_nf_db, held_noise, held_switch_noise, node_shares
from rxmeas.netlist import read_subckt, transistors
from rxmeas.transient import (available_power_dbm, compression, constant, conversion_gain, dc_drift,
                              input_match, lo_stop, power, window)

RX_COLUMNS = ["time", "port", "ref", "out_ip", "out_in", "out_qp", "out_qn", "s1", "s2", "is1", "is2",
              "ga0", "ga1", "ga2", "ga3", "gb0", "gb1", "gb2", "gb3", "idd", "iddlo",
              "x1", "x2", "y1", "z", "vb2", "vbp", "emf", "vdd"]
OUTPUT_COLUMNS = ["time", "out_ip", "out_in", "out_qp", "out_qn", "x1", "x2", "y1", "z", "vb2", "vbp", "emf"]
LO_TIMING_COLUMNS = ["time", "ga0", "ga1", "ga2", "ga3", "gb0", "gb1", "gb2", "gb3",
                     "c0", "c1", "c2", "c3", "i0", "i1", "i2", "i3", "iddlo", "vdd"]
LO_STOP_COLUMNS = ["time", "ga0", "ga1", "ga2", "ga3", "gb0", "gb1", "gb2", "gb3", "rail", "rail_lo",
                   "vdd", "tread", "tstop"]

# DC levels of phase 0 whose drift is printed, and the harmonics of f_if and f_lo taken out first
DRIFT_LEVELS = ["vb2", "vbp", "x1", "x2", "y1", "z"]
DRIFT_IF_HARMONICS = 3
DRIFT_LO_HARMONICS = 4

# device name substrings in the held-phase noise bench
SOURCE = ["rnsrc"]
SWITCH = ["xdut.xcore.xquad_a.", "xdut.xquad_b.", "rext_"]
M1 = ["xdut.xcore.xa1_0.xm1n.", "xdut.xcore.xa1_0.xm1p."]
M2 = ["xdut.xcore.xa2_0.xm2."]
# each held-on switch and its series resistor rext, whose ratio to it the bench prints
HELD_SWITCHES = {"xdut.xcore.xquad_a.xms0.": "rext_a", "xdut.xquad_b.xms0.": "rext_b"}

# the drawn core is one flat extracted netlist, so its devices are found by their nets
CORE = "xdut.xcore."
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"

COMPRESSION_INPUT_TOLERANCE_DB = 0.1


def rx(arguments):
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    f_if = environment("SIGNOFF_F_IF")
    f_rf = f_lo + f_if
    data = read_wrdata(directory / "rx.dat", RX_COLUMNS)
    time = data["time"]

    # fail early when the window misses whole periods of any tone
    window(time, [f_lo, f_rf, f_if])

    figures = conversion_gain(data, f_if)
    figures.update(input_match(data, f_rf))
    figures.update(power(time, data["vdd"], data["idd"], data["iddlo"], [f_lo, f_if]))

    thresholds = quad_thresholds(directory)
    figures.update(threshold_figures(thresholds))
    quads = {quad: ([data[f"g{quad}{phase}"] for phase in range(4)], *thresholds[quad]) for quad in "ab"}
    figures.update(quad_timing_figures(time, quads, f_lo))

    figures.update(dc_drift([data], DRIFT_LEVELS, drift_tones(f_lo, f_if)))
    return figures


def drift_tones(f_lo, f_if):
    return ([harmonic * f_if for harmonic in range(1, DRIFT_IF_HARMONICS + 1)]
            + [harmonic * f_lo for harmonic in range(1, DRIFT_LO_HARMONICS + 1)])


def compression_bench(arguments):
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    f_if = environment("SIGNOFF_F_IF")
    p_comp = environment("SIGNOFF_P_COMP_DBM")
    small = read_wrdata(directory / "comp_small.dat", OUTPUT_COLUMNS)
    large = read_wrdata(directory / "comp_large.dat", OUTPUT_COLUMNS)

    applied = available_power_dbm(constant(large, "emf"))
    if abs(applied - p_comp) > COMPRESSION_INPUT_TOLERANCE_DB:
        raise MeasurementError(f"large input is {applied:.2f} dBm, not the {p_comp:g} dBm of the corner")
    if available_power_dbm(constant(small, "emf")) >= applied:
        raise MeasurementError("small input is not smaller than the large input")
    figures = compression(small, large, f_if)
    figures.update(dc_drift([small, large], DRIFT_LEVELS, drift_tones(f_lo, f_if)))
    return figures


def lo_stop_bench(arguments):
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    data = read_wrdata(directory / "lo_stop.dat", LO_STOP_COLUMNS)
    return lo_stop(data, 1 / f_lo)


def drawn_core_groups(cells):
    """Name substrings of quad A's held switch, its four switches, M1 and M2 of phase 0 in an
    extracted rx_core, or None where rx_core is the schematic."""
    devices = read_subckt(cells, "rx_core")
    if any(model.lower() == "switch_quad_a" for _, _, model in devices):
        return None

    def names(instances):
        return tuple(f"{CORE}{instance.lower()}." for instance in instances)

    switches = []
    for phase in range(4):
        switches += transistors(devices, NATIVE, f"ga{phase}", ("rf_a", f"x1_{phase}"))
    return {"held": names(transistors(devices, NATIVE, "ga0", ("rf_a", "x1_0"))),
            "switch": names(switches),
            "m1": names(transistors(devices, NMOS_LVT, "x1_0", ("y1_0", "vss"))
                        + transistors(devices, PMOS_LVT, "x1_0", ("y1_0", "vdd"))),
            "m2": names(transistors(devices, NMOS_LVT, "xa2_0_g", ("out0", "x2_0")))}


def nf(arguments):
    directory = run_directory()
    f_if = environment("SIGNOFF_F_IF")
    temp_c = environment("SIGNOFF_TEMP")
    noise = read_wrdata(directory / "nf_noise.dat", ["frequency"], allow_nan=True)
    scalars = read_scalars(directory / "run.log", ["balun_loss_db", "von_a", "von_b", "rsw_eff_a", "rsw_eff_b",
                                                   "held_ratio_a", "held_ratio_b"])

    tables = {quad: read_wrdata(directory / f"gtab_{quad}.dat", ["vg", "g"]) for quad in "ab"}
    figures = {}
    for quad, table in tables.items():
        figures[f"rsw_held_{quad}"] = held_resistance(table["vg"], table["g"], scalars[f"von_{quad}"])
    for quad in "ab":
        figures[f"rsw_eff_{quad}"] = scalars[f"rsw_eff_{quad}"]
        if not figures[f"rsw_eff_{quad}"] > 0:
            raise MeasurementError(f"rsw_eff_{quad} = {figures[f'rsw_eff_{quad}']:g} is not a resistance")

    groups = {"switch": arguments.switch, "m1": arguments.m1, "m2": arguments.m2}
    held_switches = dict(HELD_SWITCHES)
    drawn = drawn_core_groups(directory / "cells.spice")
    if drawn:
        for group in groups:
            groups[group] = [text for text in groups[group] if not text.startswith(CORE)] + list(drawn[group])
        held_switches = {key: value for key, value in held_switches.items() if not key.startswith(CORE)}
        held_switches[drawn["held"]] = "rext_a"

    ratios = {f"rext_{quad}": scalars[f"held_ratio_{quad}"] for quad in "ab"}
    densities = held_switch_noise(device_densities(noise, f_if), held_switches, ratios)

    # each node's source is 4 (r_a + r_sw) of its own quad, so the mapping takes each quad's
    # resistance in the share of the source's noise that enters through its node
    references = {quad: (f"rext_{quad}", ratios[f"rext_{quad}"] * figures[f"rsw_held_{quad}"]) for quad in "ab"}
    shares = node_shares(densities, references, {quad: figures[f"rsw_eff_{quad}"] for quad in "ab"})
    figures["share_node_a"] = shares["a"]
    figures["rsw_eff"] = sum(shares[quad] * figures[f"rsw_eff_{quad}"] for quad in "ab")

    held = held_noise(densities, arguments.source, groups["switch"], groups["m1"], groups["m2"])
    if scalars["balun_loss_db"] < 0:
        raise MeasurementError(f"balun_loss_db = {scalars['balun_loss_db']:g} is negative")
    loss = 10 ** (scalars["balun_loss_db"] / 10)
    figures["f_held"] = held["f_held"]
    figures["nf_db"] = dsb_nf_db(held["f_held"], temp_c, figures["rsw_eff"], loss)
    figures["share_m1"] = held["share_m1"]
    figures["share_m2"] = held["share_m2"]
    return figures


def nf_mismatch(arguments):
    limit = environment("SIGNOFF_NF_SAMPLE_MAX_DB")
    figures = nf(arguments)
    figures["nf_pass"] = 1.0 if figures["nf_db"] <= limit else 0.0
    return figures


def lo_timing_bench(arguments):
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    data = read_wrdata(directory / "lo_timing.dat", LO_TIMING_COLUMNS)
    time = data["time"]
    thresholds = quad_thresholds(directory)
    figures = threshold_figures(thresholds)
    figures.update(lo_timing_figures(
        time, [data[f"ga{phase}"] for phase in range(4)], [data[f"gb{phase}"] for phase in range(4)],
        thresholds["a"], thresholds["b"],
        [data[f"c{phase}"] for phase in range(4)], [data[f"i{phase}"] for phase in range(4)], f_lo))
    count = window(time, [f_lo])
    supply = constant(data, "vdd")
    figures["power_lo_mw"] = 1e3 * supply * float(data["iddlo"][:count].mean())
    return figures


BENCHES = {"rx": rx, "compression": compression_bench, "lo_stop": lo_stop_bench, "nf": nf,
           "nf_mismatch": nf_mismatch, "lo_timing": lo_timing_bench}


def _substrings(text):
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise argparse.ArgumentTypeError("needs at least one name substring")
    return items


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rxmeas.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    benches.add_parser("rx")
    benches.add_parser("compression")
    benches.add_parser("lo_stop")
    benches.add_parser("lo_timing")
    for name in ("nf", "nf_mismatch"):
        bench = benches.add_parser(name)
        for option, default in (("source", SOURCE), ("switch", SWITCH), ("m1", M1), ("m2", M2)):
            bench.add_argument(f"--{option}", type=_substrings, default=default,
                               help=f"comma-separated device name substrings (default {','.join(default)})")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        print_figures(BENCHES[arguments.bench](arguments))
    except MeasurementError as error:
        print(f"rxmeas.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
