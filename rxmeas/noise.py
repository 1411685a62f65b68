import math

import numpy as np

from rxmeas import MeasurementError

T0 = 290.0
R_A = 225.0
GAMMA = 2 / math.pi**2
HARMONIC_RATIO = 4.3


def kelvin(temp_c):
    if temp_c <= -273.15:
        raise MeasurementError(f"temperature {temp_c:g} C is below absolute zero")
    return temp_c + 273.15


def device_densities(columns, frequency):
    """Output noise density of each device (V/sqrt(Hz)) at one frequency of a noise plot."""
    if "frequency" not in columns:
        raise MeasurementError("noise plot has no frequency column")
    rows = np.flatnonzero(np.abs(columns["frequency"] - frequency) <= 1e-6 * frequency)
    if rows.size != 1:
        raise MeasurementError(f"noise plot has {rows.size} points at {frequency:g} Hz, expected 1")
    row = rows[0]

    # resistors are named onoise_<device>, MOSFETs onoise.<device>, and their parts follow as _<part> or .<part>
    names = [name for name in columns
             if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names
               if not any(name[:index] in known for index in range(8, len(name)) if name[index] in "_.")]
    if not devices:
        raise MeasurementError("noise plot has no onoise_<device> columns")
    densities = {name[7:]: float(columns[name][row]) for name in devices}

    # a device whose noise power came out negative reads nan, and then the total no longer
    # adds up; such devices must be replaced by held_switch_noise before any use
    if "onoise_spectrum" in columns and not any(math.isnan(value) for value in densities.values()):
        total = float(columns["onoise_spectrum"][row]) ** 2
        summed = sum(value**2 for value in densities.values())
        if abs(summed - total) > 1e-3 * total:
            raise MeasurementError(
                f"device noise adds to {summed:.4g} V^2/Hz but onoise_spectrum gives {total:.4g} V^2/Hz")
    return densities


def held_switch_noise(densities, held, ratios):
    """Replace each held-on switch's noise by that of its series reference resistor.

    The kit's thick-oxide switch models can give a fully-on device negative channel noise
    (nan in the plot, or too little). A held switch is in series with a reference resistor of
    ratio times its held resistance, so its thermal noise is the reference's divided by ratio.
    held maps a device name substring to the reference resistor's name substring, and ratios
    maps that reference to its ratio. A switch drawn as several devices (the fingers of an
    extracted layout) is a tuple of substrings, each naming one of them; their noise together
    is replaced.
    """
    result = dict(densities)
    for switch_texts, reference_text in held.items():
        ratio = ratios.get(reference_text)
        if ratio is None or not ratio > 0:
            raise MeasurementError(f"reference {reference_text} has no positive resistance ratio")
        if isinstance(switch_texts, str):
            switch_texts = (switch_texts,)
        switches = []
        for text in switch_texts:
            found = [name for name in densities if text.lower() in name.lower()]
            if len(found) != 1:
                raise MeasurementError(f"{text} must name one device, not {len(found)}")
            switches += found
        if len(set(switches)) != len(switches):
            raise MeasurementError(f"{', '.join(switch_texts)} name one device twice")
        references = [name for name in densities if reference_text.lower() in name.lower()]
        if len(references) != 1:
            raise MeasurementError(f"{reference_text} must name one device, not {len(references)}")
        reference = densities[references[0]]
        if not math.isfinite(reference):
            raise MeasurementError(f"reference {references[0]} has no finite noise")
        for name in switches:
            result[name] = 0.0
        result[switches[0]] = reference / math.sqrt(ratio)
    unknown = sorted(name for name, value in result.items() if not math.isfinite(value))
    if unknown:
        raise MeasurementError(f"{unknown[0]} has no finite noise")
    return result


def held_noise(densities, source, switch=(), m1=(), m2=()):
    """F_held and the noise shares of the held-phase bench, all devices at one temperature."""
    groups = {"source": source, "switch": switch, "m1": m1, "m2": m2}
    members = {}
    for group, substrings in groups.items():
        matched = {name for name in densities
                   if any(text.lower() in name.lower() for text in substrings)}
        if substrings and not matched:
            raise MeasurementError(f"no device name contains any of {', '.join(substrings)} ({group})")
        members[group] = matched
    if not source:
        raise MeasurementError("no source devices given")
    for first in groups:
        for second in groups:
            common = members[first] & members[second]
            if first < second and common:
                raise MeasurementError(f"{sorted(common)[0]} is both {first} and {second}")

    power = {name: value**2 for name, value in densities.items()}
    total = sum(power.values())
    source_side = sum(power[name] for name in members["source"] | members["switch"])
    if source_side <= 0:
        raise MeasurementError("source and switch devices make no noise")
    amplifier = total - source_side
    result = {"f_held": 1 + amplifier / source_side}
    for group in ("m1", "m2"):
        if groups[group]:
            result[f"share_{group}"] = sum(power[name] for name in members[group]) / total
    return result


def node_shares(densities, references, r_sw, r_a=R_A):
    """Share of the bench source's noise at the output that enters through each node.

    references maps a node to its series resistor's name substring and value. The resistor's
    noise gives the node's own power transfer |H|^2, and the node's source is 4 (r_a + r_sw)."""
    weights = {}
    for node, (text, ohms) in references.items():
        found = [name for name in densities if text.lower() in name.lower()]
        if len(found) != 1:
            raise MeasurementError(f"{text} must name one device, not {len(found)}")
        if not ohms > 0 or not r_sw.get(node, -1) >= 0:
            raise MeasurementError(f"node {node}: resistor of {ohms:g} ohm or no switch resistance")
        transfer = densities[found[0]] ** 2 / ohms
        if not math.isfinite(transfer):
            raise MeasurementError(f"{found[0]} has no finite noise")
        weights[node] = transfer * (r_a + r_sw[node])
    total = sum(weights.values())
    if total <= 0:
        raise MeasurementError("no node passes the source's noise")
    return {node: weight / total for node, weight in weights.items()}


def balun_factor(loss, temp_c):
    if loss < 1:
        raise MeasurementError(f"balun loss {loss:g} is below 1, a gain")
    return 1 + (loss - 1) * kelvin(temp_c) / T0


def dsb_noise_factor(f_held, temp_c, r_sw, balun_loss, r_a=R_A, gamma=GAMMA):
    if f_held < 1:
        raise MeasurementError(f"F_held of {f_held:g} is below 1")
    if r_sw < 0:
        raise MeasurementError(f"switch resistance {r_sw:g} ohm is negative")
    added = r_sw / r_a + (f_held - 1) * (r_a + r_sw) / (4 * gamma * r_a)

    # the harmonic term is source noise, so it is not scaled to the corner temperature
    mixer = 1 + kelvin(temp_c) / T0 * added + (r_a + r_sw) / (HARMONIC_RATIO * r_a)
    return balun_factor(balun_loss, temp_c) + balun_loss * (mixer - 1)


def dsb_nf_db(f_held, temp_c, r_sw, balun_loss, r_a=R_A, gamma=GAMMA):
    return 10 * math.log10(dsb_noise_factor(f_held, temp_c, r_sw, balun_loss, r_a, gamma))
