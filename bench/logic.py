#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic.py: the logic bench, rx_logic's Icarus and cocotb cases
# ------------------------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRACES = ("long", "short", "odd_kept")     # the cocotb cases' training traces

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


def case_text(records, tests, failed):
    """The cocotb cases in the Icarus bench's print format, from the records the cases wrote
    and the runner's tally. ValueError when a record is missing or garbled."""
    lines, unknown = [], 0
    path = Path(records)
    if not path.is_file():
        raise ValueError(f"no case records at {path}")
    for row in path.read_text().splitlines():
        try:
            rec = json.loads(row)
        except json.JSONDecodeError:
            raise ValueError(f"garbled case record: {row!r}") from None
        if not isinstance(rec, dict) or not {"case", "pass", "detail", "unknown"} <= set(rec):
            raise ValueError(f"case record lacks a field: {row!r}")
        name, ok, detail, unk = rec["case"], rec["pass"], rec["detail"], rec["unknown"]
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name) or not isinstance(ok, bool) \
                or not isinstance(detail, str) or "\n" in detail \
                or isinstance(unk, bool) or not isinstance(unk, int) or unk < 0:
            raise ValueError(f"garbled case record: {row!r}")
        lines.append(f"case model_{name} {'PASS' if ok else 'FAIL'} {detail}".rstrip())
        unknown += unk
    lines.append(f"reset_unknown_outputs = {unknown}")
    lines.append(f"end cases = {tests} failures = {failed}")
    return "\n".join(lines) + "\n"


def model_blocks(work):
    """The block parameters at tt: bench/blocks.py's measure(), or --blocks FILE by hand."""
    if "--blocks" in sys.argv:
        i = sys.argv.index("--blocks")
        if i + 1 >= len(sys.argv):
            raise RuntimeError("--blocks needs a file")
        return Path(sys.argv[i + 1]).resolve()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        raise RuntimeError(f"{err} is not set: the cocotb cases need the leaf cells") from None
    import blocks
    try:
        blocks.measure(work / "blocks", header, netlist, root=ROOT)
    except Exception as err:            # a failed block run of any kind fails the bench
        raise RuntimeError(f"block measurements: {type(err).__name__}: {err}") from None
    return work / "blocks" / "blocks.json"


def cocotb_part(work):
    """bench/logic_cocotb.py's cases around the model: (failures, cases, reset_unknown_outputs,
    output). Writes the training traces (both channels, and odd kept) as JSON and PNG."""
    import bringup
    blocks_json = model_blocks(work)
    out = work / "cocotb"
    out.mkdir(exist_ok=True)
    records = out / "cases.jsonl"
    records.unlink(missing_ok=True)
    for name in TRACES:
        (out / f"training_{name}.json").unlink(missing_ok=True)
    config = {"blocks": str(blocks_json), "tc": None, "out": str(out), "records": str(records)}
    tests, failed = bringup.simulate(out, r"\.case_", config)
    try:
        text = case_text(records, tests, failed)
        result = parse(text)
    except ValueError as err:
        raise RuntimeError(f"{err}; see {out / 'sim.log'}") from err

    traces = {}
    for name in TRACES:
        path = out / f"training_{name}.json"
        if path.is_file():
            try:
                traces[name] = bringup.trace(bringup.read_raw(path))
            except ValueError as err:
                raise RuntimeError(f"training trace of {name}: {err}") from err
    if traces:
        (work / "training_trace.json").write_text(json.dumps(traces, indent=1) + "\n")
        bringup.plot_traces(traces, work / "training_trace.png",
                            "bench logic at tt: CTLE training, RTL in Icarus around the model "
                            "(model estimates)")
    return (*result, text)


PARTS = [("icarus", icarus_part), ("cocotb", cocotb_part)]


def main():
    # the root ahead of bench/, whose model.py would shadow the model package
    sys.path[0] = str(ROOT)
    sys.path.append(str(ROOT / "bench"))
    for var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(var, "1")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    fails = cases = reset = 0
    for name, part in PARTS:
        try:
            f, c, r, out = part(work)
        except (RuntimeError, ValueError, subprocess.TimeoutExpired) as err:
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
