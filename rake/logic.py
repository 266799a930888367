"""Logic bench: the self-checking testbench and the reset test of rake_cal, run in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# top module and the figure that it prints
BENCHES = {"rake_cal_bench": "failures", "rake_cal_reset": "unknown_outputs"}


def figure(output, name):
    """The count printed once as 'name = N' in a bench's output."""
    values = []
    for line in output.splitlines():
        if not re.match(rf"\s*{name}\b", line):
            continue
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
        if match is None:
            raise MeasurementError(f"garbled figure line: {line.strip()!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise MeasurementError(f"{name} is printed {len(values)} times, not once")
    return values[0]


def finished(output):
    """Whether vvp reached the bench's own $finish."""
    return re.search(r"^\S+:\d+: \$finish called at \d+", output, re.M) is not None


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on the path")
    return path


def run_bench(folder, rtl, top):
    """Compile one bench with rake_cal, run it and return its output."""
    program = folder / f"{top}.vvp"
    sources = [rtl / "tb" / f"{top}.sv", rtl / "rake_cal.sv"]
    built = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(program)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    if built.returncode or not program.exists():
        raise MeasurementError(f"iverilog failed on {top}: {built.stderr.strip() or built.stdout.strip()}")

    # -n turns a $stop into a finish, so the run never waits for input
    ran = subprocess.run([tool("vvp"), "-n", str(program)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(output)
    if ran.returncode:
        raise MeasurementError(f"vvp ended with exit code {ran.returncode} on {top}; see {folder / f'{top}.log'}")
    if not finished(output):
        raise MeasurementError(f"{top} ended without $finish; see {folder / f'{top}.log'}")
    return output


def run(folder, rtl=ROOT / "rtl"):
    """Both benches' figures, and the lines that they print for each failure."""
    folder, rtl = Path(folder), Path(rtl)
    folder.mkdir(parents=True, exist_ok=True)
    figures, reports = {}, []
    for top, name in BENCHES.items():
        output = run_bench(folder, rtl, top)
        figures[name] = figure(output, name)
        reports += [line for line in output.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    return figures, reports


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        raise MeasurementError("give a run folder in SIGNOFF_DIR or as the first argument")
    figures, reports = run(folder)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for line in reports:
        print(line, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"logic: {error}")
