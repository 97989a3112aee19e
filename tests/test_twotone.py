import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jarnic.errors import MeasurementError
from jarnic.twotone import main, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATED = ROOT / "build" / "test_cases" / "twotone"
FIRST = 0.9e9
SECOND = 0.91e9
LEVELS = (-45.0, -40.0)
GAIN = 10.0


def intercept_dbm(linear, cubic):
    # A^2 = (4/3) |a1 / a3| at the input, as available power from 50 ohm
    amplitude_squared = 4 / 3 * abs(linear / cubic)
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


def cubic_for(iip3_dbm, linear=GAIN):
    amplitude_squared = 2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)
    return -4 / 3 * linear / amplitude_squared


def jittered_time(span=101e-9, step=10e-12, seed=5):
    # steps vary by +-40 % and the record starts off the beat period
    rng = np.random.default_rng(seed)
    count = int(span / step)
    steps = step * (1 + 0.8 * (rng.random(count) - 0.5))
    time = 99e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 99e-9 + span]


def tone_pair(time, level_dbm, first=FIRST, second=SECOND, balance_db=0.0):
    # the matched input carries half the EMF
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    second_amplitude = amplitude * 10 ** (-balance_db / 20)
    return amplitude * np.sin(2 * np.pi * first * time) + second_amplitude * np.sin(
        2 * np.pi * second * time
    )


def write_raw(path, time, vectors):
    names = [("time", "time", time)] + [(name, "voltage", values) for name, values in vectors.items()]
    lines = [
        "Title: synthetic two-tone record",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {time.size}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(names)]
    table = np.column_stack([values for _, _, values in names]).astype("<f8")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    return path


def records(name, amplifier, levels=LEVELS, **tones):
    paths = []
    for label, level in zip(("low", "high"), levels):
        time = jittered_time()
        source = tone_pair(time, level, **tones)
        output = 0.4 + amplifier(source, time)
        vectors = {"v(rfin)": 0.86 + source, "v(rfout)": output}
        paths.append(write_raw(GENERATED / f"{name}_{label}.raw", time, vectors))
    return paths


def cubic(linear, third):
    return lambda x, time: linear * x + third * x**3


def run(paths, levels=LEVELS, first=FIRST, second=SECOND):
    return measure(paths[0], paths[1], levels[0], levels[1], first, second, "rfin", "rfout")


@pytest.mark.parametrize("iip3", [-10.0, 0.0, 10.0])
def test_known_intercept(iip3):
    third = cubic_for(iip3)
    assert intercept_dbm(GAIN, third) == pytest.approx(iip3, abs=1e-12)

    figures = run(records(f"cubic_{iip3:g}", cubic(GAIN, third)))
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(iip3, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20, abs=0.1)
    assert figures["im3_dbc"] == pytest.approx(2 * (LEVELS[1] - iip3), abs=0.2)


def test_expanding_cubic_has_the_same_intercept():
    figures = run(records("expanding", cubic(GAIN, -cubic_for(-10.0))))
    assert figures["iip3_dbm"] == pytest.approx(-10, abs=0.1)


def test_intercept_off_by_a_factor_of_two():
    # four times the cubic halves the intercept amplitude, 6.02 dB down
    nominal = -10.0
    figures = run(records("halved", cubic(GAIN, 4 * cubic_for(nominal))))

    assert figures["iip3_dbm"] == pytest.approx(nominal - 20 * math.log10(2), abs=0.1)
    assert abs(figures["iip3_dbm"] - nominal) > 5.9


def test_im3_is_read_at_the_products_only():
    # lines of other orders at 880, 930, 1810 and 2710 MHz, 20 dB above the IM3, change nothing
    third = cubic_for(-10.0)

    def decoyed(x, time):
        amplitude = abs(x).max() / 2
        decoy = 10 * 0.75 * abs(third) * amplitude**3
        lines = sum(decoy * np.cos(2 * np.pi * frequency * time) for frequency in (0.88e9, 0.93e9, 1.81e9, 2.71e9))
        return GAIN * x + third * x**3 + lines

    figures = run(records("decoyed", decoyed))
    assert figures["iip3_dbm"] == pytest.approx(-10, abs=0.1)


def test_tones_at_other_frequencies_fail():
    # 900 and 920 MHz put a tone where the upper IM3 is read
    paths = records("spaced", cubic(GAIN, cubic_for(-10.0)), second=0.92e9)
    with pytest.raises(MeasurementError, match="tone"):
        run(paths)


def test_wrong_tone_pair_asked_fails():
    paths = records("asked", cubic(GAIN, cubic_for(-10.0)))
    with pytest.raises(MeasurementError, match="tone"):
        run(paths, second=0.92e9)


def test_unequal_tones_fail():
    paths = records("unequal", cubic(GAIN, cubic_for(-10.0)), balance_db=3.0)
    with pytest.raises(MeasurementError, match="differ by 3.00 dB"):
        run(paths)


def test_swapped_levels_fail():
    low, high = records("swapped", cubic(GAIN, cubic_for(-10.0)))
    with pytest.raises(MeasurementError, match="swapped or mislabelled"):
        run([high, low])


def test_fifth_order_slope_fails():
    fifth = lambda x, time: GAIN * x - 4e7 * x**5
    with pytest.raises(MeasurementError, match=r"grows by 5\.\d\d and 5\.\d\d dB per dB"):
        run(records("fifth", fifth))


def test_fixed_spur_slope_fails():
    def spurred(x, time):
        spur = 1e-6 * (np.cos(2 * np.pi * 0.89e9 * time) + np.cos(2 * np.pi * 0.92e9 * time))
        return GAIN * x + spur

    with pytest.raises(MeasurementError, match="cannot be extrapolated"):
        run(records("spurred", spurred))


def test_record_shorter_than_the_beat_period_fails():
    paths = []
    for label, level in zip(("low", "high"), LEVELS):
        time = jittered_time(span=90e-9)
        source = tone_pair(time, level)
        paths.append(write_raw(GENERATED / f"short_{label}.raw", time, {"rfin": source, "rfout": GAIN * source}))
    with pytest.raises(MeasurementError, match="shorter than the beat period"):
        run(paths)


def test_missing_vector_fails():
    time = jittered_time()
    low, high = records("whole", cubic(GAIN, cubic_for(-10.0)))
    lone = write_raw(GENERATED / "lone_low.raw", time, {"v(rfin)": tone_pair(time, LEVELS[0])})
    with pytest.raises(MeasurementError, match="has no vector 'rfout'"):
        run([lone, high])


def test_truncated_record_fails(capsys):
    low, high = records("truncated", cubic(GAIN, cubic_for(-10.0)))
    content = high.read_bytes()
    high.write_bytes(content[: len(content) - 800])

    assert main([str(low), str(high), "--pin", "-45", "-40", "--f1", "0.9e9", "--f2", "0.91e9",
                 "--input", "rfin", "--output", "rfout"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "Not enough data" in output.err


def test_garbled_record_fails():
    low, high = records("garbled", cubic(GAIN, cubic_for(-10.0)))
    content = low.read_bytes()
    low.write_bytes(content.replace(b"No. Points:", b"No Points", 1))
    with pytest.raises(MeasurementError, match="unreadable raw file"):
        run([low, high])


def test_slope_failure_prints_no_figure(capsys):
    low, high = records("noprint", lambda x, time: GAIN * x - 4e7 * x**5)
    assert main([str(low), str(high), "--pin", "-45", "-40", "--f1", "0.9e9", "--f2", "0.91e9",
                 "--input", "rfin", "--output", "rfout"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot be extrapolated" in output.err


def test_figures_from_signoff_dir(capsys, monkeypatch):
    records("printed", cubic(GAIN, cubic_for(-10.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(GENERATED))
    assert main(["printed_low.raw", "printed_high.raw", "--pin", "-45", "-40", "--f1", "0.9e9",
                 "--f2", "0.91e9", "--input", "v(rfin)", "--output", "v(rfout)"]) == 0

    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"iip3_dbm", "iip3_low_dbm", "im3_slope", "gain_db", "im3_dbc"}
    assert float(figures["iip3_dbm"]) == pytest.approx(-10, abs=0.1)


@pytest.fixture(scope="module")
def ngspice_cubic():
    GENERATED.mkdir(parents=True, exist_ok=True)
    paths = [GENERATED / "cubic_low.raw", GENERATED / "cubic_high.raw"]
    for path in paths:
        path.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(CASES / "cubic_twotone.sp")], cwd=GENERATED,
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not all(path.is_file() for path in paths):
        raise RuntimeError(f"ngspice did not write the cubic records:\n{done.stdout}{done.stderr}")
    return paths


def test_ngspice_cubic_source(ngspice_cubic):
    figures = run(ngspice_cubic)
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm(10, -1333.333), abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20, abs=0.1)
