#!/usr/bin/env python3
# ================================================================================================
# trim.py: power-up offset trim with the logic in the loop
# ================================================================================================
"""The extracted sampler quad with its clock buffers at the corner and sample, its trims driven by
rx_logic in Icarus through ngspice's d_cosim, the input in electrical idle. The trim starts from
its register write at the time-out register's least value, so a trim that needs a second attempt
fails and the transient ends within its bound. Once CAL_BUSY falls a slow differential ramp finds
each sampler's threshold at its kept code. Run through `signoff sim signoff/ocapick.toml trim`."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from bringup import cpu_s

ROOT = Path(__file__).resolve().parent.parent

CM             = 0.8      # electrical idle at the CTLE's output CM
RAMP_CYCLES    = 16       # the residual ramp, 64 ns each way
RAMP_MV        = 24.0     # -12 to +12 mV differential at the quad
SETTLE_SKIP_NS = 4.0      # the input's answer to the ramp's first step
PHASES = (0, 90, 180, 270)
SAVE = (["v(inp)", "v(inn)", "v(ron)"] + [f"v(s{ph})" for ph in PHASES]
        + [f"v(fail{i})" for i in range(4)])


def fail(msg):
    print(f"trim: {msg}", file=sys.stderr)
    sys.exit(1)


def edge_after(t, level, t_from, rising):
    """The first time after t_from at which the logical level turns to rising (True) or falling,
    having held the other value after t_from."""
    idx = np.nonzero(t > t_from)[0]
    if len(idx) == 0:
        return None
    seg = level[idx]
    start = np.nonzero(seg != rising)[0]
    if len(start) == 0:
        return None
    turn = np.nonzero(seg[start[0]:] == rising)[0]
    return None if len(turn) == 0 else t[idx[start[0] + turn[0]]]


def ramp_thresholds(t, vin, qs, t_ramp, t_top, skip=SETTLE_SKIP_NS * 1e-9, lead=0.4e-9):
    """Each sampler's (up, down) thresholds from a ramp up from t_ramp and down from t_top: the
    input lead before q first turns to 1 on the way up and to 0 on the way down. The ramp up reads
    each threshold after a run of 0 decisions, the way down after a run of 1s, so their mean is
    the threshold without the decision memory (doc/notes/sampler-memory-slow-cold.md) and half
    their difference the memory. None for a sampler that does not turn both ways in time."""
    out = []
    for q in qs:
        up = edge_after(t, q, t_ramp + skip, True)
        down = edge_after(t, q, t_top + skip, False)
        if up is None or down is None or up > t_top:
            out.append(None)
        else:
            out.append((np.interp(up - lead, t, vin), np.interp(down - lead, t, vin)))
    return out


def package_int(name):
    text = (ROOT / "rtl/ocapick_pkg.sv").read_text()
    m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)", text)
    if not m:
        fail(f"{name} not found in rtl/ocapick_pkg.sv")
    return int(m.group(1))


def deck(header, netlist, vdd, timeout_write, vvp):
    """The deck: the quad with its clock buffers and loads as in rx_afe, the idle input with the
    ramp, and the logic."""
    # The start, the time-out, the flush and sign wait after it, the ramp up and down: a bound
    # that the deck's stop at fin cuts short.
    t_bound = (timeout_write * package_int("TIMEOUT_UNIT") + 64 + 2 * RAMP_CYCLES + 16) * 4e-9
    trs = " ".join(f"tr{i}" for i in range(28))
    qs = " ".join(f"s{ph}" for ph in PHASES)
    lines = [
        "* Ocapick power-up trim, the sampler quad with rx_logic in the loop (written by bench/trim.py)",
        f".include {header}",
        f".include {netlist}",
        "vdda vdda 0 {vdd}",
        "vddc vddc 0 {vdd}",
        "",
        "* idle input from a CTLE-like source (500 ohm into 50 fF a leg, CM 0.8 V); once the trim",
        "* ends, a ramp up and down again",
        f"brmp dd 0 V = v(ron)/{vdd}*({RAMP_MV}m*v(rmp)/{vdd} - {RAMP_MV / 2}m)",
        f"bsp sp 0 V = {CM} + v(dd)/2",
        f"bsn sn 0 V = {CM} - v(dd)/2",
        "rsp sp inp 500",
        "rsn sn inn 500",
        "xcp inp 0 cparasitic C=50f",
        "xcn inn 0 cparasitic C=50f",
        "",
        "* quadrature 1 GHz clocks, 30 ps edges, each through its clkbuf into its load in rx_afe:",
        "* 25 fF of wire, and the deser4 clock pin and div4 as 15 fF (bench/sampler.sp)",
    ]
    for k, ph in enumerate(PHASES):
        lines += [
            f"vck{ph} cks{ph} 0 PULSE(0 {{vdd}} {100 + 250 * k}p 30p 30p 470p 1n)",
            f"xcb{ph} cks{ph} k{ph} vddc 0 clkbuf",
            f"xcl{ph} k{ph} 0 cparasitic C=25f",
            f"ccl{ph} k{ph} 0 15f",
        ]
    lines += [
        "",
        f"xsq inp inn k0 k90 k180 k270 {qs} sb0 sb90 sb180 sb270 {trs} vdda 0 sampler_quad",
        "* outputs: 10 fF of wire each",
    ]
    for ph in PHASES:
        lines += [f"xcs{ph} s{ph} 0 cparasitic C=10f", f"xcsb{ph} sb{ph} 0 cparasitic C=10f"]
    dig_out = [f"dtr{i}" for i in reversed(range(28))] + [f"dfail{i}" for i in reversed(range(4))]
    ana_out = [f"tr{i}" for i in reversed(range(28))] + [f"fail{i}" for i in reversed(range(4))]
    lines += [
        "",
        "* the logic: one threshold at vdd/2 into it, 50 ps edges out of it",
        f".model tobit adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model toana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        f".model toramp dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise={RAMP_CYCLES * 4}n t_fall={RAMP_CYCLES * 4}n)",
        f".model rtl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        "abit [k0 k90 k180 k270 s270 s180 s90 s0] [dk0 dk90 dk180 dk270 dq3 dq2 dq1 dq0] tobit",
        f"alogic [dk0 dk90 dk180 dk270 dq3 dq2 dq1 dq0] [{' '.join(dig_out)} dron dramp dfin] rtl",
        f"aana [{' '.join(dig_out)} dron dfin] [{' '.join(ana_out)} ron fin] toana",
        "armp [dramp] [rmp] toramp",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {' '.join(SAVE)}",
        f"stop when v(fin) > {vdd / 2}",
        f"tran 50p {t_bound:.4e} 0 50p",
        "rusage totiter traniter tranpoints time",
        f"wrdata trim.txt {' '.join(SAVE)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        fail(f"{e} is not set: run through `signoff sim signoff/ocapick.toml trim`")
    run.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")

    timeout_write = package_int("TIMEOUT_MIN")
    vvp = run / "trim_loop"
    srcs = [str(ROOT / "rtl/ocapick_pkg.sv")] + sorted(
        str(p) for p in (ROOT / "rtl").glob("*.sv") if p.name != "ocapick_pkg.sv")
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), f"-Ptrim_loop.TIMEOUT_WRITE={timeout_write}",
                        f"-Ptrim_loop.RAMP_CYCLES={RAMP_CYCLES}", "-s", "trim_loop"]
                       + srcs + [str(ROOT / "bench/trim_loop.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed:\n" + r.stderr)
    (run / "trim.sp").write_text(deck(header, netlist, vdd, timeout_write, vvp))

    cpu0 = cpu_s()
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk))
    r = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run, env=env, capture_output=True, text=True)
    (run / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"ngspice failed ({r.returncode}); see {run / 'ngspice.log'}")
    out = r.stdout

    figures = {}
    m = re.search(r"trim_loop: cal_busy fell (\d+) cycles", out)
    if not m:
        fail("CAL_BUSY did not fall within the time-out's bound")
    figures["trim_cycles"] = int(m.group(1))
    m = re.search(r"trim_loop: codes (-?\d+) (-?\d+) (-?\d+) (-?\d+) cal_fail ([01]{4})", out)
    if not m:
        fail("the logic printed no codes")
    for i in range(4):
        figures[f"code_s{i}"] = int(m.group(1 + i))
    figures["cal_fail_count"] = m.group(5).count("1")

    # Each sampler's threshold at its kept code: the ramp moves the input by a fraction of a mV
    # a ns, so the input at the clock edge before its q turns (about 0.4 ns before q crosses
    # vdd/2) is its threshold within the ramp's step a clock.
    data = np.loadtxt(run / "trim.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(SAVE) + 1:
        fail("trim.txt does not hold the saved vectors")
    t = data[:, 0]
    col = {name: data[:, 1 + k] for k, name in enumerate(SAVE)}
    vdiff = col["v(inp)"] - col["v(inn)"]
    on = np.nonzero(col["v(ron)"] > vdd / 2)[0]
    if len(on) == 0:
        fail("the ramp never started")
    t_ramp = t[on[0]]
    fails = [col[f"v(fail{i})"][on[0]] > vdd / 2 for i in range(4)]
    if sum(fails) != figures["cal_fail_count"]:
        fail("the cal_fail pins disagree with the logic's print")
    v_zero = np.interp(t_ramp - 1e-9, t, vdiff)
    t_top = t_ramp + (RAMP_CYCLES + 2) * 4e-9
    qs = [col[f"v(s{ph})"] > vdd / 2 for ph in PHASES]
    thresholds = []
    for i, pair in enumerate(ramp_thresholds(t, vdiff - v_zero, qs, t_ramp, t_top)):
        if pair is None:
            thresholds.append(None)
            print(f"trim: sampler {i} did not switch up and down within the ramp")
            continue
        v_up, v_down = 1e3 * pair[0], 1e3 * pair[1]
        thresholds.append((v_up + v_down) / 2)
        figures[f"threshold_s{i}_mv"] = thresholds[-1]
        figures[f"memory_s{i}_mv"] = (v_up - v_down) / 2
        figures[f"residual_s{i}_mv"] = abs(thresholds[-1])
    figures["trim_cpu_s"] = cpu_s() - cpu0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # A sampler the ramp did not move gives no residual, so that the row fails.
    if all(v is not None for v in thresholds):
        print(f"residual_offset_mv = {max(abs(v) for v in thresholds):.6g}")
    else:
        print("trim: residual_offset_mv not measured: a sampler did not switch within the ramp")


if __name__ == "__main__":
    main()
