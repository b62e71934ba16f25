#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# flow.py: the flow bench, rx_logic through the stock ORFS flow
# ------------------------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "bench" / "flow"
LIB    = "/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
LIBS   = {"slow": LIB.format("slow_1p08V_125C"), "fast": LIB.format("fast_1p32V_m40C"),
          "typ": LIB.format("typ_1p20V_25C")}
CELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
THREADS = "2"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------------ parsing
def synth_counts(text):
    """Cells, flops and latches of the synthesis report (yosys stat)."""
    total = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    if not total:
        raise FlowError("synthesis report: no cell count")
    flops = latches = 0
    for count, cell in re.findall(r"^\s*(\d+)\s+\S+\s+(sg13g2_\w+)$", text, re.M):
        if re.match(r"sg13g2_s?df", cell):
            flops += int(count)
        elif re.match(r"sg13g2_dl", cell):
            latches += int(count)
    if flops == 0:
        raise FlowError("synthesis report: no flops")
    return int(total.group(1)), flops, latches


def route_violations(text):
    """Violations left by the last iteration of detailed routing."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("detailed routing log: no violation count")
    return int(found[-1])


def named(text, name):
    """The one value printed as 'name = value' by a Tcl session."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"session output: {len(found)} lines '{name} = ...'")
    value = float(found[0])
    if not abs(value) < 1e3:
        raise FlowError(f"session output: {name} = {found[0]} (no constrained path)")
    return value


def total_power_w(text):
    """Total of report_power (W)."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100", text, re.M)
    if len(found) != 1:
        raise FlowError("power report: no single Total line")
    return float(found[0][3])


# ------------------------------------------------------------------------------------ steps
def run(cmd, log, env=None, cwd=None):
    with open(log, "w") as out:
        result = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{cmd[0]} failed ({result.returncode}), {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def session(work, name, script, **files):
    env = dict(os.environ, **{f"FLOW_{k.upper()}": str(v) for k, v in files.items()})
    return run(["openroad", "-no_splash", "-threads", THREADS, "-exit", str(INPUTS / script)],
               work / f"{name}.log", env=env, cwd=work)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not work.is_dir():
        raise FlowError("SIGNOFF_DIR is not a folder")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # the stock flow, synthesis to the final layout
    env = dict(os.environ, WORK_HOME=str(work), NUM_CORES=THREADS)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={INPUTS / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "flow_make.log", env=env)
    results = work / "results/ihp-sg13g2/rx_logic/base"
    reports = work / "reports/ihp-sg13g2/rx_logic/base"
    logs    = work / "logs/ihp-sg13g2/rx_logic/base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, results / "1_2_yosys.v", results / "6_final.gds"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    cells, flops, latches = synth_counts((reports / "synth_stat.txt").read_text())
    violations = route_violations((logs / "5_2_route.log").read_text())

    # one corner a session, parasitics from the flow's own extraction (6_final.spef)
    slack = {}
    for corner in ("slow", "fast"):
        text = session(work, f"timing_{corner}", "timing.tcl", lib=LIBS[corner], odb=odb,
                       spef=spef, sdc=INPUTS / "rx_logic.sdc",
                       report=work / f"timing_{corner}.rpt")
        slack[corner] = (named(text, "setup_slack"), named(text, "hold_slack"),
                         named(text, "clock_latency"))

    # Mission-mode activity from the flow's synthesis netlist in Icarus, without delays: it has
    # no clock tree yet, so no flop races another. The routed design's added buffers and tree
    # take their activity from propagation and the clock.
    models = Path(pdk_root) / CELL_VERILOG
    run(["iverilog", "-g2012", "-o", str(work / "power_sim"), "-s", "flow_power_tb",
         str(ROOT / "bench" / "flow_power_tb.sv"), str(results / "1_2_yosys.v"),
         str(models / "sg13g2_udp.v"), str(models / "sg13g2_stdcell.v")],
        work / "power_compile.log")
    vcd = work / "power.vcd"
    sim = run(["vvp", "-n", str(work / "power_sim"), f"+vcd={vcd}"], work / "power_sim.log")
    bursts, errors = named(sim, "bursts"), named(sim, "errors")
    if bursts < 5 or errors != 0:
        raise FlowError(f"mission-mode simulation: {bursts:.0f} bursts, {errors:.0f} word errors")

    text = session(work, "power_typ", "power.tcl", lib=LIBS["typ"], odb=odb, spef=spef,
                   sdc=INPUTS / "rx_logic.sdc", vcd=vcd, report=work / "power_typ.rpt")
    power_mw = 1e3 * total_power_w(text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"synth_cells = {cells}")
    print(f"synth_flops = {flops}")
    print(f"synth_latches = {latches}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slack['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {slack['fast'][1]:.4f}")
    print(f"clock_latency_slow_ns = {slack['slow'][2]:.4f}")
    print(f"clock_latency_fast_ns = {slack['fast'][2]:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
