import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_wrong_kit_stops_the_build():
    done = subprocess.run(["make", "--no-print-directory", "KIT=nokit", "netlists"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "kit 'nokit' not found" in done.stderr
    assert "xschem" not in done.stdout


def test_right_kit_passes_the_kit_check():
    done = subprocess.run(["make", "--no-print-directory", "kit"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
