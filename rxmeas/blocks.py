import math
import os
from pathlib import Path

import numpy as np

from rxmeas import MeasurementError
from rxmeas.files import read_scalars, read_text, read_wrdata
from rxmeas.netlist import capacitance_on, instance
from rxmeas.spice import ROOT, run_deck

TEMPLATE = ROOT / "benches" / "model" / "phase.sp"
QUIESCENT = ("x1_q", "y1_q", "x2_q", "z_q", "vb2_q", "vbp_q")
TERMS = ("00", "10", "01", "20", "11", "02", "30", "21", "12", "03")
FIT_LIMIT = 0.02

# table, its two variables, and the current column of each cubic
CUBICS = {
    "a1_x": ("a1.dat", "x", "y", "i_x"),
    "a1_y": ("a1.dat", "x", "y", "i_y"),
    "m3_z": ("m3.dat", "y", "z", "i_z"),
    "a2_z": ("a2.dat", "g", "s", "i_z"),
}

# parameter and the port whose table ac_PORT.dat gives it
CAPACITANCES = {
    "c_a1_x": "a1_x", "c_a1_y": "a1_y",
    "c_a2_x1": "a2_x1", "c_a2_x2": "a2_x2", "c_a2_z": "a2_z",
    "c_m3_y": "m3_y", "c_m3_z": "m3_z",
    "c_qa_x": "qa_x", "c_qa_rf": "qa_rf", "c_qb_x": "qb_x", "c_qb_rf": "qb_rf",
    "c_in": "cin",
}

# parameter and the net, subcircuit and netlist of its estimated wire load
WIRING = {
    "c_s1_wire": ("netlist/rx_top.spice", "rx_top", "rfa"),
    "c_rfb_wire": ("netlist/rx_frontend.spice", "rx_frontend", "rfb"),
    "c_x2_wire": ("netlist/rx_frontend.spice", "rx_frontend", "x2_0"),
    "c_out_wire": ("netlist/rx_frontend.spice", "rx_frontend", "out_ip"),
}

INPUT_CAPACITOR = ("netlist/rx_top.spice", "rx_top", "xcin")


def polynomial_fit(variables, current, exponents, limit=FIT_LIMIT):
    """Least-squares polynomial with the given exponents of each variable.

    Returns the coefficients, in the order of exponents, and the worst residual against the
    largest current of the table. Raises when that residual exceeds limit.
    """
    current = np.asarray(current, dtype=float)
    variables = [np.asarray(values, dtype=float) for values in variables]
    if any(values.shape != current.shape for values in variables) or current.ndim != 1:
        raise MeasurementError("the variables and the current differ in length")
    if not all(np.all(np.isfinite(values)) for values in [current, *variables]):
        raise MeasurementError("the table holds a value that is not finite")
    degree = max(max(powers) for powers in exponents)
    if len(current) <= len(exponents):
        raise MeasurementError(f"{len(current)} points for {len(exponents)} coefficients")
    for number, values in enumerate(variables):
        if len(np.unique(values)) <= degree:
            raise MeasurementError(f"variable {number + 1} takes fewer than {degree + 1} values")
    largest = np.max(np.abs(current))
    if largest == 0:
        raise MeasurementError("the current is zero everywhere")

    # each variable scaled to at most 1, for the conditioning of the fit
    scales = [np.max(np.abs(values)) for values in variables]
    basis = np.column_stack([np.prod([(values / scale) ** power
                                      for values, scale, power in zip(variables, scales, powers)], axis=0)
                             for powers in exponents])
    scaled, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < len(exponents):
        raise MeasurementError("the points do not determine every coefficient")
    residual = float(np.max(np.abs(basis @ scaled - current)) / largest)
    if residual > limit:
        raise MeasurementError(f"the fit misses by {100 * residual:.2f}% of the largest current, "
                               f"more than {100 * limit:g}%")
    coefficients = [value / np.prod([scale ** power for scale, power in zip(scales, powers)])
                    for value, powers in zip(scaled, exponents)]
    return [float(value) for value in coefficients], residual


def origin_slopes(first, second, current):
    """Slopes of the current at the origin of a grid, from a quartic through the five points on
    each axis nearest the origin."""
    first, second, current = (np.asarray(values, dtype=float) for values in (first, second, current))
    slopes = []
    for along, across in ((first, second), (second, first)):
        on_axis = np.flatnonzero(np.isclose(across, 0.0, atol=1e-9))
        nearest = on_axis[np.argsort(np.abs(along[on_axis]))][:5]
        if len(nearest) < 5 or len(np.unique(along[nearest])) < 5:
            raise MeasurementError("the grid has fewer than five points on an axis through its origin")
        slopes.append(float(np.polyfit(along[nearest], current[nearest], 4)[3]))
    return slopes


def fit_cubic(first, second, current, limit=FIT_LIMIT):
    """Two-variable cubic: coefficients c_ij by TERMS (i the power of first) and the residual.

    The linear terms are the slopes at the origin, so that the small-signal gains are those of
    the cells, and the other terms are fitted to what remains.
    """
    polynomial_fit([first, second], current, [(int(term[0]), int(term[1])) for term in TERMS], limit=math.inf)
    slope_first, slope_second = origin_slopes(first, second, current)
    remainder = (np.asarray(current, dtype=float) - slope_first * np.asarray(first, dtype=float)
                 - slope_second * np.asarray(second, dtype=float))
    terms = [term for term in TERMS if term not in ("10", "01")]
    exponents = [(int(term[0]), int(term[1])) for term in terms]
    coefficients, _ = polynomial_fit([first, second], remainder, exponents, limit=math.inf)
    fitted = dict(zip(terms, coefficients))
    fitted["10"], fitted["01"] = slope_first, slope_second

    first, second, current = (np.asarray(values, dtype=float) for values in (first, second, current))
    model = sum(value * first ** int(term[0]) * second ** int(term[1]) for term, value in fitted.items())
    residual = float(np.max(np.abs(model - current)) / np.max(np.abs(current)))
    if residual > limit:
        raise MeasurementError(f"the fit misses by {100 * residual:.2f}% of the largest current, "
                               f"more than {100 * limit:g}%")
    return {term: fitted[term] for term in TERMS}, residual


# shares of a grid, about its origin, that a cubic is tried on, the whole grid first
SHARES = (1.0, 0.75, 0.5, 0.35, 0.25)


def fit_table(path, first, second, current, limit=FIT_LIMIT):
    """The cubic of the largest share of the grid that it fits within limit, its residual and
    the spans of both variables that it holds over."""
    columns = read_wrdata(path, (first, second, current))
    u, w, i = (np.asarray(columns[name], dtype=float) for name in (first, second, current))
    failure = None
    for share in SHARES:
        span_u, span_w = share * np.max(np.abs(u)), share * np.max(np.abs(w))
        inside = (np.abs(u) <= span_u * (1 + 1e-6)) & (np.abs(w) <= span_w * (1 + 1e-6))
        try:
            coefficients, residual = fit_cubic(u[inside], w[inside], i[inside], limit)
        except MeasurementError as error:
            failure = failure or error
            continue
        return coefficients, residual, (float(span_u), float(span_w))
    raise MeasurementError(f"{path}: {current} on ({first}, {second}): {failure}")


def slope_at_zero(path, variable, current, limit=FIT_LIMIT):
    """Slope at zero of a one-variable sweep, from a quartic through its five points nearest
    zero, and the residual of a cubic over the whole sweep."""
    columns = read_wrdata(path, (variable, current))
    try:
        _, residual = polynomial_fit([columns[variable]], columns[current], [(0,), (1,), (2,), (3,)], limit)
        nearest = np.argsort(np.abs(columns[variable]))[:5]
        if len(np.unique(columns[variable][nearest])) < 5:
            raise MeasurementError("fewer than five points about zero")
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {current} on {variable}: {error}") from None
    return float(np.polyfit(columns[variable][nearest], columns[current][nearest], 4)[3]), residual


# wide tables of the large-signal runs: file, the two variables and the current
TABLES = {
    "a1_x": ("a1_wide.dat", "x", "y", "i_x"),
    "a1_y": ("a1_wide.dat", "x", "y", "i_y"),
    "m3_z": ("m3_wide.dat", "y", "z", "i_z"),
    "a2_z": ("a2_wide.dat", "g", "z", "i_z"),
}


def grid_table(first, second, current):
    """A full, evenly stepped grid as (first values, second values, current[i, j])."""
    first, second, current = (np.asarray(values, dtype=float) for values in (first, second, current))
    axes = []
    for values in (first, second):
        axis = np.unique(np.round(values, 9))
        steps = np.diff(axis)
        if len(axis) < 2 or not np.allclose(steps, steps[0], rtol=1e-3):
            raise MeasurementError("the grid is not evenly stepped")
        axes.append(axis)
    if len(current) != len(axes[0]) * len(axes[1]):
        raise MeasurementError(f"{len(current)} points for a grid of {len(axes[0])} by {len(axes[1])}")
    grid = np.full((len(axes[0]), len(axes[1])), np.nan)
    rows = np.searchsorted(axes[0], np.round(first, 9))
    columns = np.searchsorted(axes[1], np.round(second, 9))
    grid[rows, columns] = current
    if np.isnan(grid).any() or not np.isfinite(grid).all():
        raise MeasurementError("the grid has a missing or repeated point")
    return axes[0], axes[1], grid


def phase_tables(directory):
    """The wide grids of the port currents, for the large-signal runs of the model."""
    tables = {}
    for name, (table, first, second, current) in TABLES.items():
        path = Path(directory) / table
        columns = read_wrdata(path, (first, second, current))
        try:
            tables[name] = grid_table(columns[first], columns[second], columns[current])
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return tables


def admittance(path):
    """Frequency and complex admittance, current over voltage, of a one-row AC table."""
    columns = read_wrdata(path, ("frequency", "v_re", "v_im", "i_re", "i_im"))
    if len(columns["frequency"]) != 1:
        raise MeasurementError(f"{path}: {len(columns['frequency'])} frequencies, one expected")
    frequency = float(columns["frequency"][0])
    voltage = complex(columns["v_re"][0], columns["v_im"][0])
    current = complex(columns["i_re"][0], columns["i_im"][0])
    if frequency <= 0:
        raise MeasurementError(f"{path}: frequency {frequency:g} Hz")
    if voltage == 0:
        raise MeasurementError(f"{path}: no drive voltage")
    return frequency, current / voltage


def capacitance(path):
    """Im(Y)/omega of a port from its AC table."""
    frequency, y = admittance(path)
    return y.imag / (2 * math.pi * frequency)


def phase_parameters(directory):
    """The model's parameters of one phase and the quads from what benches/model/phase.sp wrote."""
    directory = Path(directory)
    parameters = read_scalars(directory / "quiescent.txt", QUIESCENT)

    for name, (table, first, second, current) in CUBICS.items():
        coefficients, residual, spans = fit_table(directory / table, first, second, current)
        parameters.update({f"{name}_{term}": value for term, value in coefficients.items()})
        parameters[f"{name}_residual"] = residual
        parameters[f"{name}_span_u"], parameters[f"{name}_span_w"] = spans
    parameters["a2_z_z"], parameters["a2_z_z_residual"] = slope_at_zero(directory / "a2_z.dat", "z", "i_z")

    # the AC transconductance of M2's coupled gate over the DC one
    _, y_coupled = admittance(directory / "ac_kc.dat")
    if parameters["a2_z_10"] <= 0:
        raise MeasurementError(f"{directory}: M2's transconductance a2_z_10 is {parameters['a2_z_10']:g} S")
    parameters["a2_kc"] = y_coupled.real / parameters["a2_z_10"]

    for name, port in CAPACITANCES.items():
        parameters[name] = capacitance(directory / f"ac_{port}.dat")
        if parameters[name] <= 0:
            raise MeasurementError(f"{directory}: {name} is {parameters[name]:g} F")
    return parameters


def rf_wiring(root=ROOT):
    """Estimated wire loads of the RF and baseband nets, from the netlists above the cells."""
    root = Path(root)
    return {name: capacitance_on(root / path, subckt, net) for name, (path, subckt, net) in WIRING.items()}


def input_capacitor(root=ROOT):
    """A subcircuit c_in (ports a b) holding rx_top's C_in device as it is placed there."""
    path, subckt, name = INPUT_CAPACITOR
    nets, model, parameters = instance(Path(root) / path, subckt, name)
    if len(nets) != 2:
        raise MeasurementError(f"{path}: {name} has {len(nets)} nets, two expected")
    return "\n".join([".subckt c_in a b", " ".join([name, "a", "b", model, *parameters]), ".ends c_in", ""])


def run_phase(directory, return_resistance, header=None, netlist=None, root=ROOT):
    """Run benches/model/phase.sp in directory, with rx_top's C_in added to the cells and x2's
    DC return resistance; the log is phase.log and phase_parameters reads the rest."""
    if not return_resistance > 0:
        raise MeasurementError(f"x2's return resistance is {return_resistance:g} ohm")
    directory = Path(directory)
    if netlist is None:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise MeasurementError("SIGNOFF_NETLIST is not set")
    _, cells = read_text(netlist)
    combined = directory / "phase_cells.spice"
    combined.write_text(cells.rstrip("\n") + "\n\n" + input_capacitor(root)
                        + f".param r_return = {return_resistance:.6g}\n")
    return run_deck(TEMPLATE, directory, "phase", header=header, netlist=combined, root=root)
