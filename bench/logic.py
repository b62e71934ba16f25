#!/usr/bin/env python3
"""Bench `logic`: compiles rx_logic and bench/logic_tb.sv with Icarus, runs it, and prints

    failures = N
    cases = N
    reset_unknown_outputs = N

Works in $SIGNOFF_DIR (else build/work/logic). Exits non-zero when compiling or running fails,
when the bench does not reach its end line, or when any line it prints can't be parsed: a check
that can't run fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# rx_logic's sources in compile order (the package first).
RTL_FILES = ["ocapick_pkg.sv", "rx_capture.sv", "rx_search.sv", "rx_picker.sv", "rx_align.sv",
             "rx_wordout.sv", "rx_logic.sv"]


def rtl_sources(root=ROOT):
    return [str(Path(root) / "rtl" / f) for f in RTL_FILES]


CASE = re.compile(r"^case (\S+) (PASS|FAIL)\b")
RESET = re.compile(r"^reset_unknown_outputs = (\d+)$")
END = re.compile(r"^end cases = (\d+) failures = (\d+)$")
# Diagnostic lines the bench prints before its tally (kept in the log, not counted).
NOTE = re.compile(r"^unknown output at \d+: [01xz]+$")


def parse(text):
    """(failures, cases, reset_unknown_outputs) from the bench's output; ValueError when a line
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


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "logic_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *rtl_sources(),
                           str(ROOT / "bench" / "logic_tb.sv")],
                          cwd=work, capture_output=True, text=True)
    (work / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        sys.stderr.write(comp.stdout + comp.stderr)
        print("logic: compiling failed", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, capture_output=True, text=True,
                         timeout=600)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        print(f"logic: vvp exited {run.returncode}", file=sys.stderr)
        return 1
    try:
        fails, cases, reset = parse(run.stdout)
    except ValueError as err:
        sys.stderr.write(run.stdout)
        print(f"logic: {err}", file=sys.stderr)
        return 1
    for line in run.stdout.splitlines():   # the cases to the log; the figures to stdout
        if CASE.match(line):
            print(line, file=sys.stderr)
    print(f"failures = {fails}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {reset}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
