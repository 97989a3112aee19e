import math
from pathlib import Path

import numpy as np
import pytest

from jarnic.errors import MeasurementError
from jarnic.raw import find_plot, read_raw
from jarnic.tone import gain_db, phasor, tone

GENERATED = Path(__file__).resolve().parents[1] / "build" / "test_cases"
FREQUENCY = 9e8


def jittered_time(cycles=320, points_per_cycle=30, seed=11):
    # Steps vary by +-40 % around the nominal, and the record ends off a cycle boundary
    rng = np.random.default_rng(seed)
    nominal = 1 / (FREQUENCY * points_per_cycle)
    steps = nominal * (1 + 0.8 * (rng.random(cycles * points_per_cycle) - 0.5))
    return 3.7e-11 + np.concatenate([[0.0], np.cumsum(steps)])


def sine(time, amplitude, phase, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)


def wrapped(angle):
    return math.remainder(angle, 2 * math.pi)


@pytest.mark.parametrize("phase", [0.7, -2.5, 3.0, -math.pi / 2])
def test_amplitude_and_phase_of_a_jittered_sine(phase):
    time = jittered_time()
    signal = sine(time, 0.123, phase, offset=0.9)

    amplitude, measured = tone(time, signal, FREQUENCY, 300)
    assert amplitude == pytest.approx(0.123, rel=1e-4)
    assert wrapped(measured - phase) == pytest.approx(0, abs=1e-4)


def test_dc_and_harmonics_fall_out():
    time = jittered_time()
    signal = sine(time, 0.05, 0.3, offset=1.1) + 0.02 * np.cos(4 * np.pi * FREQUENCY * time)
    signal += 0.01 * np.cos(6 * np.pi * FREQUENCY * time + 1.0)

    amplitude, phase = tone(time, signal, FREQUENCY, 300)
    assert amplitude == pytest.approx(0.05, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=1e-3)


def test_sine_has_phase_minus_quarter_cycle():
    time = jittered_time()
    amplitude, phase = tone(time, 0.2 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 300)

    assert amplitude == pytest.approx(0.2, rel=1e-4)
    assert phase == pytest.approx(-math.pi / 2, abs=1e-4)


def test_gain_of_two_in_both_orders():
    time = jittered_time()
    small = sine(time, 0.01, 0.4, offset=0.6)
    large = sine(time, 0.02, 1.1, offset=0.9)

    assert gain_db(time, large, small, FREQUENCY, 300) == pytest.approx(6.0206, abs=1e-3)
    assert gain_db(time, small, large, FREQUENCY, 300) == pytest.approx(-6.0206, abs=1e-3)


def test_inverted_output_shows_half_cycle():
    time = jittered_time()
    small = sine(time, 0.01, 0.4)
    inverted = -2 * small

    output = phasor(time, inverted, FREQUENCY, 300)
    source = phasor(time, small, FREQUENCY, 300)
    assert abs(output / source) == pytest.approx(2, rel=1e-4)
    assert abs(wrapped(np.angle(output / source) - math.pi)) < 1e-4


def test_linear_interpolation_is_close():
    time = jittered_time()
    amplitude, phase = tone(time, sine(time, 0.123, 0.7), FREQUENCY, 300, kind="linear")

    assert amplitude == pytest.approx(0.123, rel=1e-2)
    assert phase == pytest.approx(0.7, abs=1e-2)


def test_whole_record_can_be_used():
    time = np.linspace(0, 10 / FREQUENCY, 401)

    amplitude, phase = tone(time, sine(time, 1.0, 0.2), FREQUENCY, 10)
    assert amplitude == pytest.approx(1.0, rel=1e-5)
    assert phase == pytest.approx(0.2, abs=1e-5)


def test_fewer_cycles_than_asked():
    time = jittered_time(cycles=250)
    span = (time[-1] - time[0]) * FREQUENCY
    message = f"spans {span:.2f} cycles of 9e\\+08 Hz, fewer than the 300 asked"
    with pytest.raises(MeasurementError, match=message):
        tone(time, sine(time, 0.1, 0.0), FREQUENCY, 300)


def test_record_too_coarse():
    time = np.linspace(0, 100 / FREQUENCY, 401)
    with pytest.raises(MeasurementError, match="points a cycle"):
        tone(time, sine(time, 0.1, 0.0), FREQUENCY, 50)


def test_time_not_increasing():
    time = jittered_time()
    time[100] = time[99]
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        tone(time, sine(time, 0.1, 0.0), FREQUENCY, 300)


def test_nan_in_record():
    time = jittered_time()
    signal = sine(time, 0.1, 0.0)
    signal[-5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone(time, signal, FREQUENCY, 300)


def test_input_without_tone():
    time = jittered_time()
    with pytest.raises(MeasurementError, match="holds no tone"):
        gain_db(time, sine(time, 0.1, 0.0), np.zeros_like(time), FREQUENCY, 300)


def test_ngspice_rc_record():
    # 1 kohm and 1 pF at 100 MHz: |H| = 1 / sqrt(1 + (0.2 pi)^2), a lag of atan(0.2 pi)
    plot = find_plot(read_raw(GENERATED / "rc_binary.raw"), ["v(in)", "v(out)"])
    time = plot.scale
    output = phasor(time, plot.vector("v(out)"), 1e8, 3)
    source = phasor(time, plot.vector("v(in)"), 1e8, 3)
    ratio = output / source

    assert abs(source) == pytest.approx(1.0, rel=1e-4)
    assert np.angle(source) == pytest.approx(-math.pi / 2, abs=1e-4)
    assert 20 * math.log10(abs(ratio)) == pytest.approx(-1.44507, abs=0.02)
    assert np.angle(ratio) == pytest.approx(-math.atan(0.2 * math.pi), abs=5e-3)
