import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rxmeas import MeasurementError, post
from rxmeas.blocks import TERMS, phase_parameters, phase_tables, rf_wiring, run_phase
from rxmeas.files import environment, print_figures, read_text, read_wrdata, run_directory
from rxmeas.lo import effective_resistance
from rxmeas.netlist import capacitance_on, spice_number, subckt_statements
from rxmeas.spice import ROOT, environment_path, run_deck
from rxmeas.transient import available_power_dbm

BINARY = ROOT / "build" / "model" / "Vmodel_tb"
CUBICS = ("a1_x", "a1_y", "m3_z", "a2_z")

R_PORT = 50.0
LOAD = 0.5e-12

DT = 2e-12
T_SETTLE = 60e-9
P_SMALL_DBM = -60.0
EDGES = (2.40e9, 2.48e9)

# out-of-band tones and in-band tones, both with IM3 at +1 MHz, as the source thesis
# places them (section 5.2)
OOB_TONES = (80e6, 159e6)
IB_TONES = (3e6, 5e6)
F_IM3 = 1e6
P_OOB_DBM = -26.0
P_IB_DBM = -40.0

# the gain is flat well below the compression row's level, so the sweep steps coarsely there
P1DB_START_DBM = -40.0
P1DB_COARSE_STEP_DB = 4.0
P1DB_FINE_FROM_DBM = -24.0
P1DB_STEP_DB = 1.0
P1DB_STOP_DBM = 0.0


FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def emf_volts(p_dbm, r_port=R_PORT):
    """Peak EMF of a source of r_port that makes p_dbm available."""
    return math.sqrt(8 * r_port * 1e-3 * 10 ** (p_dbm / 10))


def gain_db(amplitude, emf):
    """Output amplitude against the incident wave at the port, half the EMF."""
    if amplitude <= 0 or emf <= 0:
        raise MeasurementError(f"no gain from an amplitude of {amplitude:g} V for {emf:g} V of EMF")
    return 20 * math.log10(2 * amplitude / emf)


def iip3_dbm(p_in_dbm, im3_amplitude, gain_at_im3_db):
    """Input IP3 from the IM3 product referred to the input through the gain at its frequency."""
    if not im3_amplitude > 0:
        raise MeasurementError(f"no IM3 product to read ({im3_amplitude:g} V)")
    im3_emf = 2 * im3_amplitude / 10 ** (gain_at_im3_db / 20)
    return p_in_dbm + (p_in_dbm - available_power_dbm(im3_emf, R_PORT)) / 2


def p1db_dbm(levels, gains):
    """Input level at which the gain first falls 1 dB below that of the first level."""
    levels = np.asarray(levels, dtype=float)
    drop = gains[0] - np.asarray(gains, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the P1dB sweep needs rising input levels")
    beyond = np.flatnonzero(drop >= 1.0)
    if len(beyond) == 0:
        raise MeasurementError(f"the gain falls {drop.max():.2f} dB at most, never 1 dB")
    n = beyond[0]
    if n == 0:
        raise MeasurementError("the first level is already compressed")
    return float(np.interp(1.0, [drop[n - 1], drop[n]], [levels[n - 1], levels[n]]))


def whole_window(frequencies, least):
    """Shortest window of at least least seconds holding whole periods of every frequency."""
    grid = 1e3
    steps = [round(f / grid) for f in frequencies]
    if any(step <= 0 or abs(step * grid - f) > 1e-9 * f for step, f in zip(steps, frequencies)):
        raise MeasurementError(f"frequencies {frequencies} are not on a {grid:g} Hz grid")
    period = 1 / (grid * math.gcd(*steps))
    return period * math.ceil(least / period - 1e-9)


# parameters

def read_balun(path=ROOT / "benches" / "lib" / "balun.sp"):
    """The bench balun's parameters, from the defaults of its subcircuit line."""
    _, text = read_text(path)
    match = re.search(r"^\.subckt\s+balun\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path}: no .subckt balun line")
    defaults = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
    names = {"lp": "l_primary", "k": "coupling", "q": "q", "f0": "f_q"}
    missing = [key for key in names if key not in defaults]
    if missing:
        raise MeasurementError(f"{path}: the balun has no default {', '.join(missing)}")
    return {name: spice_number(defaults[key]) for key, name in names.items()}


def switch_resistances(directory, f_lo):
    """Each quad's switch resistance over its own gate waveform, from the held-phase deck."""
    gates = read_wrdata(directory / "gates.dat", ["time", "ga0", "gb0"])
    resistances = {}
    for quad in "ab":
        table = read_wrdata(directory / f"gtab_{quad}.dat", ["vg", "g"])
        resistances[f"r_sw_{quad}"] = effective_resistance(gates["time"], gates[f"g{quad}0"], table["vg"],
                                                           table["g"], 1 / f_lo)
    return resistances


# nets of the drawn core whose extracted wiring adds to a node of the model
DRAWN_NETS = {"c_rf_a": "rf_a", "c_x1": "x1_0", "c_y1": "y1_0", "c_z": "out0", "c_x2": "x2_0"}


def drawn_wiring(netlist, subckt="rx_core"):
    """Extracted wiring of the drawn core on the model's nodes, every capacitor on a net taken
    to ground; zero where the core is a schematic, which has no capacitor lines."""
    statements = subckt_statements(netlist, subckt)
    if not any(fields[0].lower().startswith("c") for fields in statements):
        return {name: 0.0 for name in DRAWN_NETS}
    return {name: capacitance_on(netlist, subckt, net) for name, net in DRAWN_NETS.items()}


def assemble(switches, phase, wiring, balun, drawn):
    """The model's parameters from the block results, node by node."""
    values = dict(balun)
    values["r_port"] = R_PORT
    values.update(switches)
    values["c_s1"] = wiring["c_s1_wire"]
    values["c_in"] = phase["c_in"]
    values["c_rf_a"] = phase["c_qa_rf"]
    values["c_rf_b"] = phase["c_qb_rf"] + wiring["c_rfb_wire"]

    for cubic in CUBICS:
        for order in TERMS:
            values[f"{cubic}_{order}"] = phase[f"{cubic}_{order}"]
        values[f"{cubic}_span_u"] = phase[f"{cubic}_span_u"]
        values[f"{cubic}_span_w"] = phase[f"{cubic}_span_w"]
    values["a2_z_z"] = phase["a2_z_z"]
    values["a2_kc"] = phase["a2_kc"]
    values["c_x1"] = phase["c_qa_x"] + phase["c_a1_x"] + phase["c_a2_x1"]
    values["c_y1"] = phase["c_a1_y"] + phase["c_m3_y"]
    values["c_z"] = phase["c_m3_z"] + phase["c_a2_z"] + wiring["c_out_wire"] + LOAD
    values["c_x2"] = phase["c_qb_x"] + phase["c_a2_x2"] + wiring["c_x2_wire"]
    for name, value in drawn.items():
        values[name] += value
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
    return values


def block_parameters(directory, f_lo):
    """Simulate the blocks at this corner and assemble the model's parameters."""
    run_deck(ROOT / "benches" / "nf.sp", directory, "lo")
    switches = switch_resistances(directory, f_lo)
    balun = read_balun()
    run_phase(directory, return_resistance(switches["r_sw_b"], balun))
    circuit = assemble(switches, phase_parameters(directory), rf_wiring(ROOT), balun,
                       drawn_wiring(environment_path("SIGNOFF_NETLIST")))
    circuit.update(table_values(phase_tables(directory)))
    return circuit


def table_values(tables):
    """The tables as model parameters: NAME_table_u0, _du, _nu, _w0, _dw, _nw, NAME_table_N."""
    values = {}
    for name, (first, second, grid) in tables.items():
        values.update({f"{name}_table_u0": first[0], f"{name}_table_du": first[1] - first[0],
                       f"{name}_table_nu": len(first), f"{name}_table_w0": second[0],
                       f"{name}_table_dw": second[1] - second[0], f"{name}_table_nw": len(second)})
        values.update({f"{name}_table_{n}": value for n, value in enumerate(grid.ravel())})
    return values


def cubic_ranges(circuit):
    """The deviations over which the cubics were fitted, as limits of the nodes in a run."""
    try:
        x1 = min(circuit["a1_x_span_u"], circuit["a1_y_span_u"], circuit["a2_z_span_u"] / circuit["a2_kc"])
        y1 = min(circuit["a1_x_span_w"], circuit["a1_y_span_w"], circuit["m3_z_span_u"])
        z, x2 = circuit["m3_z_span_w"], circuit["a2_z_span_w"]
    except KeyError as missing:
        raise MeasurementError(f"no span parameter {missing}") from None
    return {"x1": (-x1, x1), "y1": (-y1, y1), "z": (-z, z), "x2": (-x2, x2)}


def table_ranges(circuit):
    """The deviations that the tables span, as limits of the nodes in a large-signal run."""
    def span(name, axis):
        start = circuit[f"{name}_table_{axis}0"]
        return start, start + (circuit[f"{name}_table_n{axis}"] - 1) * circuit[f"{name}_table_d{axis}"]
    try:
        # M2's gate and drain are read against its source, so x2 takes half the gate's
        # span and that much of the drain's
        gate = span("a2_z", "u")
        drain = span("a2_z", "w")
        x2 = (gate[0] / 2, gate[1] / 2)
        return {"x1": intersect(span("a1_y", "u"), [limit / (2 * circuit["a2_kc"]) for limit in gate]),
                "y1": intersect(span("a1_y", "w"), span("m3_z", "u")),
                "z": intersect(span("m3_z", "w"), (drain[0] + x2[1], drain[1] + x2[0])),
                "x2": x2}
    except KeyError as missing:
        raise MeasurementError(f"no table parameter {missing}") from None


def intersect(first, second):
    return max(first[0], second[0]), min(first[1], second[1])


def return_resistance(r_sw_b, balun):
    """DC resistance from one X2 node to ground: its switch, on a quarter of the time, and a
    quarter share of the half winding's loss resistance, which carries all four phases."""
    half = 2 * math.pi * balun["f_q"] * 2.25 * balun["l_primary"] / balun["q"]
    return 4 * r_sw_b + 4 * half


def run_values(circuit, f_lo, tones, reads, t_window, reference=None, dt=DT, t_settle=T_SETTLE):
    """Parameters of one run: tones as (offset, p_dbm) at f_lo + offset, reads at offsets."""
    values = dict(circuit)
    values.update(f_lo=f_lo, dt=dt, t_settle=t_settle, t_window=t_window, tones=len(tones),
                  reads=len(reads), f_reference=tones[0][0] if reference is None else reference)
    for n, (offset, p_dbm) in enumerate(tones):
        values[f"tone{n}_offset"] = offset
        values[f"tone{n}_emf"] = emf_volts(p_dbm)
        values[f"tone{n}_phase"] = 0.0
    for n, frequency in enumerate(reads):
        values[f"read{n}_frequency"] = frequency
    return values


def run_model(values, directory, name, binary=BINARY):
    """Run the model on a parameter file; its printed figures as a dict."""
    directory = Path(directory)
    parameters = directory / f"{name}.params"
    parameters.write_text("".join(f"{key} = {value:.12e}\n" for key, value in values.items()))
    if not Path(binary).is_file():
        raise MeasurementError(f"no model binary {binary} (make model)")
    result = subprocess.run([str(binary), f"+params={parameters}"], capture_output=True, text=True, timeout=600)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")

    printed = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"model run {name}: unreadable line {line!r}") from None
            if not math.isfinite(printed[match.group(1)]):
                raise MeasurementError(f"model run {name}: {match.group(1)} is not finite")
        elif line.strip() and not line.startswith("- "):
            raise MeasurementError(f"model run {name}: unreadable line {line!r}")
    if "steps" not in printed:
        raise MeasurementError(f"model run {name} printed no result")
    return printed


def within_ranges(printed, name, ranges):
    outside = [f"{node} from {printed['low_' + node]:.3g} to {printed['high_' + node]:.3g} V, beyond {low:g} to {high:g} V"
               for node, (low, high) in ranges.items()
               if printed["low_" + node] < low or printed["high_" + node] > high]
    if outside:
        raise OutsideRange(f"model run {name} leaves the fitted range: {', '.join(outside)}")
    return printed


class OutsideRange(MeasurementError):
    """A node swings beyond the deviations that its cubic was fitted over."""


def read_amplitudes(printed, count):
    try:
        return [(printed[f"read{n}_i_amp"], printed[f"read{n}_q_amp"]) for n in range(count)]
    except KeyError as missing:
        raise MeasurementError(f"model printed no {missing}") from None


def single_tone(circuit, directory, name, f_lo, offset, p_dbm, least=100e-9, large_signal=False):
    """Gain and S11 of one tone; a large-signal run reads the port currents from the tables."""
    values = run_values(circuit, f_lo, [(offset, p_dbm)], [offset], whole_window([offset], least))
    values["large_signal"] = 1.0 if large_signal else 0.0
    ranges = table_ranges(circuit) if large_signal else cubic_ranges(circuit)
    printed = within_ranges(run_model(values, directory, name), name, ranges)
    (i_amp, q_amp), = read_amplitudes(printed, 1)
    emf = emf_volts(p_dbm)
    return {"gain_i_db": gain_db(i_amp, emf), "gain_q_db": gain_db(q_amp, emf),
            "gain_db": min(gain_db(i_amp, emf), gain_db(q_amp, emf)), "s11_db": printed["s11_db"],
            "high_z": printed["high_z"], "low_z": printed["low_z"]}


def two_tone(circuit, directory, name, f_lo, tones, p_dbm, gain_at_im3):
    """IIP3 of the weaker of I and Q, from two equal tones whose IM3 falls at F_IM3."""
    window = whole_window([F_IM3, *tones], 1e-6)
    values = run_values(circuit, f_lo, [(tones[0], p_dbm), (tones[1], p_dbm)], [F_IM3], window, reference=F_IM3)
    (im3_i, im3_q), = read_amplitudes(within_ranges(run_model(values, directory, name), name,
                                                     cubic_ranges(circuit)), 1)
    return min(iip3_dbm(p_dbm, im3_i, gain_at_im3["gain_i_db"]), iip3_dbm(p_dbm, im3_q, gain_at_im3["gain_q_db"]))


def p1db_levels():
    levels, level = [], P1DB_START_DBM
    while level <= P1DB_STOP_DBM:
        levels.append(level)
        level += P1DB_COARSE_STEP_DB if level < P1DB_FINE_FROM_DBM else P1DB_STEP_DB
    return levels


def p1db_sweep(circuit, directory, f_lo, f_if):
    levels, gains = [P_SMALL_DBM], []
    gains.append(single_tone(circuit, directory, "p1db_small", f_lo, f_if, P_SMALL_DBM, large_signal=True)["gain_db"])
    for level in p1db_levels():
        try:
            gains.append(single_tone(circuit, directory, f"p1db_{level:+.0f}", f_lo, f_if, level,
                                     large_signal=True)["gain_db"])
        except OutsideRange:
            break
        levels.append(level)
        if gains[0] - gains[-1] >= 1.0:
            break
    return levels, gains


def model_figures(circuit, directory, f_lo, f_if):
    """The model's figures; one whose run leaves the fitted ranges is left out and reported."""
    figures, missing = {}, []

    def read(names, measure):
        try:
            figures.update(zip(names, measure()))
        except OutsideRange as error:
            missing.append(f"{', '.join(names)}: {error}")

    def wanted():
        result = single_tone(circuit, directory, "gain", f_lo, f_if, P_SMALL_DBM)
        return result["gain_db"], result["s11_db"]

    def edges():
        return [max(single_tone(circuit, directory, f"edge_{edge / 1e6:.0f}", edge, f_if, P_SMALL_DBM)["s11_db"]
                    for edge in EDGES)]

    def intermodulation():
        at_im3 = single_tone(circuit, directory, "gain_im3", f_lo, F_IM3, P_SMALL_DBM, least=1e-6)
        return (two_tone(circuit, directory, "oob", f_lo, OOB_TONES, P_OOB_DBM, at_im3),
                two_tone(circuit, directory, "inband", f_lo, IB_TONES, P_IB_DBM, at_im3))

    def compression_point():
        # the tables hold only over the deck's grids, so a sweep that leaves them before the
        # gain has fallen 1 dB gives a lower bound
        levels, gains = p1db_sweep(circuit, directory, f_lo, f_if)
        if gains[0] - min(gains) >= 1.0:
            return [p1db_dbm(levels, gains)]
        missing.append(f"p1db_dbm: the sweep left the tables at {levels[-1]:g} dBm before the gain fell 1 dB")
        return []

    read(["cg_db", "s11_db"], wanted)
    read(["s11_edge_db"], edges)
    read(["oob_iip3_dbm", "ib_iip3_dbm"], intermodulation)
    read(["p1db_dbm"], compression_point)
    for reason in missing:
        print(f"model: not printed: {reason}", file=sys.stderr)
    if not figures:
        raise MeasurementError("no figure of the model could be read")
    return figures


def bench(arguments):
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    f_if = environment("SIGNOFF_F_IF")
    circuit = block_parameters(directory, f_lo)
    figures = {name: circuit[name] for name in ("r_sw_a", "r_sw_b")}
    figures.update(model_figures(circuit, directory, f_lo, f_if))
    return figures


def check(arguments):
    """The model's conversion gain against one rx transient at the same corner."""
    directory = run_directory()
    f_lo = environment("SIGNOFF_F_LO")
    f_if = environment("SIGNOFF_F_IF")
    run_deck(ROOT / "benches" / "rx.sp", directory, "rx")
    transistors = post.rx(None)["cg_db"]
    circuit = block_parameters(directory, f_lo)
    model = single_tone(circuit, directory, "gain", f_lo, f_if, P_SMALL_DBM)["gain_db"]
    return {"cg_transistors_db": transistors, "cg_model_db": model, "cg_error_db": abs(model - transistors)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxmeas.model")
    parser.add_argument("bench", choices=["model", "model_check"])
    arguments = parser.parse_args(argv)
    try:
        print_figures(bench(arguments) if arguments.bench == "model" else check(arguments))
    except MeasurementError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
