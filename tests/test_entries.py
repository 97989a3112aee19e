import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATED = Path(__file__).resolve().parents[1] / "build" / "test_cases"
CASES = ROOT / "tests" / "cases"


def run(module, *arguments, cwd=None, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=cwd or ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


def failed(result, *phrases):
    assert result.returncode != 0
    assert result.stdout == ""
    for phrase in phrases:
        assert phrase in result.stderr


def sparam(path, **keywords):
    return run("jarnic.sparam", path, "--fmin", "1e7", "--fmax", "1e10", **keywords)


def chain(path, *, cycles=3, output="v(out)", **keywords):
    return run(
        "jarnic.chain", path, "--freq", "1e8", "--cycles", cycles,
        "--input", "v(in)", "--output", output, **keywords,
    )


# sparam

def test_sparam_shunt_resistor():
    values = figures(sparam(CASES / "shunt_100.s2p"))

    assert list(values) == ["k_min", "k_min_freq_hz", "delta_max", "delta_max_freq_hz"]
    assert values["k_min"] == pytest.approx(1.0, abs=1e-8)
    assert values["delta_max"] == pytest.approx(1 / 3, abs=1e-8)
    assert values["k_min_freq_hz"] in (1e7, 1e8, 1e9, 1e10)


def test_sparam_series_rc_worst_delta_at_band_start():
    z = (50 + 1 / (2j * np.pi * 1e7 * 10e-12)) / 50
    values = figures(sparam(CASES / "series_rc.s2p"))

    assert values["delta_max"] == pytest.approx(abs((z - 2) / (z + 2)), abs=1e-5)
    assert values["delta_max_freq_hz"] == pytest.approx(1e7)
    assert values["k_min"] == pytest.approx(1.0, abs=1e-4)


def test_sparam_relative_name_is_read_in_signoff_dir(tmp_path):
    values = figures(sparam("pad_6db.s2p", cwd=tmp_path, signoff_dir=CASES))

    assert values["k_min"] == pytest.approx(2.125, abs=1e-8)
    assert values["delta_max"] == pytest.approx(0.25, abs=1e-8)


def test_sparam_relative_name_without_signoff_dir(tmp_path):
    failed(sparam("pad_6db.s2p", cwd=tmp_path), "pad_6db.s2p: no such file")


def test_sparam_missing_file(tmp_path):
    failed(sparam(tmp_path / "absent.s2p"), f"{tmp_path / 'absent.s2p'}: no such file")


def test_sparam_empty_file(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    failed(sparam(path), f"{path}: file is empty")


def test_sparam_garbled_file(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0 0.5 0.0 0.5 zero 0.1 0.0\n")
    failed(sparam(path), f"{path}: not a readable Touchstone file")


def test_sparam_band_without_points(tmp_path):
    failed(
        run("jarnic.sparam", CASES / "shunt_100.s2p", "--fmin", "2e10", "--fmax", "3e10"),
        "no frequency point lies in the band",
    )


def test_sparam_unilateral_two_port(tmp_path):
    path = tmp_path / "unilateral.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.2 0.0 3.0 0.0 0.0 0.0 0.4 0.0\n")
    failed(sparam(path), "K is undefined")


# chain

def test_chain_ngspice_rc_record():
    values = figures(chain(GENERATED / "rc_binary.raw", output="V(OUT)"))

    assert list(values) == ["gain_db", "vin_mv", "vout_mv"]
    assert values["gain_db"] == pytest.approx(-1.44507, abs=0.02)
    assert values["vin_mv"] == pytest.approx(1000, rel=1e-4)
    assert values["vout_mv"] == pytest.approx(846.733, rel=2e-3)


def test_chain_gain_of_two(tmp_path):
    time = np.linspace(0, 40e-9, 2001)
    source = 0.8 + 0.01 * np.sin(2e8 * np.pi * time)
    output = 0.9 - 0.02 * np.sin(2e8 * np.pi * time)
    header = (
        "Title: gain of two\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 3\nNo. Points: 2001\nVariables:\n"
        "\t0\ttime\ttime\n\t1\tv(in)\tvoltage\n\t2\tv(out)\tvoltage\nBinary:\n"
    )
    path = tmp_path / "double.raw"
    path.write_bytes(header.encode() + np.column_stack([time, source, output]).astype("<f8").tobytes())
    values = figures(chain("double.raw", cycles=3, signoff_dir=tmp_path))

    assert values["gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert values["vin_mv"] == pytest.approx(10, rel=1e-4)
    assert values["vout_mv"] == pytest.approx(20, rel=1e-4)


def test_chain_missing_file(tmp_path):
    failed(chain(tmp_path / "absent.raw"), f"{tmp_path / 'absent.raw'}: no such file")


def test_chain_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    failed(chain(path), f"{path}: file is empty")


def test_chain_garbled_file(tmp_path):
    path = tmp_path / "garbled.raw"
    content = (GENERATED / "rc_binary.raw").read_bytes()
    path.write_bytes(content[: len(content) // 2])
    failed(chain(path), f"{path}: unreadable raw file")


def test_chain_missing_vector():
    failed(chain(GENERATED / "rc_ascii.raw", output="v(rfout)"), "no vector 'v(rfout)'")


def test_chain_too_many_cycles():
    failed(chain(GENERATED / "rc_ascii.raw", cycles=6), "fewer than the 6 asked")
