#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bench/lane.py: the lane on transistors, trained on the model
# ------------------------------------------------------------------------------------------------
import atexit
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

# one core: numpy's BLAS would otherwise start a thread on every core
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# bench/ would shadow the model package as the script's own folder: the root goes first
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "bench"))
from model import channel as chmod  # noqa: E402
from model import measure  # noqa: E402
from model.burst import step_offset  # noqa: E402
from model.chain import ChannelModel  # noqa: E402
from model.delimiter import bits_of  # noqa: E402
from model.frontend import RJ_S, FrontEnd  # noqa: E402
from model.lane_eye import eye_on_bits  # noqa: E402
from model.link import SPU  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.rtl import delimiter  # noqa: E402

# ---------------------------------------------------------------- the line and the deck
UI        = 500e-12          # 2 Gb/s
T_EDGE    = 50e-12           # TX edges
TX_CM     = 0.8              # Thevenin per leg: 0.8 +- 0.4 V behind 50 ohm gives 800 mVppd
TX_SWING  = 0.4              #   differential into a matched 100 ohm load
N_IDLE    = 48               # steady 0 ahead of the burst: RUNMAX zeros arm the search after reset
N_PAYLOAD = 127              # one PRBS7 period, all compared from payload bit 0 (R1, R2)
N_FLUSH   = 26               # channel flight, front end, deser, capture and one cycle (R1)
T_RSTB    = 4e-9             # div4 reset released (then synchronously inside div4)
TREE_NS   = 0.6              # the logic's clock-tree delay allowance at its capture flops
RUNMAX    = 32               # register default
SEED      = {"long": 7101, "short": 7102}   # bring-up noise seeds, one a channel

# ---------------------------------------------------------------- burst resume (tt only)
# Shortest gap. The bursts end on their word count (BURST_LEN), so the payload's zero runs do not
# bind RUNMAX, which takes its least value, 8 (doc/registers.rst, section 2). The picker returns to
# idle once the last payload bit is in the history, and the searches re-arm on RUNMAX zeros taken
# while it is idle (rtl/rx_picker.sv, rtl/rx_search.sv). The link rule asks RUNMAX + 16 UI from the
# last payload bit to the next delimiter (doc/registers.rst, section 8): 24 UI. An end on the zero
# run would need RUNMAX 10 or more, because the delimiter's last 3 zeros and PRBS7's first 6 make a
# run of 9, and so 26 UI.
RESUME_CORNER  = "tt"
RESUME_RUNMAX  = 8           # RUNMAX_MIN
RESUME_WORDS   = 2           # BURST_LEN, PRBS7 from the seed; a one-word burst keeps the picker
                             #   busy past its payload, and 24 UI then miss the next delimiter at
                             #   half the alignments (doc/notes/lane-resume.md)
RESUME_GAP     = RESUME_RUNMAX + 16
RESUME_IDLE    = 16          # steady 0 ahead of burst 1: the first captured word holds the deser's
                             #   reset state, the next RUNMAX zeros and more
RESUME_STEP_UI = 0.5         # burst 2's bits later at the TX: even and odd swap their phases

# ---------------------------------------------------------------- the lane's phase
GUARD_V      = 20e-3         # both paths' noiseless delimiter margin on the model at the lane's
                             #   step: near a crossing the model's aperture, a Gaussian about the
                             #   measured 50 % point, reads up to 10 mV high (doc/notes/
                             #   lane-tie-phase.md)
TRAIN_ROUNDS = 3             # scan and training until the trained code is the scan's

# ---------------------------------------------------------------- margins
# Q at 1e-12 for a Gaussian: the margin a sample needs is this many sigma of noise and RJ
# (through the waveform's slope there), plus the trim's residual of half an LSB.
Q_1E12    = 7.034


RUNNING = []                 # decks started in the background


@atexit.register
def stop_running():
    for proc in RUNNING:
        if proc.returncode is None:
            proc.kill()


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def quad_view(netlist):
    """'schematic' where the listed sampler_quad instantiates the sampler cell, else 'extracted
    quad' (the layout's netlist is flat)."""
    text = Path(netlist).read_text(errors="replace")
    m = re.search(r"^\.subckt\s+sampler_quad\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        fail(f"{netlist} holds no sampler_quad")
    return "schematic" if re.search(r"^x.*\ssampler\s*$", m.group(1), re.M | re.I) else "extracted quad"


def bits_sent():
    """Idle zeros, the delimiter (bit 0 first), the PRBS7 payload, and a flush that carries on the
    PRBS so the channel stays busy."""
    return [0] * N_IDLE + bits_of(delimiter()) + prbs7(N_PAYLOAD + N_FLUSH)


def resume_bits(n_idle=RESUME_IDLE, n_words=RESUME_WORDS, gap=RESUME_GAP, n_flush=N_FLUSH):
    """The two-burst line: idle zeros, the delimiter, a payload of n_words words of PRBS7 from the
    seed, gap zeros, the delimiter and the same payload again, and a flush that carries on the
    second payload's PRBS. Returns (bits, first bits of the two payloads, first bit of burst 2)."""
    delim, n_pay = bits_of(delimiter()), 16 * n_words
    pay = prbs7(n_pay + n_flush)
    bits = [0] * n_idle + delim + pay[:n_pay] + [0] * gap
    second = len(bits)
    bits += delim + pay
    return bits, (n_idle + len(delim), second + len(delim)), second


def pwl(bits, level0, level1, n_step=None, step=0.0):
    """NRZ with T_EDGE ramps starting at each bit boundary; the boundaries from bit n_step on come
    step later."""
    pts = [(0.0, level1 if bits[0] else level0)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = n * UI + (step if n_step is not None and n >= n_step else 0.0)
            pts.append((t, level1 if bits[n - 1] else level0))
            pts.append((t + T_EDGE, level1 if bits[n] else level0))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def deck(ch, bits, tstop, header, netlist, chan_file, codes, t_clock, step=None, what="",
         out="lane.txt"):
    """The deck; step = (n, s) sends bits n on s later."""
    n_step, s_step = step if step else (None, 0.0)
    tx_p = pwl(bits, TX_CM - TX_SWING, TX_CM + TX_SWING, n_step, s_step)
    tx_n = pwl(bits, TX_CM + TX_SWING, TX_CM - TX_SWING, n_step, s_step)
    lines = [
        f"* Ocapick lane, {ch} channel{what}: TX, channel, rx_afe on transistors (written by bench/lane.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/ctle.spice",
        f".include {ROOT}/cells/rx_afe.spice",
        f".include {chan_file}",
        "vdda vdda 0 {vdd}",
        "vddc vddc 0 {vdd}",
        "* bench transmitter: 50 ohm a side, 50 ps edges, CM 0.8 V, 200 fF of pad and ESD at its end",
        f"vtxp txp_s 0 PWL({tx_p})",
        f"vtxn txn_s 0 PWL({tx_n})",
        "rtxp txp_s txp 50",
        "rtxn txn_s txn 50",
        "ctxp txp 0 200f",
        "ctxn txn 0 200f",
        f"xch txp txn padp padn chan_{ch}",
        "* quadrature 1 GHz CMOS clocks from 50 ohm with 30 ps edges",
    ]
    # Each phase's delay on one 10 fs grid, so that ck90's falling edge and ck270's rising edge
    # give one breakpoint: two 10 fs apart restart the step from 1 fs at every edge and cost 45 %
    # more CPU (doc/notes/lane-clock-breakpoints.md).
    t0_ps = round(t_clock * 1e12, 2)
    for k, ph in enumerate((0, 90, 180, 270)):
        lines.append(f"vck{ph} cks{ph} 0 PULSE(0 {{vdd}} {t0_ps + 250 * k:.2f}p 30p 30p 470p 1n)")
        lines.append(f"rck{ph} cks{ph} ck{ph} 50")
    lines.append(f"vrstb rstb 0 PWL(0 0 {T_RSTB:.3e} 0 {T_RSTB + 50e-12:.3e} {{vdd}})")
    for i in range(3):
        lines.append(f"vtc{i} tc{i} 0 {'{vdd}' if (codes['tc'] >> i) & 1 else 0}")
        lines.append(f"vcb{i} cb{i} 0 {'{vdd}' if (codes['cb'] >> i) & 1 else 0}")
    for i in range(28):
        lines.append(f"vtr{i} tr{i} 0 {'{vdd}' if (codes['tr'] >> i) & 1 else 0}")
    trs = " ".join(f"tr{i}" for i in range(28))
    ds = " ".join(f"d{i}" for i in range(16))
    lines.append(f"xafe padp padn ck0 ck90 ck180 ck270 rstb tc0 tc1 tc2 cb0 cb1 cb2 {trs} {ds} ck250 vdda vddc 0 rx_afe")
    lines.append("* the logic's input pins: about 5 fF each plus wire")
    for i in range(16):
        lines.append(f"cld{i} d{i} 0 10f")
    lines.append("cl250 ck250 0 20f")
    save = (["v(padp)", "v(padn)", "v(xafe.vp)", "v(xafe.vn)", "v(xafe.k0)", "v(xafe.k90)",
             "v(xafe.k180)", "v(xafe.k270)", "v(ck250)", "i(vdda)", "i(vddc)"]
            + [f"v(d{i})" for i in range(16)])
    lines += [
        "* 1 Tohm from every node to ground (1 pA at 1 V, far below any leakage the design relies on):",
        "* at -40 C the matrix is so ill-conditioned that the sparse solver re-pivots at every",
        "* iteration and runs 3.5x slower (doc/notes/lane-slow-cold-pivoting.md)",
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        # no forced small step: the truncation error sets it; the waveform is written at the
        # simulator's own time points
        f"tran 50p {tstop:.4e} 0 50p",
        "rusage totiter traniter tranpoints time",
        "if length(time) < 10",
        "  quit 1",
        "end",
        f"wrdata {out} {' '.join(save)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", save


# ---------------------------------------------------------------- the chain ahead of the deck
def trim_bus(codes):
    """The 28-bit trim bus from four signed codes (sign bit 6: 1 lowers the threshold)."""
    bus = 0
    for i, c in enumerate(codes):
        if not -63 <= c <= 63:
            raise ValueError(f"trim code {c} out of range")
        bus |= ((abs(c) & 0x3F) | (0x40 if c < 0 else 0)) << (7 * i)
    return bus


def chain(ch, run, header, netlist):
    """The block measurements at the corner, the model, the lane's clock phase and the logic's
    trim and training on the model at that phase (cocotb around the RTL). Returns (codes, timing,
    model figures, channel model, noise, LSB, (the burst scan, the lane's step))."""
    import blocks as block_bench
    import bringup
    try:
        blocks = block_bench.measure(run / "blocks", header, netlist, root=ROOT)
    except Exception as err:            # a failed block run of any kind fails the bench
        fail(f"block measurements: {type(err).__name__}: {err}")
    (run / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    fe = FrontEnd(blocks)
    tc = int(blocks["term"]["best_code"])
    cm = ChannelModel(fe, ch, tc=tc)
    word = delimiter()

    # The lane runs next to the step that the burst scan finds hardest for the picker, at the
    # nearest step where both paths match the delimiter on the model by GUARD_V, so that the
    # noiseless transistor run ties too and the picker keeps even near its crossing
    # (doc/design_review.rst, Q16). Only the tie's edge where the even samples lie late in their
    # bit is taken: just after a crossing the samplers read 20 mV and more below the model at
    # slow_cold (doc/notes/lane-tie-phase.md). The logic trains at that same phase. A code other
    # than the scan's moves the step, so the scan and the training repeat until they agree.
    code_model, _ = cm.choose_code()
    q_ref = cm.eye(code_model).centre(fine=True)      # the bring-up's phase 0 (model/bitlane.py)
    code, rounds, scans = code_model, [], {}
    for k in range(TRAIN_ROUNDS):
        scan_code = code
        if scan_code not in scans:
            scans[scan_code] = cm.burst(word, n_idle=N_IDLE, code=scan_code)[1]
        scan = scans[scan_code]
        try:
            step, hardest, from_hardest = scan.tie_step(GUARD_V, late_only=True)
        except ValueError as err:
            fail(f"code {code}: {err}")
        phase_ui = (scan.samples.eye.centre() + step_offset(step) - q_ref) / SPU
        # The model's openings at each code are left out of the round's trace: no figure of the
        # lane reads them, and they cost 2 to 3 CPU s a round.
        got = bringup.run(run / f"bringup_{k}", run / "blocks.json", ch, phase_ui, SEED[ch], tc=tc,
                          centre_code=code_model, centre_q=q_ref, with_openings=False)
        rounds.append(got["cb"])
        if got["cb"] == code:
            break
        code = got["cb"]
    summ = scan.summary()
    t_even = scan.t_even(step)
    sampler = blocks["sampler"]
    t_clock = (t_even - sampler["clk_delay_s"] - sampler["aperture_s"]["50"]) % UI
    codes = {"tc": tc, "cb": got["cb"], "tr": trim_bus(got["trim"]), "trim": got["trim"]}
    timing = {"t_clock": t_clock, "t_even": t_even, "aperture_50": sampler["aperture_s"]["50"]}
    sigma, _ = fe.noise(got["cb"])
    figures = {
        "tc": tc, "cb": got["cb"], "cb_model": code_model, "cb_scan": scan_code,
        "train_rounds": len(rounds), "train_phase_ui": phase_ui,
        "cal_fail": got["cal_fail"], "train_fail": got["train_fail"],
        "train_path_odd": got["path_odd"],
        "hardest_step": summ["hardest_step"], "late_hardest_step": hardest,
        "lane_step": step, "steps_from_hardest": from_hardest,
        "model_kept_margin_mv": 1e3 * scan.margin[step],
        "model_kept_path": scan.kept_path[step][0],
        "model_even_match_mv": 1e3 * scan.match_margin[step, 0],
        "model_odd_match_mv": 1e3 * scan.match_margin[step, 1],
        "clock_delay_ps": 1e12 * t_clock,
        "noise_used_mv": 1e3 * sigma,
    }
    for i, c in enumerate(got["trim"]):
        figures[f"tr{i}"] = c
    return codes, timing, figures, cm, sigma, float(fe.lsb), (scan, step)


# ---------------------------------------------------------------- plots and the logic
def plot_eye(t, v, t0, nbits, path, title):
    """Two-UI overlay of the waveform around each bit centre (a small PNG for the datasheet)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    ph = np.linspace(-1.0, 1.0, 201)
    for k in range(nbits):
        ax.plot(ph * UI * 1e12, 1e3 * np.interp(t0 + (k + ph) * UI, t, v), color="C0", lw=0.4, alpha=0.35)
    ax.set_xlabel("time from bit centre (ps)")
    ax.set_ylabel("differential (mV)")
    ax.set_title(title, fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def logic_text(vvp, folder, vec, fill, plusargs):
    """rx_logic in Icarus on the captured words (bench/lane_logic_tb.sv): its printed lines."""
    r = subprocess.run(["vvp", "-n", str(vvp), f"+vec={vec}", *plusargs, f"+fill={fill}"],
                       capture_output=True, text=True, cwd=folder)
    (folder / f"logic_{fill}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"vvp failed; see {folder / f'logic_{fill}.log'}")
    return r.stdout


def run_logic(run, vec, fill):
    """rx_logic in Icarus on the captured words: (words, word cycles, picked path, matched),
    matched being (even, odd), each 1 where that path matched the delimiter in the window."""
    out = logic_text(run / "lane_logic.vvp", run, vec, fill, [f"+runmax={RUNMAX}"])
    words, word_cycles, picked, matched = [], [], None, None
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == "word":
            word_cycles.append(int(f[1]))
            words.append(int(f[2], 16))
        elif f and f[0] == "picked":
            picked = int(f[1])
        elif f and f[0] == "counts":
            if len(f) != 4 or not re.fullmatch(r"[01]{2}", f[3]):
                fail(f"unparsed line in logic_{fill}.log: {line!r}")
            matched = (int(f[3][1]), int(f[3][0]))          # printed {odd, even}
    return words, word_cycles, picked, matched


def load_wave(path, save, tstop):
    """(t, {vector: values}) from a deck's wrdata file, which must reach 0.99 tstop."""
    if not path.exists():
        fail(f"no {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(save) + 1:
        fail(f"{path} is garbled")
    t = data[:, 0]
    if t[-1] < 0.99 * tstop:
        fail(f"transient stopped at {t[-1]:.3e} s of {tstop:.3e} ({path})")
    return t, {name: data[:, i + 1] for i, name in enumerate(save)}


def capture(t, col, vdd, min_edges=20):
    """d[15:0] at ck250's rising edges: (edges, d waveforms, captured words)."""
    edges = measure.crossings(t, col["v(ck250)"], vdd / 2)
    if len(edges) < min_edges:
        fail(f"ck250 has {len(edges)} rising edges")
    dv = np.array([col[f"v(d{i})"] for i in range(16)])
    vec = []
    for e in edges:
        i = min(np.searchsorted(t, e), len(t) - 1)
        vec.append(sum(int(dv[b][i] > vdd / 2) << b for b in range(16)))
    return edges, dv, vec


# ---------------------------------------------------------------- burst resume
def parse_logic(text):
    """The logic run's lines in order: ("match", edge), ("picked", path, (even, odd)) from a
    picked line and the counts line after it, ("word", edge, word). Raises ValueError on a line
    it cannot read."""
    events, lines = [], text.splitlines()
    i = 0
    while i < len(lines):
        f = lines[i].split()
        if not f or f[0] == "cycles":
            pass
        elif f[0] == "match" and len(f) == 2 and f[1].isdigit():
            events.append(("match", int(f[1])))
        elif (f[0] == "word" and len(f) == 3 and f[1].isdigit()
              and re.fullmatch(r"[0-9a-f]{4}", f[2])):
            events.append(("word", int(f[1]), int(f[2], 16)))
        elif f[0] == "picked" and len(f) == 2 and f[1] in ("0", "1") and i + 1 < len(lines):
            c = lines[i + 1].split()
            if len(c) != 4 or c[0] != "counts" or not re.fullmatch(r"[01]{2}", c[3]):
                raise ValueError(f"no counts line after {lines[i]!r}")
            # counts prints {odd, even}
            events.append(("picked", int(f[1]), (int(c[3][1]), int(c[3][0]))))
            i += 1
        else:
            raise ValueError(f"unparsed line {lines[i]!r}")
        i += 1
    return events


def burst_results(events, bounds, payloads):
    """Each burst's pick, path matches and payload errors from the logic's events in order.

    bounds[j]: the first ck250 edge at which burst j's delimiter can have been matched, increasing.
    A window opened at an edge in [bounds[j], bounds[j + 1]) is burst j's, the first one there;
    any other is stray. A window's pick follows it; the words after a pick, up to the next pick,
    are that window's. Payload j is compared from bit 0 with the burst's words; bits not delivered
    count as errors. Returns ([per burst: picked path or -1, matched (even, odd) or (-1, -1),
    words, errors, bits compared], stray windows)."""
    out = [{"picked": -1, "matched": (-1, -1), "words": [], "errors": len(p), "bits": 0}
           for p in payloads]
    owner, taken, stray, windows = None, set(), 0, []
    for ev in events:
        if ev[0] == "match":
            j = sum(ev[1] >= b for b in bounds) - 1
            if j >= 0 and j not in taken:
                taken.add(j)
                windows.append(j)
            else:
                windows.append(None)
                stray += 1
        elif ev[0] == "picked":
            if not windows:
                raise ValueError("a pick with no window before it")
            owner = windows.pop(0)
            if owner is not None:
                out[owner]["picked"], out[owner]["matched"] = ev[1], ev[2]
        elif ev[0] == "word" and owner is not None:
            out[owner]["words"].append(ev[2])
    for res, pay in zip(out, payloads):
        if res["words"]:
            err, n = measure.compare_words(res["words"][:(len(pay) + 15) // 16], pay)
            res["errors"], res["bits"] = err + len(pay) - n, n
    return out, stray


def start_resume(run, ch, header, netlist, chan_file, codes, t_clock, env):
    """Writes the two-burst deck into run/resume and starts it beside the first deck: after the
    chain and the first deck, a second in turn would pass the bench's 15-minute limit."""
    folder = run / "resume"
    folder.mkdir(exist_ok=True)
    shutil.copy(run / ".spiceinit", folder / ".spiceinit")
    bits, pay0, second = resume_bits()
    step = RESUME_STEP_UI * UI
    tstop = len(bits) * UI + step
    text, save = deck(ch, bits, tstop, str(Path(header).resolve()), str(Path(netlist).resolve()),
                      chan_file, codes, t_clock, step=(second, step), what=", two bursts",
                      out="resume.txt")
    (folder / "resume.sp").write_text(text)
    (folder / "resume.txt").unlink(missing_ok=True)
    proc = subprocess.Popen(["ngspice", "-b", "resume.sp"], cwd=folder, env=env,
                            stdout=open(folder / "ngspice.log", "w"), stderr=subprocess.STDOUT)
    RUNNING.append(proc)
    return {"folder": folder, "proc": proc, "bits": bits, "pay0": pay0, "second": second,
            "step": step, "tstop": tstop, "save": save}


def finish_resume(res, run, vdd, d_in, aperture_50, lane_scan):
    """Waits for the two-burst deck, runs the logic on its words and compares both payloads."""
    folder, proc, bits, step = res["folder"], res["proc"], res["bits"], res["step"]
    # the deck's own CPU: its rusage is taken as it is reaped
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    figures = {"resume_cpu_s": usage.ru_utime + usage.ru_stime}
    if proc.returncode != 0:
        fail(f"ngspice failed on the two-burst deck ({proc.returncode}); "
             f"see {folder / 'ngspice.log'}")
    t, col = load_wave(folder / "resume.txt", res["save"], res["tstop"])
    # ck250 runs from about one period after the reset
    edges, _, vec = capture(t, col, vdd, int((res["tstop"] - T_RSTB) / (8 * UI)) - 2)
    (folder / "capture.hex").write_text("".join(f"{w:04x}\n" for w in vec))

    # the logic twice, as for the first deck; the registers through the testbench's bus
    args = [f"+runmax={RESUME_RUNMAX}", f"+burst_len={RESUME_WORDS}"]
    events = []
    for fill in ("0000", "ffff"):
        try:
            events.append(parse_logic(logic_text(run / "lane_logic.vvp", folder,
                                                 folder / "capture.hex", fill, args)))
        except ValueError as err:
            fail(f"logic_{fill}.log: {err}")
    words = [[e for e in ev if e[0] == "word"] for ev in events]
    n_alike = 0
    while n_alike < min(map(len, words)) and words[0][n_alike] == words[1][n_alike]:
        n_alike += 1
    kept, n = [], 0
    for e in events[0]:
        if e[0] == "word":
            if n == n_alike:
                break
            n += 1
        kept.append(e)

    # a burst's windows start at the first ck250 edge after its delimiter's last bit reached the
    # sampler input
    n_pay = 16 * RESUME_WORDS
    starts = res["pay0"]
    ends = [d_in + starts[0] * UI, d_in + starts[1] * UI + step]
    bounds = [int(np.searchsorted(edges, te)) for te in ends]
    payloads = [bits[p:p + n_pay] for p in starts]
    try:
        per, stray = burst_results(kept, bounds, payloads)
    except ValueError as err:
        fail(f"two-burst logic run: {err}")

    # the kept and the other path's margins over each burst's delimiter and payload
    inst = {ph: measure.crossings(t, col[f"v(xafe.k{ph})"], vdd / 2) + aperture_50
            for ph in (0, 90, 180, 270)}
    paths = {0: np.sort(np.concatenate([inst[0], inst[180]])),
             1: np.sort(np.concatenate([inst[90], inst[270]]))}
    vin = col["v(xafe.vp)"] - col["v(xafe.vn)"]
    scan, lane_step = lane_scan
    step_2 = (lane_step - round(RESUME_STEP_UI * len(scan.margin))) % len(scan.margin)
    figures.update({
        "resume_errors": sum(b["errors"] for b in per), "resume_bits": sum(b["bits"] for b in per),
        "resume_step_ui": RESUME_STEP_UI, "resume_gap_bits": RESUME_GAP,
        "resume_runmax": RESUME_RUNMAX, "resume_burst_len": RESUME_WORDS,
        "resume_stray_windows": stray, "resume_model_step_2": step_2,
        "resume_model_kept_path_2": scan.kept_path[step_2][0],
        "resume_model_even_match_mv_2": 1e3 * scan.match_margin[step_2, 0],
        "resume_model_odd_match_mv_2": 1e3 * scan.match_margin[step_2, 1],
    })
    for k, b in enumerate(per, 1):
        figures.update({
            f"resume_errors_{k}": b["errors"], f"resume_bits_{k}": b["bits"],
            f"resume_words_{k}": len(b["words"]), f"resume_picked_odd_{k}": b["picked"],
            f"resume_matched_even_{k}": b["matched"][0], f"resume_matched_odd_{k}": b["matched"][1],
        })
        first, last = starts[k - 1] - 16, starts[k - 1] + n_pay
        d_k = d_in + (step if k == 2 else 0.0)
        for path, name in ((0, "even"), (1, "odd")):
            try:
                got = measure.path_margins(t, vin, paths[path], d_k, bits, first, last, UI)
            except ValueError as err:
                fail(f"two-burst deck, burst {k}, {name} path: {err}")
            figures[f"resume_{name}_margin_mv_{k}"] = got[0]
        if b["picked"] in (0, 1):
            name = ("even", "odd")[b["picked"]]
            figures[f"resume_kept_margin_mv_{k}"] = figures[f"resume_{name}_margin_mv_{k}"]
    return figures


# ---------------------------------------------------------------- main
def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("long", "short"):
        fail("usage: lane.py long|short")
    ch = sys.argv[1]
    try:
        run = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        fail(f"{e} is not set: run through `signoff sim signoff/ocapick.toml lane_{ch}`")
    run.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")

    cpu0 = cpu_s()
    codes, timing, figures, cm, sigma, lsb, lane_scan = chain(ch, run, header, netlist)
    figures["chain_cpu_s"] = cpu_s() - cpu0

    chan_file = run / f"chan_{ch}.spice"
    chmod.write_spice(ch, chan_file)
    bits = bits_sent()
    n_delim = 16
    tstop = len(bits) * UI
    text, save = deck(ch, bits, tstop, header, netlist, chan_file, codes, timing["t_clock"])
    (run / "lane.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk))
    resume = None
    if ch == "long" and corner == RESUME_CORNER:
        resume = start_resume(run, ch, header, netlist, chan_file, codes, timing["t_clock"], env)
    cpu1 = cpu_s()
    (run / "lane.txt").unlink(missing_ok=True)
    r = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run, env=env,
                       stdout=open(run / "ngspice.log", "w"), stderr=subprocess.STDOUT)
    if r.returncode != 0:
        fail(f"ngspice failed ({r.returncode}); see {run / 'ngspice.log'}")
    figures["transistor_cpu_s"] = cpu_s() - cpu1
    t, col = load_wave(run / "lane.txt", save, tstop)

    # capture of d[15:0] at ck250's rising edges, with and without the clock-tree delay
    edges, dv, vec = capture(t, col, vdd)
    dtrans = [np.concatenate([measure.crossings(t, dv[i], vdd / 2, True),
                              measure.crossings(t, dv[i], vdd / 2, False)]) for i in range(16)]
    for tag, tree in (("", 0.0), ("_tree", TREE_NS * 1e-9)):
        figures[f"capture_setup{tag}_ns"], figures[f"capture_hold{tag}_ns"] = \
            measure.capture_ns(edges[2:], dtrans, tree)
    # the 16 bits are whole at the logic's flops with 0 to TREE_NS of tree (doc/design_review.rst, S4)
    figures["capture_margin_ns"] = min(figures[k] for k in ("capture_setup_ns", "capture_hold_ns",
                                                            "capture_setup_tree_ns", "capture_hold_tree_ns"))
    (run / "capture.hex").write_text("".join(f"{w:04x}\n" for w in vec))

    # the logic in Icarus, twice with unequal fills after the last capture: only the words that
    # both runs deliver alike are counted, so no word leans on cycles the transient did not reach
    # the package sorts first
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "bench/lane_logic_tb.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", str(run / "lane_logic.vvp")] + srcs,
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed:\n" + r.stderr)
    runs = [run_logic(run, run / "capture.hex", fill) for fill in ("0000", "ffff")]
    words, word_cycles, picked, matched = runs[0]
    if matched is None:
        fail("the logic printed no picker counts")
    n_alike = 0
    while (n_alike < min(len(runs[0][0]), len(runs[1][0]))
           and runs[0][0][n_alike] == runs[1][0][n_alike] and runs[0][1][n_alike] == runs[1][1][n_alike]):
        n_alike += 1
    words, word_cycles = words[:n_alike], word_cycles[:n_alike]
    payload = bits[N_IDLE + n_delim: N_IDLE + n_delim + N_PAYLOAD]
    errors, nbits = measure.compare_words(words[:8], payload)

    # flight delays, eye at the sampler input, latency, energy
    vpad = col["v(padp)"] - col["v(padn)"]
    vin = col["v(xafe.vp)"] - col["v(xafe.vn)"]
    d_pad = measure.flight_delay(t, vpad, bits)
    d_in = measure.flight_delay(t, vin, bits)
    first, last = N_IDLE, N_IDLE + n_delim + N_PAYLOAD      # the delimiter and the payload
    t_eye0 = d_in + (first + 0.5) * UI
    width_ui, height_mv = measure.eye(t, vin, t_first_bit=t_eye0, ui=UI, bits=bits[first:last])
    pad_t0 = d_pad + (N_IDLE + n_delim) * UI
    nwords = min(len(words), N_PAYLOAD // 16 + 1)
    # the logic's cycle c is ck250's rising edge c (an edge beyond the transient is placed by the
    # measured period)
    period = float(np.median(np.diff(edges)))
    lat = measure.latency_ns([pad_t0 + 16 * k * UI for k in range(nwords)],
                             [edges[0] + c * period for c in word_cycles[:nwords]])
    energy_pj = measure.energy_pj_per_bit(t, vdd, [col["i(vdda)"], col["i(vddc)"]], pad_t0,
                                          N_PAYLOAD, UI)

    # sampling margins at the samplers' decision instants: clock pin at vdd/2 plus the aperture's
    # 50 % point; even = ck0 and ck180, odd = ck90 and ck270
    inst = {ph: measure.crossings(t, col[f"v(xafe.k{ph})"], vdd / 2) + timing["aperture_50"]
            for ph in (0, 90, 180, 270)}
    paths = {0: np.sort(np.concatenate([inst[0], inst[180]])),
             1: np.sort(np.concatenate([inst[90], inst[270]]))}
    if picked not in (0, 1):
        fail("the logic kept no path")
    kept_mv, kept_t, kept_slope = measure.path_margins(t, vin, paths[picked], d_in, bits, first,
                                                       last, UI)
    other_mv, _, _ = measure.path_margins(t, vin, paths[1 - picked], d_in, bits, first, last, UI)
    need_mv = measure.margin_need_mv(sigma, kept_slope, RJ_S, lsb, Q_1E12)
    even_off = ((paths[0] - (d_in + UI / 2)) / UI + 0.5) % 1.0 - 0.5
    even_off = even_off[paths[0] > d_in + first * UI]
    if not len(even_off):
        fail("no even decision instant falls after the delimiter's start")

    # the model's eye on the same bits, by the same definition
    _, model_h_mv, _ = eye_on_bits(cm.link(codes["cb"]), bits, first, last)

    figures.update({
        "errors": errors, "bits": nbits, "latency_ns": lat,
        "eye_width_ui": width_ui, "eye_height_mv": height_mv,
        "eye_height_model_mv": model_h_mv,
        "eye_height_model_error_pct": 100.0 * abs(model_h_mv - height_mv) / height_mv,
        "energy_pj_per_bit": energy_pj,
        "picked_odd": picked,
        "matched_even": matched[0], "matched_odd": matched[1],
        "both_matched": int(matched == (1, 1)),
        "kept_margin_mv": kept_mv, "other_margin_mv": other_mv,
        "kept_margin_need_mv": need_mv, "kept_margin_over_need_mv": kept_mv - need_mv,
        "kept_margin_slope_mv_per_ps": kept_slope * 1e-9,
        "words": len(words), "pad_delay_ns": d_pad * 1e9, "sampler_in_delay_ns": d_in * 1e9,
        "even_offset_ui": float(np.median(even_off)),
    })
    if resume:
        figures.update(finish_resume(resume, run, vdd, d_in, timing["aperture_50"], lane_scan))
    (run / "figures.json").write_text(json.dumps(figures, indent=1))
    plot_eye(t, vin, t_eye0, last - first, run / "eye.png",
             f"lane_{ch} at {corner}: sampler input, transistor run ({quad_view(netlist)})\n"
             f"{last - first} bits; width {width_ui:.3f} UI, height {height_mv:.1f} mV")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
