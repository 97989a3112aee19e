"""jarnic_ctrl through the stock OpenROAD flow on sky130hd, then slack at each corner and route violations."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# the same libraries as SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"({path} is missing)"


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)

    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"JARNIC_ROOT={ROOT}", f"NUM_CORES={cores}"]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow exited {done.returncode}:\n{tail(log)}")


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"the detailed router wrote no report ({report})")
    counted = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))

    # The report lists only violations, so it is empty on a clean route: the router's own
    # final count in its log must agree with it.
    totals = re.findall(r"Number of violations = (\d+)", (logs / "5_2_route.log").read_text())
    if not totals:
        raise FlowError("the detailed router's log has no count of violations")
    if int(totals[-1]) != counted:
        raise FlowError(f"the router's log counts {totals[-1]} violations, its report {counted}")
    return counted


def corner_slack(results, corner, library, work):
    environment = dict(os.environ, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"),
                       SDC=str(FLOW / "jarnic_ctrl.sdc"), LIBERTY=str(library))
    for name in ("ODB", "SPEF", "LIBERTY"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    log = work / f"sta_{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], cwd=work,
                              env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^(\[ERROR|Error|error:)", text, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed:\n{tail(log)}")
    slacks = []
    for check in ("setup_slack", "hold_slack"):
        found = re.findall(rf"^{check} (-?\d+\.\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing at the {corner} corner printed no {check}:\n{tail(log)}")
        slacks.append(float(found[0]))
    print(f"{corner}: setup {slacks[0]:.3f} ns, hold {slacks[1]:.3f} ns (sta_{corner}.log)", file=sys.stderr)
    return min(slacks)


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) if base else ROOT / "build") / "flow"
    work.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", "2")
    nickname = Path("sky130hd/jarnic_ctrl/base")

    try:
        run_flow(work, cores)
        violations = route_violations(work / "reports" / nickname, work / "logs" / nickname)
        slack = {corner: corner_slack(work / "results" / nickname, corner, library, work)
                 for corner, library in CORNERS.items()}
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
