#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic.py: the logic bench, rx_logic's Icarus cases and their tally
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The package first: Icarus needs it ahead of every module that imports it.
RTL_FILES = ["ocapick_pkg.sv", "rx_capture.sv", "rx_search.sv", "rx_picker.sv", "rx_align.sv",
             "rx_wordout.sv", "rx_trim.sv", "rx_offset.sv", "rx_prbs.sv", "rx_train.sv",
             "rx_regs.sv", "rx_logic.sv"]


def rtl_sources(root=ROOT):
    return [str(Path(root) / "rtl" / f) for f in RTL_FILES]


# ------------------------------------------------------------------------------------ parsing
CASE = re.compile(r"^case (\S+) (PASS|FAIL)\b")
RESET = re.compile(r"^reset_unknown_outputs = (\d+)$")
END = re.compile(r"^end cases = (\d+) failures = (\d+)$")
NOTE = re.compile(r"^unknown output at \d+: [01xz]+$")   # kept in the log, not counted


def parse(text):
    """(failures, cases, reset_unknown_outputs) of one part's output; ValueError when a line
    can't be parsed, a figure is missing, or the tallies disagree."""
    cases = fails = 0
    reset = end = None
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        m = CASE.match(line)
        if m:
            cases += 1
            fails += m.group(2) == "FAIL"
            continue
        m = RESET.match(line)
        if m:
            if reset is not None:
                raise ValueError("reset_unknown_outputs printed twice")
            reset = int(m.group(1))
            continue
        m = END.match(line)
        if m:
            if end is not None:
                raise ValueError("end line printed twice")
            end = (int(m.group(1)), int(m.group(2)))
            continue
        if NOTE.match(line):
            continue
        raise ValueError(f"unparsed line: {line!r}")
    if end is None:
        raise ValueError("the bench did not reach its end line")
    if reset is None:
        raise ValueError("no reset_unknown_outputs line")
    if end != (cases, fails):
        raise ValueError(f"tally {end} disagrees with the case lines ({cases}, {fails})")
    if cases == 0:
        raise ValueError("no cases ran")
    return fails, cases, reset


# -------------------------------------------------------------------------------------- parts
def icarus_part(work):
    """bench/logic_tb.sv in Icarus: (failures, cases, reset_unknown_outputs, output)."""
    vvp = work / "logic_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *rtl_sources(),
                           str(ROOT / "bench" / "logic_tb.sv")],
                          cwd=work, capture_output=True, text=True)
    (work / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise RuntimeError("compiling failed:\n" + comp.stdout + comp.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, capture_output=True, text=True,
                         timeout=600)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited {run.returncode}:\n" + run.stdout + run.stderr)
    try:
        return (*parse(run.stdout), run.stdout)
    except ValueError as err:
        raise RuntimeError(f"{err}\n" + run.stdout) from err


PARTS = [("icarus", icarus_part)]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    fails = cases = reset = 0
    for name, part in PARTS:
        try:
            f, c, r, out = part(work)
        except (RuntimeError, subprocess.TimeoutExpired) as err:
            print(f"logic: part {name}: {err}", file=sys.stderr)
            return 1
        for line in out.splitlines():   # the cases to the log, the figures to stdout
            if CASE.match(line):
                print(line, file=sys.stderr)
        fails, cases, reset = fails + f, cases + c, reset + r
    print(f"failures = {fails}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {reset}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
