"""Run the unit benches of benches/unit/ at the corners of a sign-off configuration."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SUPPLY_PARAMS = ("supply", "vsup")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)


def load_corners(config):
    """Corners of a configuration and of every file it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    corners = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners += load_corners(include)
    corners += data.get("corner", [])
    return corners


def kit_header(corner):
    """The kit's library sections, put together for one process and passive corner."""
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == cap == "nom" else f"res_{res}__cap_{cap}"
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
    ]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    files += [f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (KIT_LIB / name).is_file():
            raise SystemExit(f"error: the kit has no {KIT_LIB / name} for corner {corner['name']}")
    return lines + [f".include {KIT_LIB / name}" for name in files]


def corner_deck(deck, corner):
    """The unit deck with its library, temperature and supply set to the corner."""
    out, notes = [], []
    supply_set = False
    for line in (ROOT / deck).read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""

        if head == ".lib" and "sky130.lib.spice" in line:
            out += kit_header(corner)
            continue
        if head == ".temp":
            out.append(f".temp {corner['temp']}")
            continue
        if head == ".param":
            for name in SUPPLY_PARAMS:
                line, count = re.subn(rf"\b{name}\s*=\s*[^\s]+", f"{name}={corner['vdd']}", line)
                supply_set = supply_set or count > 0
            out.append(line)
            continue

        # includes are made absolute, because the deck runs from its own folder
        if head == ".include" and not os.path.isabs(words[1]):
            out.append(f".include {ROOT / words[1]}")
            continue

        out.append(line)

    if not supply_set:
        raise SystemExit(f"error: {deck} sets no supply parameter ({', '.join(SUPPLY_PARAMS)})")
    title = out[0]
    body = out[1:]
    return "\n".join([title, f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                      f"res {corner.get('res', 'nom')}, cap {corner.get('cap', 'nom')}"] + body) + "\n", notes


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run(bench, corner, out):
    folder = out / bench["name"] / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    deck, notes = corner_deck(bench["deck"], corner)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    problems = [f"ngspice exit {result.returncode}"] if result.returncode else []
    problems += [line.strip() for line in text.splitlines() if ERROR.search(line) and not line.startswith("Circuit:")]
    return bench["name"], corner, read_figures(text), notes, problems


def judge(wanted, value):
    if not math.isfinite(value):
        return "missed"
    checks = []
    if "min" in wanted:
        checks.append(value >= wanted["min"])
    if "max" in wanted:
        checks.append(value <= wanted["max"])
    if "max_abs" in wanted:
        checks.append(abs(value) <= wanted["max_abs"])
    if not checks:
        return ""
    return "met" if all(checks) else "missed"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="sign-off configuration whose corners are run")
    parser.add_argument("--units", default="crossings/units.toml")
    parser.add_argument("--out", default="build/crossings/unit")
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner of the configuration)")
    parser.add_argument("--benches", nargs="*", help="bench names (default: every bench of --units)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--list", action="store_true", help="print the corner names and stop")
    args = parser.parse_args()

    corners = load_corners(args.config)
    if args.list:
        print("\n".join(corner["name"] for corner in corners))
        return
    if args.corners:
        unknown = set(args.corners) - {corner["name"] for corner in corners}
        if unknown:
            raise SystemExit(f"error: {args.config} has no corner {' '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner["name"] in args.corners]
    benches = tomllib.loads((ROOT / args.units).read_text())["bench"]
    if args.benches:
        benches = [bench for bench in benches if bench["name"] in args.benches]
    out = (ROOT / args.out).resolve()

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run, bench, corner, out) for bench in benches for corner in corners]
        for job in concurrent.futures.as_completed(jobs):
            name, corner, figures, notes, problems = job.result()
            results[name, corner["name"]] = (corner, figures, notes, problems)

    # figures, derived values and verdicts, one table row each
    failed = 0
    rows = ["| bench | corner | figure | value | bound | verdict |", "| --- | --- | --- | --- | --- | --- |"]
    for bench in benches:
        for corner in corners:
            _, figures, notes, problems = results[bench["name"], corner["name"]]
            for note in notes:
                print(f"{bench['name']} {corner['name']}: {note}")
            for wanted in bench["figures"]:
                name = wanted["name"]
                try:
                    if "value" in wanted:
                        value = eval(wanted["value"], {"__builtins__": {}}, {**figures, "vdd": corner["vdd"]})
                    elif "relative_to_tt" in wanted:
                        reference = results[bench["name"], "tt"][1][wanted["relative_to_tt"]]
                        value = 10 * math.log10(figures[wanted["relative_to_tt"]] / reference)
                    else:
                        value = figures[name]
                    value = float(value)
                except (KeyError, NameError, ValueError, ZeroDivisionError):
                    problems.append(f"no figure {name}")
                    continue
                figures[name] = value
                bound = " ".join(f"{key} {wanted[key]:g}" for key in ("min", "max", "max_abs") if key in wanted)
                verdict = judge(wanted, value)
                rows.append(f"| {bench['name']} | {corner['name']} | {name} | {value:.5g} | {bound} | {verdict} |")
            for problem in problems:
                failed += 1
                print(f"FAILED {bench['name']} {corner['name']}: {problem}", file=sys.stderr)
            if not problems:
                print(f"{bench['name']} {corner['name']}: "
                      + ", ".join(f"{wanted['name']}={figures[wanted['name']]:.5g}" for wanted in bench["figures"]))

    (out / "figures.md").write_text("\n".join(rows) + "\n")
    print(f"wrote {out / 'figures.md'}")
    if failed:
        raise SystemExit(f"error: {failed} unit run problems; a run that gives no figures is no pass")


if __name__ == "__main__":
    main()
