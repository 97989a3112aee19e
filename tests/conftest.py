import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATED = ROOT / "build" / "test_cases"


def pytest_configure(config):
    # the raw files are waveforms, so they are made here from their deck and never committed
    GENERATED.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, so the raw-file cases cannot be made")
    done = subprocess.run(["ngspice", "-b", str(CASES / "rc_raw.sp")], cwd=GENERATED, capture_output=True, text=True,
                          timeout=120)
    for name in ("rc_ascii.raw", "rc_binary.raw"):
        if done.returncode != 0 or not (GENERATED / name).is_file():
            raise RuntimeError(f"ngspice did not write {name} from tests/cases/rc_raw.sp:\n{done.stdout}{done.stderr}")
