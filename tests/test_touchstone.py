import math
import re
from pathlib import Path

import numpy as np
import pytest

from jarnic.errors import MeasurementError
from jarnic.stability import rollett
from jarnic.touchstone import read_two_port

CASES = Path(__file__).parent / "cases"


def series_rc_closed_form(frequency):
    # 50 ohm and 10 pF in series between two 50 ohm ports, z in units of 50 ohm
    z = (50 + 1 / (2j * np.pi * frequency * 10e-12)) / 50
    s11 = z / (z + 2)
    s21 = 2 / (z + 2)
    delta = (z - 2) / (z + 2)
    return s11, s21, np.abs(delta)


def test_shunt_resistor_reads_its_closed_form():
    network = read_two_port(CASES / "shunt_100.s2p")

    assert network.f == pytest.approx([1e7, 1e8, 1e9, 1e10])
    assert network.s[:, 0, 0] == pytest.approx(np.full(4, -1 / 3), abs=1e-12)
    assert network.s[:, 1, 1] == pytest.approx(np.full(4, -1 / 3), abs=1e-12)
    assert network.s[:, 1, 0] == pytest.approx(np.full(4, 2 / 3), abs=1e-12)
    assert network.s[:, 0, 1] == pytest.approx(np.full(4, 2 / 3), abs=1e-12)


def test_shunt_resistor_stability():
    # Delta = 1/9 - 4/9, and K = (1 - 2/9 + 1/9) / (8/9)
    k, delta = rollett(read_two_port(CASES / "shunt_100.s2p").s)

    assert delta == pytest.approx(np.full(4, 1 / 3), abs=1e-12)
    assert k == pytest.approx(np.ones(4), abs=1e-12)


def test_attenuator_stability():
    # Delta = -1/4, and K = (1 + 1/16) / (2 / 4)
    k, delta = rollett(read_two_port(CASES / "pad_6db.s2p").s)

    assert delta == pytest.approx(np.full(3, 0.25), abs=1e-12)
    assert k == pytest.approx(np.full(3, 2.125), abs=1e-12)


def test_ngspice_series_rc_follows_its_closed_form():
    network = read_two_port(CASES / "series_rc.s2p")
    s11, s21, delta_expected = series_rc_closed_form(network.f)
    k, delta = rollett(network.s)

    assert network.f.size == 16
    assert network.f[0] == pytest.approx(1e7)
    assert network.f[-1] == pytest.approx(1e10)
    assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-5)
    assert network.s[:, 1, 1] == pytest.approx(s11, abs=1e-5)
    assert network.s[:, 1, 0] == pytest.approx(s21, abs=1e-5)
    assert network.s[:, 0, 1] == pytest.approx(s21, abs=1e-5)
    assert delta == pytest.approx(delta_expected, abs=1e-5)
    assert k == pytest.approx(np.ones(16), abs=1e-4)


def test_active_two_port_by_hand():
    # S11 = S22 = 0.5, S21 = 5: Delta = 0.25 - 0.5 S12 and K follows from it
    forward = np.array([[0.5, 0.1], [5.0, 0.5]])
    reverse = np.array([[0.5, -0.1], [5.0, 0.5]])

    k, delta = rollett(forward)
    assert delta == pytest.approx(0.25, abs=1e-12)
    assert k == pytest.approx(0.5625, abs=1e-12)

    k, delta = rollett(reverse)
    assert delta == pytest.approx(0.75, abs=1e-12)
    assert k == pytest.approx(1.0625, abs=1e-12)


def test_unilateral_two_port_has_infinite_k():
    k, delta = rollett(np.array([[0.2, 0.0], [3.0, 0.4]]))

    assert math.isinf(k)
    assert delta == pytest.approx(0.08, abs=1e-12)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.s2p"
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: no such file")):
        read_two_port(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: file is empty")):
        read_two_port(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0 0.5 oops 0.5 0.0 0.1 0.0\n")
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: not a readable Touchstone file")):
        read_two_port(path)


def test_short_row(tmp_path):
    path = tmp_path / "short.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0 0.5 0.0 0.5 0.0 0.1\n")
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: not a readable Touchstone file")):
        read_two_port(path)


def test_binary_garbage(tmp_path):
    path = tmp_path / "noise.s2p"
    path.write_bytes(np.random.default_rng(7).integers(0, 256, 300, dtype=np.uint8).tobytes())
    with pytest.raises(MeasurementError, match=str(path)):
        read_two_port(path)


def test_header_without_data(tmp_path):
    path = tmp_path / "header.s2p"
    path.write_text("! nothing below\n# Hz S RI R 50\n")
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: holds no frequency points")):
        read_two_port(path)


def test_nan_in_data(tmp_path):
    path = tmp_path / "nan.s2p"
    path.write_text("# Hz S RI R 50\n1e9 nan 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n")
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: holds NaN")):
        read_two_port(path)


def test_one_port_file(tmp_path):
    path = tmp_path / "reflection.s1p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0\n2e9 0.2 0.0\n")
    with pytest.raises(MeasurementError, match=re.escape(f"{path}: holds 1 ports, expected 2")):
        read_two_port(path)


def test_repeated_frequency(tmp_path):
    path = tmp_path / "repeated.s2p"
    row = "1e9 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n"
    path.write_text("# Hz S RI R 50\n" + row + row)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        read_two_port(path)


def test_wrong_reference_impedance(tmp_path):
    path = tmp_path / "ref75.s2p"
    path.write_text("# Hz S RI R 75\n1e9 0.1 0.0 0.5 0.0 0.5 0.0 0.1 0.0\n")
    with pytest.raises(MeasurementError, match="reference impedance is 75"):
        read_two_port(path)
