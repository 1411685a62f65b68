import csv
import itertools
import math
import sys

import numpy as np

from rxmeas import MeasurementError
from rxmeas.files import print_figures, read_scalars, read_wrdata, run_directory
from rxmeas.transient import window

RESOLUTION = 1e6
HIGHEST = 200e6
PORT_OHMS = 50.0

# the floor is read where no product of the three tones up to this order falls
FLOOR_BAND = (2e6, 20e6)
FLOOR_ORDER = 5

SCALARS = ["p_tone_dbm", "p_pilot_dbm", "if_tone1_hz", "if_tone2_hz", "if_pilot_hz"]


def _grid(time, waveforms, resolution, highest):
    """Samples in the window, bin spacing in FFT bins and the number of bins up to highest."""
    count = window(time, [resolution])
    for values in waveforms:
        if np.shape(values) != np.shape(time):
            raise MeasurementError(f"{np.size(values)} values for {np.size(time)} time points")
        if not np.all(np.isfinite(values[:count])):
            raise MeasurementError("waveform holds a value that is not finite")
    step = (time[count - 1] - time[0]) / (count - 1)
    cycles = round(count * step * resolution)
    bins = round(highest / resolution)
    if bins * cycles >= count / 2:
        raise MeasurementError(f"{highest:g} Hz is above half the sample rate")
    return count, cycles, bins


def spectrum(time, values, resolution=RESOLUTION, highest=HIGHEST):
    """Frequencies and peak amplitudes at every multiple of resolution from 0 to highest."""
    values = np.asarray(values, dtype=float)
    count, cycles, bins = _grid(time, [values], resolution, highest)
    transform = np.fft.rfft(values[:count])[: bins * cycles + 1 : cycles] / count
    amplitudes = np.abs(transform)
    amplitudes[1:] *= 2
    return resolution * np.arange(bins + 1), amplitudes


def sidebands(time, in_phase, quadrature, resolution=RESOLUTION, highest=HIGHEST):
    """Amplitudes of I + jQ at +f and at -f for every multiple f of resolution up to highest.

    A tone above the LO lands on one side and its image below the LO on the other, which
    the I or Q output alone cannot tell apart.
    """
    in_phase = np.asarray(in_phase, dtype=float)
    quadrature = np.asarray(quadrature, dtype=float)
    count, cycles, bins = _grid(time, [in_phase, quadrature], resolution, highest)
    transform = np.fft.fft(in_phase[:count] + 1j * quadrature[:count]) / count
    indices = cycles * np.arange(bins + 1)
    return np.abs(transform[indices]), np.abs(transform[-indices % count])


def dbv(amplitude):
    if not amplitude > 0:
        raise MeasurementError("zero amplitude has no level in dBV")
    return 20 * math.log10(amplitude)


def incident_dbv(p_dbm, resistance=PORT_OHMS):
    """Peak level of the incident wave that carries p_dbm into the port's resistance."""
    return p_dbm + 10 * math.log10(2 * resistance * 1e-3)


def iip3_dbm(p_tone1_dbm, p_tone2_dbm, p_im3_in_dbm):
    """Input IP3 from the input-referred product at 2 f1 - f2, which grows as 2 P1 + P2."""
    return (2 * p_tone1_dbm + p_tone2_dbm - p_im3_in_dbm) / 2


def bin_index(frequency, resolution=RESOLUTION):
    index = round(frequency / resolution)
    if index < 1 or abs(frequency - index * resolution) > 1e-6 * resolution:
        raise MeasurementError(f"{frequency:g} Hz is not a multiple of {resolution:g} Hz")
    return index


def product_bins(indices, order):
    """Bins of every intermodulation product of the tones up to order, harmonics included."""
    found = set()
    for weights in itertools.product(range(-order, order + 1), repeat=len(indices)):
        if 0 < sum(map(abs, weights)) <= order:
            found.add(abs(sum(weight * index for weight, index in zip(weights, indices))))
    return found


def floor_dbv(levels, tones, resolution=RESOLUTION, band=FLOOR_BAND, order=FLOOR_ORDER):
    """Highest level in band among the bins that no product of the tones reaches."""
    taken = product_bins([bin_index(tone, resolution) for tone in tones], order)
    low, high = (bin_index(edge, resolution) for edge in band)
    quiet = [index for index in range(low, high + 1) if index not in taken]
    if not quiet:
        raise MeasurementError(f"every bin from {band[0]:g} to {band[1]:g} Hz holds a product of the tones")
    if high >= len(levels):
        raise MeasurementError(f"the spectrum ends below {band[1]:g} Hz")
    return max(levels[index] for index in quiet)


def tone_figures(levels, indices, tones, p_tone1_dbm, p_tone2_dbm, p_pilot_dbm, suffix, resolution):
    found = {name: levels[index] for name, index in indices.items()}
    im3_in = p_pilot_dbm + found["im3"] - found["pilot"]
    floor = floor_dbv(levels, tones, resolution)
    figures = {f"{name}{suffix}_dbv": level for name, level in found.items()}
    figures.update({f"pilot_gain{suffix}_db": found["pilot"] - incident_dbv(p_pilot_dbm),
                    f"im3_in{suffix}_dbm": im3_in,
                    f"oob_iip3{suffix}_dbm": iip3_dbm(p_tone1_dbm, p_tone2_dbm, im3_in),
                    f"floor{suffix}_dbv": floor,
                    f"im3_above_floor{suffix}_db": found["im3"] - floor})
    return figures


def two_tone(time, in_phase, quadrature, tone1, tone2, pilot, p_tone1_dbm, p_tone2_dbm, p_pilot_dbm,
             resolution=RESOLUTION, highest=HIGHEST):
    """Levels at the I and Q outputs and on the quadrature output's upper sideband, with the
    pilot gain and IIP3 of each. The tones are given at their offsets above the LO, so the
    product 2 f1 - f2 lands at |2 tone1 - tone2|. The unsuffixed IIP3 is the quadrature one.
    """
    im3 = abs(2 * tone1 - tone2)
    tones = [tone1, tone2, pilot]
    named = {"pilot": pilot, "im3": im3, "tone1": tone1, "tone2": tone2}
    indices = {name: bin_index(frequency, resolution) for name, frequency in named.items()}
    if len(set(indices.values())) < len(indices):
        raise MeasurementError("the pilot, the IM3 product and the tones do not lie in distinct bins")
    if max(indices.values()) > round(highest / resolution):
        raise MeasurementError(f"a tone lies above {highest:g} Hz")

    levels = {}
    figures = {"p_in_dbm": p_tone1_dbm, "p_tone2_dbm": p_tone2_dbm, "p_pilot_dbm": p_pilot_dbm}
    for branch, values in (("i", in_phase), ("q", quadrature)):
        frequencies, amplitudes = spectrum(time, values, resolution, highest)
        levels[branch] = [dbv(amplitude) for amplitude in amplitudes]
        figures.update(tone_figures(levels[branch], indices, tones, p_tone1_dbm, p_tone2_dbm, p_pilot_dbm,
                                    f"_{branch}", resolution))

    # the sideband that holds the pilot lies above the LO, whichever output leads
    positive, negative = sidebands(time, in_phase, quadrature, resolution, highest)
    pilot_index = indices["pilot"]
    upper, lower = (positive, negative) if positive[pilot_index] >= negative[pilot_index] else (negative, positive)
    upper_levels = [dbv(amplitude) for amplitude in upper]
    figures.update(tone_figures(upper_levels, indices, tones, p_tone1_dbm, p_tone2_dbm, p_pilot_dbm, "",
                                resolution))
    figures["im3_image_dbv"] = dbv(lower[indices["im3"]])
    figures["pilot_image_db"] = dbv(lower[pilot_index]) - figures["pilot_dbv"]
    return frequencies, levels, figures


def write_spectrum(path, frequencies, levels):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["frequency_hz", *(f"{branch}_dbv" for branch in levels)])
        for row, frequency in enumerate(frequencies):
            table.writerow([f"{frequency:.0f}", *(f"{levels[branch][row]:.4f}" for branch in levels)])


def write_figures(path, figures):
    path.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in figures.items()))


def two_tone_bench():
    directory = run_directory()
    scalars = read_scalars(directory / "run.log", SCALARS)
    data = read_wrdata(directory / "two_tone.dat", ["time", "out_i", "out_q"])
    frequencies, levels, figures = two_tone(
        data["time"], data["out_i"], data["out_q"],
        scalars["if_tone1_hz"], scalars["if_tone2_hz"], scalars["if_pilot_hz"],
        scalars["p_tone_dbm"], scalars["p_tone_dbm"], scalars["p_pilot_dbm"])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    write_spectrum(directory / "spectrum.csv", frequencies, levels)
    write_figures(directory / "figures.txt", figures)
    return figures


def main():
    try:
        print_figures(two_tone_bench())
    except MeasurementError as error:
        print(f"rxmeas.spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
