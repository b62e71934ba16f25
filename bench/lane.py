#!/usr/bin/env python3
"""The Ocapick lane bench: bench transmitter, channel, the rx_afe front end on transistors, and the
logic in Icarus on the deserialiser outputs.

    python3 bench/lane.py long|short      (run by signoff: bench lane_long / lane_short)

It runs once per corner inside $SIGNOFF_DIR, includes $SIGNOFF_HEADER (models, temperature, vdd)
and $SIGNOFF_NETLIST (the leaf cells) in its deck, and prints `name = number` figures:

    errors, bits          payload bits compared with those sent (all 127 from payload bit 0)
    latency_ns            pad to 16-bit word, the largest over the burst's words
    eye_width_ui, eye_height_mv   data-aided eye at the sampler input (the CTLE output)
    energy_pj_per_bit     front end (vdda) plus clocks and deserialisers (vddc) over the payload
    capture_setup_ns, capture_hold_ns   the 16 bits' worst margins around ck250's rising edge,
                          with no clock-tree delay (and _tree_ns: with TREE_NS of it);
                          capture_margin_ns the worst of the four (second review S4)
    picked_odd            the path that the picker kept (0 even, 1 odd)

It exits non-zero when a simulation or the logic run fails, or a figure can't be measured.
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import channel as chmod  # noqa: E402
from model import measure  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.delimiter import bits_of  # noqa: E402

UI = 500e-12                 # 2 Gb/s
T_EDGE = 50e-12              # TX edges
TX_CM, TX_SWING = 0.8, 0.4   # Thevenin per leg: 0.8 +- 0.4 V behind 50 ohm gives 800 mVppd
                             # differential into a matched 100 ohm load
N_IDLE = 48                  # steady logic 0 ahead of the burst: RUNMAX (32) zeros arm the search
                             # after reset (captures are clean from about the second ck250 cycle,
                             # 8 samples a path a cycle), with two cycles to spare
N_PAYLOAD = 127              # one PRBS7 period, all compared from payload bit 0 (R1, R2)
N_FLUSH = 26                 # channel flight (2 ns) + front end + deser + capture (up to 7.3 ns)
                             # + one cycle (design-review R1): the last payload bit reaches
                             # d[15:0]; words leaning on later cycles are not counted (fill check)
T_RSTB = 4e-9                # div4 reset released (then synchronously inside div4)
TREE_NS = 0.6                # the logic's clock-tree delay allowance at its capture flops
RUNMAX = 32                  # register default

# Codes chosen by hand at tt for this first cut (signoff/pending: lane_codes), until the logic
# finds them on the model: termination trim, CTLE boost per channel, sampler trims at code 0
# (untrimmed: the schematic has no mismatch).
CODES = {
    "tc": {"tt": 3, "slow": 7, "fast": 1, "slow_cold": 6},   # the term bench's best code a corner
    "cb": {"long": 5, "short": 1},
    "tr": [0] * 4,
}
# Bench clock phase: delay of the ck0 source edge after the TX's bit-0 boundary, in UI. Chosen
# so that one path sits near the eye centre and the other near the crossing: on the long channel
# the odd path is the good one (even about 0.34 UI from the centre, odd 0.16 UI), on the short
# channel the even path (even about 0.22 UI, odd 0.28 UI): the run prints where the even samples
# fell (even_offset_ui) and the path the picker kept (picked_odd).
CLOCK_DELAY_UI = {"long": 0.5, "short": 0.0}


def delimiter():
    """The delimiter that the logic searches for, read from its one place in the RTL package."""
    import re
    m = re.search(r"DELIM\s*=\s*16'h([0-9A-Fa-f]{4})", (ROOT / "rtl/ocapick_pkg.sv").read_text())
    if not m:
        fail("no DELIM in rtl/ocapick_pkg.sv")
    return int(m.group(1), 16)


def bits_sent():
    """Idle zeros, the delimiter (its bit 0 first on the line), the PRBS7 payload, and a flush that
    carries on the PRBS so the channel stays busy."""
    delim = bits_of(delimiter())
    payload = prbs7(N_PAYLOAD + N_FLUSH)
    return [0] * N_IDLE + delim + payload, len(delim)


def pwl(bits, level0, level1, t0=0.0):
    """Piece-wise linear NRZ with T_EDGE ramps starting at each bit boundary."""
    pts = [(0.0, level1 if bits[0] else level0)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tb = t0 + n * UI
            pts.append((tb, level1 if bits[n - 1] else level0))
            pts.append((tb + T_EDGE, level1 if bits[n] else level0))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def deck(ch, vdd, bits, tstop, header, netlist, chan_file):
    tx_p = pwl(bits, TX_CM - TX_SWING, TX_CM + TX_SWING)
    tx_n = pwl(bits, TX_CM + TX_SWING, TX_CM - TX_SWING)
    ck_delay = CLOCK_DELAY_UI[ch] * UI
    lines = [
        f"* Ocapick lane, {ch} channel: TX, channel, rx_afe on transistors (written by bench/lane.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/ctle.spice",
        f".include {ROOT}/cells/sampler_quad.spice",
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
    for k, ph in enumerate((0, 90, 180, 270)):
        td = ck_delay + k * 250e-12
        lines.append(f"vck{ph} cks{ph} 0 PULSE(0 {{vdd}} {td:.4e} 30p 30p 470p 1n)")
        lines.append(f"rck{ph} cks{ph} ck{ph} 50")
    lines.append(f"vrstb rstb 0 PWL(0 0 {T_RSTB:.3e} 0 {T_RSTB + 50e-12:.3e} {{vdd}})")
    tc, cb = CODES["tc"][os.environ.get("SIGNOFF_CORNER", "tt")], CODES["cb"][ch]
    for i in range(3):
        lines.append(f"vtc{i} tc{i} 0 {'{vdd}' if (tc >> i) & 1 else 0}")
        lines.append(f"vcb{i} cb{i} 0 {'{vdd}' if (cb >> i) & 1 else 0}")
    for s, code in enumerate(CODES["tr"]):
        for i in range(7):
            lines.append(f"vtr{7 * s + i} tr{7 * s + i} 0 {'{vdd}' if (code >> i) & 1 else 0}")
    trs = " ".join(f"tr{i}" for i in range(28))
    ds = " ".join(f"d{i}" for i in range(16))
    lines.append(f"xafe padp padn ck0 ck90 ck180 ck270 rstb tc0 tc1 tc2 cb0 cb1 cb2 {trs} {ds} ck250 vdda vddc 0 rx_afe")
    lines.append("* the logic's input pins: about 5 fF each plus wire")
    for i in range(16):
        lines.append(f"cld{i} d{i} 0 10f")
    lines.append("cl250 ck250 0 20f")
    save = ["v(padp)", "v(padn)", "v(xafe.vp)", "v(xafe.vn)", "v(xafe.k0)", "v(ck250)",
            "i(vdda)", "i(vddc)"] + [f"v(d{i})" for i in range(16)]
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
        # no forced small step: the truncation error sets it (about 15 ps on average, finer at
        # every edge); the waveform is written at the simulator's own time points
        f"tran 50p {tstop:.4e} 0 50p",
        "rusage totiter traniter tranpoints time",
        "if length(time) < 10",
        "  quit 1",
        "end",
        f"wrdata lane.txt {' '.join(save)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", save


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation)."""
    s = v > level
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def flight_delay(t, vdiff, bits):
    """Delay from the TX's bit boundaries to the waveform, by the correlation of vdiff with the
    sent NRZ pattern (a 1 ps grid over 0 to 8 ns)."""
    nrz = np.array(bits, float) * 2 - 1
    best, best_d = -np.inf, None
    for d in np.arange(0, 8e-9, 1e-12):
        k = np.floor((t - d) / UI).astype(int)
        ok = (k >= 0) & (k < len(bits))
        c = np.dot(vdiff[ok], nrz[k[ok]])
        if c > best:
            best, best_d = c, d
    return best_d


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


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    # --reuse: measure the lane.txt already in $SIGNOFF_DIR again (while changing the measurement)
    reuse = "--reuse" in sys.argv[2:]
    if len(sys.argv) < 2 or sys.argv[1] not in ("long", "short") or set(sys.argv[2:]) - {"--reuse"}:
        fail("usage: lane.py long|short [--reuse]")
    ch = sys.argv[1]
    try:
        run = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        fail(f"{e} is not set: run through `signoff sim signoff/ocapick.toml lane_{ch}`")
    run.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")

    chan_file = run / f"chan_{ch}.spice"
    chmod.write_spice(ch, chan_file)
    bits, n_delim = bits_sent()
    tstop = len(bits) * UI
    text, save = deck(ch, vdd, bits, tstop, header, netlist, chan_file)
    (run / "lane.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk))
    if not reuse:
        (run / "lane.txt").unlink(missing_ok=True)
        r = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run, env=env,
                           stdout=open(run / "ngspice.log", "w"), stderr=subprocess.STDOUT)
        if r.returncode != 0:
            fail(f"ngspice failed ({r.returncode}); see {run / 'ngspice.log'}")
    if not (run / "lane.txt").exists():
        fail(f"no lane.txt in {run}")
    data = np.loadtxt(run / "lane.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(save) + 1:
        fail("lane.txt is garbled")
    t = data[:, 0]
    col = {name: data[:, i + 1] for i, name in enumerate(save)}
    if t[-1] < 0.99 * tstop:
        fail(f"transient stopped at {t[-1]:.3e} s of {tstop:.3e}")

    # --- the logic's capture: d[15:0] at ck250's rising edges (plus the clock-tree delay) ---
    edges = crossings(t, col["v(ck250)"], vdd / 2)
    if len(edges) < 20:
        fail(f"ck250 has {len(edges)} rising edges")
    dv = np.array([col[f"v(d{i})"] for i in range(16)])
    dtrans = [crossings(t, dv[i], vdd / 2, True).tolist() + crossings(t, dv[i], vdd / 2, False).tolist()
              for i in range(16)]
    figures = {}
    for tag, tree in (("", 0.0), ("_tree", TREE_NS * 1e-9)):
        setup, hold = np.inf, np.inf
        for e in edges[2:]:
            tc = e + tree
            for tr_ in dtrans:
                tr_ = np.array(tr_)
                before = tc - tr_[tr_ <= tc]
                after = tr_[tr_ > tc] - tc
                if before.size:
                    setup = min(setup, before.min())
                if after.size:
                    hold = min(hold, after.min())
        figures[f"capture_setup{tag}_ns"] = setup * 1e9
        figures[f"capture_hold{tag}_ns"] = hold * 1e9
    # the worst of the four: the 16 bits are whole at the logic's flops with 0 to TREE_NS of tree
    figures["capture_margin_ns"] = min(figures[k] for k in list(figures))
    vec = []
    for e in edges:
        i = min(np.searchsorted(t, e), len(t) - 1)
        word = 0
        for b in range(16):
            word |= int(dv[b][i] > vdd / 2) << b
        vec.append(word)
    (run / "capture.hex").write_text("".join(f"{w:04x}\n" for w in vec))

    # --- the logic in Icarus ---
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "bench/lane_logic_tb.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", str(run / "lane_logic.vvp")] + srcs,
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed:\n" + r.stderr)
    runs = []
    for fill in ("0000", "ffff"):
        r = subprocess.run(["vvp", "-n", str(run / "lane_logic.vvp"), f"+vec={run / 'capture.hex'}",
                            f"+runmax={RUNMAX}", f"+fill={fill}"], capture_output=True, text=True, cwd=run)
        (run / f"logic_{fill}.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            fail(f"vvp failed; see logic_{fill}.log")
        words, word_cycles, picked = [], [], None
        for line in r.stdout.splitlines():
            f = line.split()
            if f and f[0] == "word":
                word_cycles.append(int(f[1]))
                words.append(int(f[2], 16))
            elif f and f[0] == "picked":
                picked = int(f[1])
        runs.append((words, word_cycles, picked))
    # keep the words delivered alike whatever follows the transient's last capture
    words, word_cycles, picked = runs[0]
    n_alike = 0
    while (n_alike < min(len(runs[0][0]), len(runs[1][0]))
           and runs[0][0][n_alike] == runs[1][0][n_alike] and runs[0][1][n_alike] == runs[1][1][n_alike]):
        n_alike += 1
    words, word_cycles = words[:n_alike], word_cycles[:n_alike]
    payload = bits[N_IDLE + n_delim: N_IDLE + n_delim + N_PAYLOAD]
    errors, nbits = measure.compare_words(words[:8], payload)

    # --- flight delays, eye at the sampler input, latency, energy ---
    vpad = col["v(padp)"] - col["v(padn)"]
    vin = col["v(xafe.vp)"] - col["v(xafe.vn)"]
    d_pad = flight_delay(t, vpad, bits)
    d_in = flight_delay(t, vin, bits)
    first = N_IDLE                     # the eye covers the delimiter and the payload
    last = N_IDLE + n_delim + N_PAYLOAD
    t_eye0 = d_in + (first + 0.5) * UI            # centre of the first eye bit at the sampler input
    width_ui, height_mv = measure.eye(t, vin, t_first_bit=t_eye0, ui=UI, bits=bits[first:last])
    pad_t0 = d_pad + (N_IDLE + n_delim) * UI      # payload bit 0 at the pad
    nwords = min(len(words), N_PAYLOAD // 16 + 1)
    # the logic's cycle c is ck250's rising edge c (the logic runs past the captured edges in
    # Icarus, so an edge beyond the transient is placed by the measured period)
    period = float(np.median(np.diff(edges)))
    lat = measure.latency_ns([pad_t0 + 16 * k * UI for k in range(nwords)],
                             [edges[0] + c * period for c in word_cycles[:nwords]])
    w0, w1 = pad_t0, pad_t0 + N_PAYLOAD * UI
    m = (t >= w0) & (t <= w1)
    p = vdd * (np.abs(col["i(vdda)"]) + np.abs(col["i(vddc)"]))
    energy = np.trapezoid(p[m], t[m]) / N_PAYLOAD
    # where the even samples fell: k0's rising edges against the eye centre at the sampler input
    k0 = crossings(t, col["v(xafe.k0)"], vdd / 2)
    k0 = k0[k0 > d_in + first * UI]
    off = ((k0 - (d_in + UI / 2)) / UI + 0.5) % 1.0 - 0.5

    figures.update({
        "errors": errors, "bits": nbits, "latency_ns": lat,
        "eye_width_ui": width_ui, "eye_height_mv": height_mv,
        "energy_pj_per_bit": energy * 1e12,
        "picked_odd": picked if picked is not None else -1,
        "words": len(words), "pad_delay_ns": d_pad * 1e9, "sampler_in_delay_ns": d_in * 1e9,
        "even_offset_ui": float(np.median(off)) if len(off) else float("nan"),
    })
    (run / "figures.json").write_text(json.dumps(figures, indent=1))
    plot_eye(t, vin, t_eye0, last - first, run / "eye.png",
             f"lane_{ch} at {os.environ.get('SIGNOFF_CORNER', '?')}: sampler input, schematic transistor run\n"
             f"{last - first} bits; width {width_ui:.3f} UI, height {height_mv:.1f} mV")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
