import argparse
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

from rxmeas import MeasurementError
from rxmeas.files import print_figures, run_directory
from rxmeas.netlist import spice_number, subckt_statements


class Network:
    """Resistors and devices of one flat subcircuit extracted with resistance."""

    def __init__(self, path, subckt, capacitance_only=False):
        self.resistors, self.devices = [], []
        for fields in subckt_statements(path, subckt):
            kind = fields[0][0].lower()
            if kind == "r":
                if len(fields) < 4 or "=" in fields[3]:
                    raise MeasurementError(f"{path}: resistor line not read: {' '.join(fields)}")
                value = spice_number(fields[3])
                if value <= 0:
                    raise MeasurementError(f"{path}: resistor {fields[0]} of {value:g} ohm")
                self.resistors.append((fields[1], fields[2], value))
            elif kind == "x":
                positional = [field for field in fields[1:] if "=" not in field]
                if len(positional) < 3:
                    raise MeasurementError(f"{path}: instance {fields[0]} has no terminals")
                parameters = {}
                for field in fields[1:]:
                    key, _, value = field.partition("=")
                    if value:
                        parameters[key.lower()] = spice_number(value)
                self.devices.append((fields[0], tuple(positional[:-1]), positional[-1].lower(), parameters))
        if not self.resistors and not capacitance_only:
            raise MeasurementError(f"{path}: {subckt} holds no resistors; was it extracted with resistance?")

    def terminals(self, model, net, position, where=None):
        """Terminal nodes of the devices of a model whose terminal at position lies on net;
        where, a {position: net} map, narrows the devices down."""
        found = set()
        for _, nodes, name, _ in self.devices:
            if name != model.lower() or len(nodes) <= position or not on_net(nodes[position], net):
                continue
            if where and not all(len(nodes) > other and on_net(nodes[other], wanted)
                                 for other, wanted in where.items()):
                continue
            found.add(nodes[position])
        return found

    def channel_terminals(self, model, net, gate, other):
        """Drain or source nodes on net of the transistors of a model with their gate on gate
        and their other channel terminal on other."""
        found = set()
        for _, nodes, name, _ in self.devices:
            if name != model.lower() or len(nodes) != 4 or not on_net(nodes[1], gate):
                continue
            for here, there in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                if on_net(here, net) and on_net(there, other):
                    found.add(here)
        return found

    def resistance(self, net, group_a, group_b):
        """Resistance between two groups of nodes of one net, each group joined into one node."""
        group_a, group_b = set(group_a), set(group_b)
        if not group_a or not group_b:
            raise MeasurementError(f"net {net}: an empty group of terminals")
        if group_a & group_b:
            raise MeasurementError(f"net {net}: the groups share {sorted(group_a & group_b)[0]}")
        for node in group_a | group_b:
            if not on_net(node, net):
                raise MeasurementError(f"node {node} is not on net {net}")

        edges = [(a, b, ohms) for a, b, ohms in self.resistors if on_net(a, net) and on_net(b, net)]
        nodes = sorted({node for a, b, _ in edges for node in (a, b)} | group_a | group_b)

        # group a is node 0 at 1 V, group b is node 1 at 0 V, the rest follow
        merged = {node: 0 for node in group_a} | {node: 1 for node in group_b}
        for node in nodes:
            merged.setdefault(node, len(merged) - len(group_a) - len(group_b) + 2)
        rows, columns, values = [], [], []
        for a, b, ohms in edges:
            i, j = merged[a], merged[b]
            if i != j:
                rows += [i, j, i, j]
                columns += [i, j, j, i]
                values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
        size = max(merged.values()) + 1
        conductance = sparse.csr_matrix((values, (rows, columns)), shape=(size, size))

        # pieces that reach neither group float and are dropped
        _, labels = csgraph.connected_components(conductance, directed=False)
        if labels[0] != labels[1]:
            raise MeasurementError(f"net {net}: the two groups are not joined by its resistors")
        keep = np.flatnonzero(labels == labels[0])
        unknown = keep[keep > 1]
        voltage = np.zeros(size)
        voltage[0] = 1.0
        if unknown.size:
            inner = conductance[unknown][:, unknown].tocsc()
            voltage[unknown] = spsolve(inner, -conductance[unknown][:, [0]].toarray().ravel())
        current = float((conductance[[0]] @ voltage)[0])
        if current <= 0:
            raise MeasurementError(f"net {net}: no current between the groups")
        return 1.0 / current


def on_net(node, net):
    """Whether an extracted node belongs to a net: the net itself or one of its pieces, which
    Magic names NET.nN and NET.tN (NET__* once renamed to the schematic's nets)."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + ".") or node.startswith(net + "__")


NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
A1_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8_lvt")
PHASES = 4
# the two phases of the I pair and of the Q pair
PAIRS = {"i": (0, 2), "q": (1, 3)}

# flattened so that every piece of a net is named after the net's label
EXTRACT_TCL = """crashbackups stop
drc off
gds read {gds}
load {cell}
flatten {flat}
load {flat}
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o {netlist}
quit -noprompt
"""


def core_paths(network):
    """Wiring resistance of quad A's paths in ohm: from each switch's fingers to its C_bb, C_c
    and A1 input, from each driver's output devices to its switch's gate fingers, and from the
    rf_a pin to every switch."""
    figures = {}
    rf_side = set()
    for phase in range(PHASES):
        node, gate = f"x1_{phase}", f"ga{phase}"
        switch = network.channel_terminals(NATIVE, node, gate, "rf_a")
        ends = {"cbb": network.terminals(MIM, node, 0, {1: "vss"}),
                "cc": network.terminals(MIM, node, 1, {0: f"xa2_{phase}_g"}),
                "a1": set().union(*(network.terminals(model, node, 1) for model in A1_MODELS))}
        for name, group in ends.items():
            figures[f"r_{name}_{phase}_ohm"] = network.resistance(node, switch, group)

        driver = set().union(*(network.channel_terminals(model, gate, f"lo_in{phase}", other)
                               for model in MOS_MODELS for other in ("vss", "vdd_lo")))
        figures[f"r_gate_{phase}_ohm"] = network.resistance(gate, driver, network.terminals(NATIVE, gate, 1))
        rf_side |= network.channel_terminals(NATIVE, "rf_a", gate, node)
    figures["r_rf_ohm"] = network.resistance("rf_a", {"rf_a"}, rf_side)
    return figures


def wiring_figures(paths):
    """The largest path of each kind and the largest difference within a pair of phases."""
    figures = dict(paths)
    for name in ("cbb", "cc", "a1", "gate"):
        values = [paths[f"r_{name}_{phase}_ohm"] for phase in range(PHASES)]
        figures[f"r_{name}_max_ohm"] = max(values)
    figures["r_baseband_max_ohm"] = max(figures[f"r_{name}_max_ohm"] for name in ("cbb", "cc", "a1"))
    differences = []
    for pair, (first, second) in PAIRS.items():
        for name in ("cbb", "cc", "a1"):
            difference = abs(paths[f"r_{name}_{first}_ohm"] - paths[f"r_{name}_{second}_ohm"])
            figures[f"r_{name}_{pair}_pair_ohm"] = difference
            differences.append(difference)
    figures["r_pair_difference_max_ohm"] = max(differences)
    return figures


def device_sizes(devices):
    """Summed size of the devices of each model, fingers and units added: w times l, or l alone
    where a device has no w (a resistor of fixed width). A merged device's w is already the
    sum of its fingers."""
    sizes = defaultdict(float)
    for name, _, model, parameters in devices:
        if "l" not in parameters:
            raise MeasurementError(f"device {name} has no l")
        sizes[model] += parameters.get("w", 1.0) * parameters["l"] * parameters.get("m", 1)
    return dict(sizes)


def same_circuit(network, netlist, subckt):
    """Fail unless the simulated netlist holds the devices that the extraction measured."""
    measured, simulated = device_sizes(network.devices), device_sizes(Network(netlist, subckt, True).devices)
    for model in sorted(set(measured) | set(simulated)):
        first, second = measured.get(model, 0.0), simulated.get(model, 0.0)
        if abs(first - second) > 0.01 * max(first, second):
            raise MeasurementError(f"{model}: {first:.4g} um2 measured against {second:.4g} um2 simulated; "
                                   "the layout is not the circuit that the benches simulate")


def extract(gds, cell, directory):
    """Magic's resistance extraction of a drawn cell, flattened, into directory."""
    flat = f"{cell}_flat"
    netlist = directory / f"{cell}_rc.spice"
    script = directory / "extract_rc.tcl"
    script.write_text(EXTRACT_TCL.format(gds=Path(gds).resolve(), cell=cell, flat=flat, netlist=netlist.name))
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise MeasurementError(f"no Magic start-up file at {rcfile}")
    with open(directory / "extract_rc.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=directory, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not netlist.is_file():
        raise MeasurementError(f"Magic's resistance extraction failed; see {directory / 'extract_rc.log'}")
    return netlist, flat


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxmeas.wiring")
    parser.add_argument("--gds", default="build/layout/rx_core.gds")
    parser.add_argument("--cell", default="rx_core")
    parser.add_argument("--netlist", help="an extracted netlist to read instead of extracting the layout")
    parser.add_argument("--subckt", help="its subcircuit (default: the cell's flattened name)")
    parser.add_argument("--simulated", help="the netlist that the benches simulate, whose devices the "
                                            "extraction must hold (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            netlist, subckt = arguments.netlist, arguments.subckt or f"{arguments.cell}_flat"
        else:
            netlist, subckt = extract(arguments.gds, arguments.cell, run_directory())
        network = Network(netlist, subckt)
        simulated = arguments.simulated or os.environ.get("SIGNOFF_NETLIST")
        if not simulated:
            raise MeasurementError("no simulated netlist to compare with (--simulated or SIGNOFF_NETLIST)")
        same_circuit(network, simulated, arguments.cell)
        print_figures(wiring_figures(core_paths(network)))
    except MeasurementError as error:
        print(f"rxmeas.wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
