"""Jarnic model bench: fits the Verilog-A LNA from block runs of the core, then runs it beside the whole IP."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jarnic import figure_lines  # noqa: E402
from jarnic import model  # noqa: E402
from jarnic.errors import MeasurementError  # noqa: E402
from jarnic.oplog import check as check_operating_point  # noqa: E402
from jarnic.twotone import measure as measure_twotone  # noqa: E402

LEVELS_DBM = (-45.0, -40.0)
FIRST_HZ = 0.9e9
SECOND_HZ = 0.91e9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The same two-tone settings as benches/twotone.sp: IM3 at -45 dBm is 65 dB under the tones
TWOTONE_OPTIONS = ".options reltol=1e-5 vntol=1e-10 abstol=1e-15 chgtol=1e-18"

SURROUNDINGS = f"""
* 50 ohm source, off-chip DC block, pad estimate, mixer input
rs src blk {model.SOURCE_OHM:g}
cblk blk rfin {model.BLOCK_F:g}
cpad rfin 0 {model.PAD_F:g}
cmix rfout 0 150f
"""

CORE = """
vdd vdd 0 {vdd}
xcore vdd 0 rfin rfout en enb vrep idet servo servo jarnic_core
xdet vdd 0 DETIN idet det_en det_enb det dum jarnic_det

* static pins through 1 kohm: core on, detector off as in normal mode
ven en_drive 0 {vdd}
ren en_drive en 1k
venb enb_drive 0 0
renb enb_drive enb 1k
vdeten det_en_drive 0 0
rdeten det_en_drive det_en 1k
vdetenb det_enb_drive 0 {vdd}
rdetenb det_enb_drive det_enb 1k
"""

# The detector in its off state loads RFOUT as in the IP. Its IDET is grounded, because with DET_EN low
# nothing connects IDET to the input side.
MODEL = """
vdd vdd 0 {vdd}
nlna rfin rfout jarnic_lna_fit
.include model_params.spice
xdet vdd 0 rfout 0 det_en det_enb det dum jarnic_det
vdeten det_en_drive 0 0
rdeten det_en_drive det_en 1k
vdetenb det_enb_drive 0 {vdd}
rdetenb det_enb_drive det_enb 1k
"""

TWOTONE_SOURCE = """
.param pin_dbm = -45
.param amp_emf = {2 * sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)}
vs1 src tone2 dc 0 sin 0 {amp_emf} 0.9e9
vs2 tone2 0 dc 0 sin 0 {amp_emf} 0.91e9
"""


def twotone_control(prefix: str, before: str = "") -> str:
    return f"""
.control
{before}save v(rfin) v(rfout)
op
tran 10p 200n 99n 10p
write {prefix}_low.raw v(rfin) v(rfout)
alterparam pin_dbm = -40
reset
tran 10p 200n 99n 10p
write {prefix}_high.raw v(rfin) v(rfout)
.endc
.end
"""


CORE_ADMITTANCE = CORE.replace("DETIN", "0") + """
* Both ports are driven through 1 F, so each sees an AC short behind its source and the DC levels stay free
v1 p1 0 dc 0 ac 1
c1 p1 rfin 1
v2 p2 0 dc 0 ac 0
c2 p2 rfout 1

.control
op
ac lin 67 0.3e9 0.96e9
write forward.raw v(rfin) v(rfout) i(v1) i(v2)
alter v1 acmag = 0
alter v2 acmag = 1
ac lin 67 0.3e9 0.96e9
write reverse.raw v(rfin) v(rfout) i(v1) i(v2)
.endc
.end
"""

def core_noise() -> str:
    """.noise of the core behind each source impedance of the fit, with its transfer at 900 MHz."""
    steps = ["op"]
    for name, resistance, block, pad in model.NOISE_SOURCES:
        steps += [
            f"alter rs resistance = {resistance:g}",
            f"alter cblk capacitance = {block:g}",
            f"alter cpad capacitance = {pad:g}",
            "ac lin 1 0.9e9 0.9e9",
            f"write noise_{name}_ac.raw v(rfin) v(rfout)",
            "noise v(rfout) vs lin 1 0.9e9 0.9e9 1",
            f"write noise_{name}.raw onoise_spectrum onoise_rs",
        ]
    control = "\n".join(steps)
    return CORE.replace("DETIN", "0") + SURROUNDINGS + f"""
vs src 0 dc 0 ac 1

.control
{control}
.endc
.end
"""


CORE_TWOTONE = (
    CORE.replace("DETIN", "rfout") + SURROUNDINGS + TWOTONE_SOURCE + TWOTONE_OPTIONS + twotone_control("core")
)

MODEL_AC = MODEL + SURROUNDINGS + """
vs src 0 dc 0 ac 1

.control
pre_osdi jarnic_lna.osdi
op
ac lin 67 0.3e9 0.96e9
let gain = db(v(rfout) / v(rfin))
meas ac model_gain_db find gain at=0.9e9
meas ac model_gain_min_db min gain

* the same noise figure as benches/noise.sp, with the source's own share scaled to 290 K
ac lin 1 0.9e9 0.9e9
let h_out = mag(v(rfout))
noise v(rfout) vs lin 1 0.9e9 0.9e9 1
let kb = 1.380649e-23
let n_290 = 4 * kb * 290 * 50 * ac2.h_out^2
let nf_model_db = 10 * log10((onoise_spectrum^2 - onoise_rs^2 + n_290) / n_290)
print nf_model_db
.endc
.end
"""

MODEL_TWOTONE = MODEL + SURROUNDINGS + TWOTONE_SOURCE + TWOTONE_OPTIONS + twotone_control(
    "model", "pre_osdi jarnic_lna.osdi\n"
)

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
_ERROR = re.compile(r"\berror\b|timestep too small|singular matrix|no such vector", re.IGNORECASE)


class BenchError(Exception):
    pass


def inlined(path: Path) -> list[str]:
    """A project deck with its own project includes typed in, as signoff runs its plain decks."""
    lines = []
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line)
        included = ROOT / match.group(1) if match else None
        if included is not None and included.is_file():
            lines += inlined(included)[1:] if included.suffix == ".sp" else inlined(included)
        else:
            lines.append(line)
    return lines


def project_deck(name: str) -> str:
    """benches/NAME.sp of the whole IP, below this run's header and netlist."""
    lines = inlined(ROOT / "benches" / f"{name}.sp")
    return "\n".join(lines[1:])


def write_deck(folder: Path, name: str, title: str, body: str) -> Path:
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = folder / f"{name}.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    return path


def simulate(folder: Path, deck: Path, operating_point: bool = True) -> dict[str, float]:
    """Runs one deck in batch; any error, a transient operating point or no output voids the bench."""
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        done = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=1800
        )
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name} (see {log})")
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0][:160]}")
    if operating_point:
        check_operating_point(log)
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def figure(figures: dict[str, float], name: str, deck: str) -> float:
    if name not in figures:
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


def compile_model(folder: Path) -> Path:
    target = folder / "jarnic_lna.osdi"
    done = subprocess.run(
        ["openvaf", str(ROOT / "model" / "jarnic_lna.va"), "-o", str(target)],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed:\n{done.stdout}{done.stderr}")
    return target


def run(folder: Path) -> dict[str, float]:
    (folder / ".spiceinit").write_text(SPICEINIT)

    # block runs of the core alone
    for name, title, body in (
        ("core_admittance", "Jarnic model fit: admittances of the core", CORE_ADMITTANCE),
        ("core_noise", "Jarnic model fit: noise of the core", core_noise()),
        ("core_twotone", "Jarnic model fit: two-tone of the core", CORE_TWOTONE),
    ):
        simulate(folder, write_deck(folder, name, title, body))

    # fit
    parameters = model.fit(folder)
    (folder / "model_params.spice").write_text(model.model_card(parameters, "jarnic_lna_fit"))
    compile_model(folder)

    # the model in the IP's surroundings
    found = simulate(folder, write_deck(folder, "model_ac", "Jarnic model: gain and noise", MODEL_AC))
    model_gain = figure(found, "model_gain_db", "model_ac")
    nf_model = figure(found, "nf_model_db", "model_ac")
    simulate(folder, write_deck(folder, "model_twotone", "Jarnic model: two-tone", MODEL_TWOTONE))
    model_tones = measure_twotone(
        folder / "model_low.raw", folder / "model_high.raw", *LEVELS_DBM, FIRST_HZ, SECOND_HZ, "rfin", "rfout"
    )

    # the whole IP on transistors, with the project's own decks
    found = simulate(folder, write_deck(folder, "ip_ac", "Jarnic model reference: ac of the IP", project_deck("ac")))
    transistor_gain = figure(found, "gain_900_db", "ip_ac")
    found = simulate(folder, write_deck(folder, "ip_noise", "Jarnic model reference: noise", project_deck("noise")))
    nf_transistor = figure(found, "nf_900_db", "ip_noise")
    twotone = project_deck("twotone").replace("twotone_low.raw", "ip_low.raw").replace(
        "twotone_high.raw", "ip_high.raw"
    )
    simulate(folder, write_deck(folder, "ip_twotone", "Jarnic model reference: two-tone", twotone))
    transistor_tones = measure_twotone(
        folder / "ip_low.raw", folder / "ip_high.raw", *LEVELS_DBM, FIRST_HZ, SECOND_HZ, "rfin", "rfout"
    )

    figures = {
        "gain_err_db": abs(model_gain - transistor_gain),
        "iip3_dbm": model_tones["iip3_dbm"],
        "iip3_err_db": abs(model_tones["iip3_dbm"] - transistor_tones["iip3_dbm"]),
        "model_gain_db": model_gain,
        "transistor_gain_db": transistor_gain,
        "transistor_iip3_dbm": transistor_tones["iip3_dbm"],
        "im3_slope": model_tones["im3_slope"],
        "core_im3_slope": parameters["im3_slope"],
        "core_im3_phase_deg": parameters["im3_phase_deg"],
        "nf_model_db": nf_model,
        "nf_transistor_db": nf_transistor,
    }
    figures.update({name: parameters[name] for name in model.PARAMETERS})
    return figures


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"benches/model.py: error: {name} is not set", file=sys.stderr)
            return 1
    try:
        figures = run(folder)
    except (BenchError, MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"benches/model.py: error: {error}", file=sys.stderr)
        return 1
    print(figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
