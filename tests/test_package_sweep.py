import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """
[[spec]]
name = "package_nf_900"
figure = "noise_package.nf_900_db"
max = 4.5

[[spec]]
name = "package_rollett_k"
figure = "sparam_package.k_min"
min = 1

[[spec]]
name = "nf_900"
figure = "noise.nf_900_db"
max = 4.5
"""

LOGS = {
    "ac_package": "ac_package tt lbond=0.5n: gain_min_db=17.9, rail_peak_mhz=211.6, rail_band_ohm=1.37",
    "noise_package": "noise_package tt lbond=0.5n: lbond_nh=0.5, nf_900_db=4.74\nrow package_nf_900, missed",
    "sparam_package": "sparam_package tt lbond=0.5n: k_min=3.6, delta_max=0.84",
    "chain_package": "chain_package tt lbond=0.5n: rail_tone_mv=1.3, gain_db=18.07",
}


def run(folder, config):
    return subprocess.run(
        [sys.executable, "-m", "jarnic.package_sweep", str(folder), str(config)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def write(folder, logs):
    config = folder / "config.toml"
    config.write_text(CONFIG)
    for bench, text in logs.items():
        (folder / f"{bench}.txt").write_text(text + "\n")
    return config


def test_table_marks_misses(tmp_path):
    result = run(tmp_path, write(tmp_path, LOGS))
    assert result.returncode == 0, result.stderr
    row = [line for line in result.stdout.splitlines() if line.startswith("| tt |")][0]
    assert "4.74 (missed)" in row
    assert "| 3.6 |" in row
    assert "211.6" in row
    header = result.stdout.splitlines()[0]
    assert "| package_nf_900 |" in header
    assert "| nf_900 |" not in header


def test_bench_without_figures_fails(tmp_path):
    logs = dict(LOGS, chain_package="error: ngspice failed")
    result = run(tmp_path, write(tmp_path, logs))
    assert result.returncode != 0
    assert "chain_package" in result.stderr
