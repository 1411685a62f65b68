import math

import numpy as np
import pytest
from conftest import write_wrdata

from rxmeas import MeasurementError
from rxmeas.spectrum import floor_dbv, iip3_dbm, main, product_bins, spectrum, two_tone

STEP = 50e-12
TIME = np.arange(0, 1e-6 + STEP / 2, STEP)
TONE1, TONE2, PILOT = 80e6, 159e6, 3e6
GAIN = 10.0


def cosine(amplitude, frequency, phase=0.0, time=TIME):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def amplitude(p_dbm):
    """Peak incident amplitude that carries p_dbm into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def cubic_outputs(iip3_dbm_value, p_tone1, p_tone2, p_pilot=-60.0, time=TIME, lead=1.0):
    """I and Q of a memoryless cubic y = G (x + a3 x^3) on each output, Q lagging I by
    90 degrees (lead = 1) or leading it (lead = -1). Its IIP3 lies where A^2 = 4 / (3 |a3|)."""
    a3 = -4 / (3 * amplitude(iip3_dbm_value) ** 2)
    tones = [(amplitude(p_tone1), TONE1, 0.3), (amplitude(p_tone2), TONE2, 1.1), (amplitude(p_pilot), PILOT, -0.4)]
    outputs = []
    for shift in (0.0, -lead * math.pi / 2):
        x = sum(cosine(size, frequency, phase + shift, time) for size, frequency, phase in tones)
        outputs.append(GAIN * (x + a3 * x**3))
    return outputs


def measure(outputs, p_tone1=-30, p_tone2=-30, p_pilot=-60):
    return two_tone(TIME, *outputs, TONE1, TONE2, PILOT, p_tone1, p_tone2, p_pilot)[2]


def test_spectrum_amplitudes():
    values = (0.1 + cosine(0.02, PILOT, 0.5) + cosine(0.3, TONE1, -1.0) + cosine(1e-3, 200e6)
              + cosine(0.05, 2.44e9))
    frequencies, amplitudes = spectrum(TIME, values)
    assert frequencies.size == 201
    assert frequencies[3] == pytest.approx(3e6)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-9)
    assert amplitudes[3] == pytest.approx(0.02, rel=1e-9)
    assert amplitudes[80] == pytest.approx(0.3, rel=1e-9)
    assert amplitudes[200] == pytest.approx(1e-3, rel=1e-6)
    assert amplitudes[1] < 1e-12


def test_spectrum_rejects_partial_periods():
    part = TIME[TIME <= 0.9e-6 + STEP / 2]
    with pytest.raises(MeasurementError, match="whole periods"):
        spectrum(part, cosine(1.0, TONE1, time=part))
    longer = np.arange(0, 1.05e-6 + STEP / 2, STEP)
    with pytest.raises(MeasurementError, match="whole periods"):
        spectrum(longer, cosine(1.0, TONE1, time=longer))


@pytest.mark.parametrize("lead", [1.0, -1.0])
def test_cubic_gives_its_iip3(lead):
    figures = measure(cubic_outputs(0.0, -30, -30, lead=lead))
    assert figures["pilot_gain_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["pilot_gain_i_db"] == pytest.approx(20.0, abs=0.1)
    # G A^3 / A_ip3^2 with A at -40 dBV and A_ip3 at -10 dBV
    assert figures["im3_dbv"] == pytest.approx(-80.0, abs=0.1)
    assert figures["im3_q_dbv"] == pytest.approx(-80.0, abs=0.1)
    assert figures["oob_iip3_dbm"] == pytest.approx(0.0, abs=0.2)
    assert figures["oob_iip3_i_dbm"] == pytest.approx(0.0, abs=0.2)
    assert figures["pilot_image_db"] < -100

    stronger = measure(cubic_outputs(10.0, -30, -30, lead=lead))
    assert stronger["oob_iip3_dbm"] == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("p_tone1, p_tone2", [(-30, -36), (-36, -30)])
def test_unequal_tones(p_tone1, p_tone2):
    figures = measure(cubic_outputs(0.0, p_tone1, p_tone2), p_tone1, p_tone2)
    assert figures["oob_iip3_dbm"] == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("lead", [1.0, -1.0])
def test_image_below_the_lo_is_left_out(lead):
    # a tone at LO - 1 MHz, as large as the IM3 product, reaches each output at 1 MHz too
    in_phase, quadrature = cubic_outputs(0.0, -30, -30, lead=lead)
    image = 10 ** (-80 / 20)
    in_phase = in_phase + cosine(image, 1e6, 2.0)
    quadrature = quadrature + cosine(image, 1e6, 2.0 + lead * math.pi / 2)
    figures = measure((in_phase, quadrature))
    assert figures["oob_iip3_dbm"] == pytest.approx(0.0, abs=0.2)
    assert figures["im3_image_dbv"] == pytest.approx(-80.0, abs=0.1)
    assert abs(figures["oob_iip3_i_dbm"] - figures["oob_iip3_q_dbm"]) > 1.0


def test_iip3_formula():
    assert iip3_dbm(-20, -20, -80) == pytest.approx(10.0)
    assert iip3_dbm(-20, -26, -80) == pytest.approx(7.0)
    assert iip3_dbm(-26, -20, -80) == pytest.approx(4.0)


def test_floor_skips_products():
    assert {1, 3, 5, 77, 79, 80, 159} <= product_bins([80, 159, 3], 5)
    assert 8 not in product_bins([80, 159, 3], 5)
    for first, second in ((-120.0, -130.0), (-130.0, -120.0)):
        levels = [-200.0] * 201
        levels[5] = -60.0
        levels[8] = first
        levels[10] = second
        assert floor_dbv(levels, [TONE1, TONE2, PILOT]) == pytest.approx(-120.0)


def test_tones_must_sit_on_the_grid():
    outputs = cubic_outputs(0.0, -30, -30)
    with pytest.raises(MeasurementError, match="multiple"):
        two_tone(TIME, *outputs, 80.5e6, TONE2, PILOT, -30, -30, -60)
    with pytest.raises(MeasurementError, match="distinct"):
        two_tone(TIME, *outputs, TONE1, TONE2, 1e6, -30, -30, -60)


def run_folder(directory, time=TIME, log=None):
    in_phase, quadrature = cubic_outputs(10.0, -20, -20, -50, time)
    write_wrdata(directory / "two_tone.dat", {"time": time + 60e-9, "out_i": in_phase, "out_q": 0.5 * quadrature})
    (directory / "run.log").write_text(log or "p_tone_dbm = -2.000000e+01\np_pilot_dbm = -5.000000e+01\n"
                                       "if_tone1_hz = 8.0e+07\nif_tone2_hz = 1.59e+08\nif_pilot_hz = 3.0e+06\n")


def test_post_writes_its_files(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["oob_iip3_dbm"]) == pytest.approx(10.0, abs=0.2)
    assert float(printed["pilot_gain_q_db"]) == pytest.approx(20 - 6.02, abs=0.1)
    assert float(printed["pilot_gain_db"]) == pytest.approx(20 + 20 * math.log10(0.75), abs=0.1)
    lines = (tmp_path / "spectrum.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,i_dbv,q_dbv"
    assert len(lines) == 202
    assert "oob_iip3_dbm = " in (tmp_path / "figures.txt").read_text()


@pytest.mark.parametrize("damage", ["no data", "garbled row", "no scalar", "short window"])
def test_post_fails_on_bad_input(tmp_path, monkeypatch, capsys, damage):
    if damage == "short window":
        run_folder(tmp_path, time=TIME[TIME <= 0.5e-6 + 1e-9 + STEP / 2])
    else:
        run_folder(tmp_path)
    data = tmp_path / "two_tone.dat"
    if damage == "no data":
        data.unlink()
    elif damage == "garbled row":
        lines = data.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        data.write_text("\n".join(lines) + "\n")
    elif damage == "no scalar":
        (tmp_path / "run.log").write_text("p_tone_dbm = -2.0e+01\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "rxmeas.spectrum" in capsys.readouterr().err
    assert not (tmp_path / "spectrum.csv").exists()
