"""Flow bench: rake_cal through OpenROAD-flow-scripts, timed at each Liberty corner in turn."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SETTINGS = ["CORNERS", "RESULTS_DIR", "LOG_DIR"]

STA_SCRIPT = """\
read_db {odb}
{liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# OpenSTA prints an unconstrained design's slack as INF or 1e30
LARGEST_SLACK_NS = 1e20


def flow_settings(text, names):
    """Values of the flow's variables from the lines that make print-NAME writes."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in values:
                raise MeasurementError(f"make printed {name} twice")
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"make printed no value for {', '.join(missing)}")
    return values


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in found:
            raise MeasurementError(f"the report gives worst slack {kind} twice")
        try:
            slack = float(value)
        except ValueError:
            raise MeasurementError(f"worst slack {kind} reads '{value}', not a number") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise MeasurementError(f"worst slack {kind} is {value}, so no path is constrained")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasurementError(f"the report has no worst slack {kind}")
    return found["max"], found["min"]


def route_violations(text):
    """Violations left by the detailed router, from the last count ahead of its completion line."""
    end = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if end < 0:
        raise MeasurementError("the router log never reports that detailed routing completed")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text[:end], re.M)
    if not counts:
        raise MeasurementError("the router log gives no count of violations")
    return int(counts[-1])


def worst(slacks):
    """The smallest slack of a corner-to-slack mapping."""
    if not slacks:
        raise MeasurementError("no corner was timed")
    return min(slacks.values())


def make(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    return subprocess.run(command, cwd=work, capture_output=True, text=True)


def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work):
    result = make(work, "finish")
    (work / "make.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the flow failed; see {work / 'make.log'}")


def time_corner(work, corner, libraries, results):
    liberty = "\n".join(f"read_liberty {library}" for library in libraries)
    script = STA_SCRIPT.format(odb=results / "6_final.odb", liberty=liberty, sdc=SDC, spef=results / "6_final.spef")
    for name in ("6_final.odb", "6_final.spef"):
        read(results / name)
    (work / f"sta_{corner}.tcl").write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", f"sta_{corner}.tcl"], cwd=work, capture_output=True, text=True)
    log = work / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"openroad failed at the {corner} corner; see {log}")
    return corner_slacks(result.stdout)


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)

    result = make(work, *[f"print-{name}" for name in SETTINGS])
    if result.returncode != 0:
        raise MeasurementError("make could not print the flow's settings")
    settings = flow_settings(result.stdout, SETTINGS)
    corners = settings["CORNERS"]
    result = make(work, *[f"print-{corner.upper()}_LIB_FILES" for corner in corners])
    if result.returncode != 0:
        raise MeasurementError("make could not print the corners' Liberty files")
    libraries = flow_settings(result.stdout, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results = Path(settings["RESULTS_DIR"][0])

    # one corner loaded at a time, as sign-off times them
    setup, hold = {}, {}
    for corner in corners:
        setup[corner], hold[corner] = time_corner(work, corner, libraries[f"{corner.upper()}_LIB_FILES"], results)
    violations = route_violations(read(Path(settings["LOG_DIR"][0]) / "5_2_route.log"))

    for corner in corners:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"flow: {error}")
