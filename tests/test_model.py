import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jarnic.errors import MeasurementError
from jarnic.model import cubic_in_surroundings, fit_admittance, fit_cubic, fit_noise, model_card, model_y, two_port

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATED = ROOT / "build" / "test_cases" / "model"
FIRST = 0.9e9
SECOND = 0.91e9
LEVELS = (-45.0, -40.0)


def admittance_records(name, gm=0.1):
    folder = GENERATED / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = (CASES / "model_admittance.sp").read_text().replace(".param gm_s = 0.1", f".param gm_s = {gm:g}")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on model_admittance.sp:\n{done.stdout}{done.stderr}")
    return folder / "forward.raw", folder / "reverse.raw"


@pytest.fixture(scope="module")
def known():
    frequency, y = two_port(*admittance_records("known"))
    return frequency, y, fit_admittance(frequency, y)


def test_known_admittance(known):
    _, _, parameters = known
    assert parameters["gin_s"] == pytest.approx(0.02, rel=0.01)
    assert parameters["cin_f"] == pytest.approx(1e-12, rel=0.01)
    assert parameters["gin_pole_hz"] > 100e9
    assert parameters["cfb_f"] == pytest.approx(50e-15, rel=0.01)
    assert parameters["gm_s"] == pytest.approx(0.1, rel=0.01)
    assert parameters["pole_hz"] == pytest.approx(2e9, rel=0.01)
    assert parameters["pole2_hz"] > 50e9
    assert parameters["rout_ohm"] == pytest.approx(100, rel=0.01)
    assert parameters["cout_f"] == pytest.approx(0.5e-12, rel=0.01)


def test_model_equations_give_back_the_record(known):
    frequency, y, parameters = known
    assert np.allclose(model_y(parameters, frequency), y, rtol=0.01, atol=1e-5)


def test_coupling_zero_is_found(known):
    frequency, y, _ = known
    coupled = y.copy()
    coupled[:, 0, 0] += 0.02 * (1j * frequency / (20e6 + 1j * frequency) - 1)
    parameters = fit_admittance(frequency, coupled)
    assert parameters["gin_zero_hz"] == pytest.approx(20e6, rel=0.05)
    assert parameters["gin_s"] == pytest.approx(0.02, rel=0.01)


def test_plain_conductance_has_no_coupling_zero(known):
    _, _, parameters = known
    assert parameters["gin_zero_hz"] < 1e6


def test_inverted_transfer_keeps_its_sign():
    frequency, y = two_port(*admittance_records("inverted", gm=-0.1))
    parameters = fit_admittance(frequency, y)
    assert parameters["gm_s"] == pytest.approx(-0.1, rel=0.01)


def test_missing_reverse_record_fails(known):
    forward, _ = admittance_records("known")
    with pytest.raises(MeasurementError, match="no such file"):
        two_port(forward, GENERATED / "absent" / "reverse.raw")


def test_garbled_record_fails():
    forward, _ = admittance_records("known")
    garbled = GENERATED / "garbled" / "reverse.raw"
    garbled.parent.mkdir(parents=True, exist_ok=True)
    garbled.write_bytes(b"Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 5\n\x00\x17junk")
    with pytest.raises(MeasurementError):
        two_port(forward, garbled)


def test_record_without_a_port_current_fails():
    forward, _ = admittance_records("known")
    folder = GENERATED / "no_current"
    folder.mkdir(parents=True, exist_ok=True)
    # the forward plot read back against a reverse plot that lacks i(v2)
    text = (CASES / "model_admittance.sp").read_text().replace("write reverse.raw v(rfin) v(rfout) i(v1) i(v2)",
                                                                 "write reverse.raw v(rfin) v(rfout) i(v1)")
    (folder / "deck.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, timeout=120, check=True)
    with pytest.raises(MeasurementError, match="i\\(v2\\)"):
        two_port(forward, folder / "reverse.raw")


def test_missing_noise_record_fails(known):
    _, _, parameters = known
    with pytest.raises(MeasurementError, match="no noise record"):
        fit_noise(parameters, {})
    absent = GENERATED / "absent"
    records = {name: (absent / "ac.raw", absent / "noise.raw") for name in ("matched", "shorted", "open")}
    with pytest.raises(MeasurementError, match="no such file"):
        fit_noise(parameters, records)


# two-tone records of a cubic, y = a1 (x + k x^3)


def write_raw(path, time, vectors):
    names = [("time", "time", time)] + [(name, "voltage", values) for name, values in vectors.items()]
    lines = ["Title: synthetic two-tone record", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(names)]
    table = np.column_stack([values for _, _, values in names]).astype("<f8")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    return path


def tone_records(name, amplifier):
    paths = []
    for label, level in zip(("low", "high"), LEVELS):
        time = 99e-9 + np.arange(0, 101e-9, 10e-12)
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        source = amplitude * (np.sin(2 * np.pi * FIRST * time) + np.sin(2 * np.pi * SECOND * time + 0.7))
        vectors = {"v(rfin)": 0.86 + source, "v(rfout)": 0.5 + amplifier(source)}
        paths.append(write_raw(GENERATED / f"{name}_{label}.raw", time, vectors))
    return paths


def cubic(linear, ratio):
    return lambda x: linear * (x + ratio * x**3)


# An intercept of 0.1 V at the input is -10 dBm from a matched 50 ohm source
INTERCEPT_V = 0.1
RATIO = -4 / (3 * INTERCEPT_V**2)


@pytest.mark.parametrize("linear", [10.0, -10.0])
def test_known_cubic_gives_its_intercept(linear):
    figures = fit_cubic(*tone_records(f"cubic_{linear:g}", cubic(linear, RATIO)))
    assert 20 * math.log10(figures["intercept_v"] / INTERCEPT_V) == pytest.approx(0, abs=0.1)
    assert figures["a3_over_a1"] == pytest.approx(RATIO, rel=0.025)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.05)


def test_expanding_cubic_is_positive():
    figures = fit_cubic(*tone_records("expanding", cubic(10.0, -RATIO)))
    assert figures["a3_over_a1"] == pytest.approx(-RATIO, rel=0.025)


def test_quadrupled_cubic_halves_the_intercept():
    figures = fit_cubic(*tone_records("quadrupled", cubic(10.0, 4 * RATIO)))
    assert figures["intercept_v"] == pytest.approx(INTERCEPT_V / 2, rel=0.012)


def test_fifth_order_slope_fails():
    # a fifth-order term alone makes IM3 grow by about 5 dB per dB, so no intercept is taken
    with pytest.raises(MeasurementError, match="cannot be extrapolated"):
        fit_cubic(*tone_records("quintic", lambda x: 10 * (x + 1e7 * x**5)))


def test_swapped_records_fail():
    low, high = tone_records("swapped", cubic(10.0, RATIO))
    with pytest.raises(MeasurementError):
        fit_cubic(high, low)


def test_cubic_without_feedback_is_unchanged(known):
    # with no feedback and no poles the drive's IM3 reaches RFOUT as the tones do, but for the
    # output pole, which parts 890 and 920 MHz from 900 MHz by under 0.1 %
    _, _, parameters = known
    plain = dict(parameters, cfb_f=0.0, pole_hz=1e15, pole2_hz=1e15)
    assert cubic_in_surroundings(plain, RATIO) == pytest.approx(RATIO, rel=1e-3)
    assert cubic_in_surroundings(parameters, RATIO) != pytest.approx(RATIO, rel=1e-3)


def test_model_card_lists_every_parameter(known):
    _, _, parameters = known
    card = model_card(dict(parameters, a3_over_a1=RATIO, en_v2_hz=1e-19, in_a2_hz=1e-22, zcor_ohm=25.0), "fit")
    assert card.startswith(".model fit jarnic_lna")
    assert "+ a3_over_a1=-133.333333" in card
