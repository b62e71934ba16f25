#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# blocks.py: block measurements at one corner, for the model
# --------------------------------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parent.parent
PARTS = ("term", "ctle", "noise", "sampler")

# ==================================================================================================
# Conditions
# ==================================================================================================

# front end
CODES          = 8                  # term and CTLE codes 0..7
R_TARGET       = 100.0              # termination target, ohm differential
PAD_CM         = 0.8                # the bench TX's line CM
PAD_CM_LOW     = 0.7                # the lowest input CM of the specification
R_LINE         = 50.0               # line, a leg
AC_START       = 1e6                # CTLE grid, Hz: on exact decades, 1 MHz to 39.8 GHz
AC_PER_DEC     = 20
AC_POINTS      = 93
AC_STOP        = AC_START * 10 ** ((AC_POINTS - 1) / AC_PER_DEC)
NOISE_START    = 1e6                # noise band, Hz (the grid's last point is 19.95 GHz)
NOISE_STOP     = 20e9
NOISE_PER_DEC  = 10
DC_GRID        = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.005), 6)   # pad vid, V
DC_SOURCE_MAX  = 0.66               # line source, a leg: +-0.6 V at the pad down to 90 ohm
DC_SOURCE_STEP = 0.005

# sampler
T_CLOCK        = 0.3e-9             # PULSE start of the bench clock's first rising edge
T_STOP         = 1.5e-9             # decision runs: the latch resolves within 1.2 ns of the edge
T_CLOCK_STOP   = 1.1e-9             # clock run: past the clock's falling edge at the clk pin
T_STEP_DECIDE  = "50p"              # decision runs (largest internal step 30 ps)
Q_DECIDED      = 0.9                # q above this share of vdd and qb below the rest: a 1, final
T_STEP_WAVE    = "10p"              # waveform runs: clock delay, clock to q
R_SOURCE       = 500.0              # CTLE-like source, a leg
C_SOURCE       = "50f"
STEP_SUM       = 0.020              # a + b of the aperture step, V
FRACTIONS      = {"10": 0.1, "50": 0.5, "90": 0.9}
OVERDRIVES     = {"1e-3": 1e-3, "1e-2": 1e-2}
CLOCK_RUN_OD   = 0.050              # clock run: q up before the clock falls
TRIM_CODE      = 16                 # lsb from thr(+16) and thr(-16)

# bisections: (lo, hi, steps) or (span, steps)
THR0_SPAN      = (-0.060, 0.060, 9)          # threshold at code 0, V: 0.23 mV
TRIM_SPAN      = (0.016, 0.080, 8)           # |thr(+-16) - thr0|, V: 1 to 5 mV a step, 0.25 mV
APT50_SPAN     = (-0.192e-9, 0.320e-9, 9)    # source step time about the clk pin crossing: 1 ps
APT_SIDE       = (0.128e-9, 7)               # 10 and 90 from 50: 1 ps

# CTLE nodes probed: the four tail drains (their sources on vss) and the bias line
TAIL_NODES     = ["xctle.xs1.sp", "xctle.xs1.sn", "xctle.xs2.sp", "xctle.xs2.sn"]
CTLE_BIAS_NODE = "xctle.vbn"

# ngspice output that means a run did not do what it was asked
SPICE_FAULT = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|"
                         r"no such vector|not converge|no convergence|iteration limit")


class MeasureError(RuntimeError):
    """A block measurement that could not be made."""


# ==================================================================================================
# Pure helpers (tests/test_blocks.py)
# ==================================================================================================

def parse_values(lines, names):
    """Values echoed as '@@ name value' lines; each of names exactly once, all finite."""
    found = {}
    for line in lines:
        if not line.startswith("@@ "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"garbled value line: {line.strip()!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"garbled value line: {line.strip()!r}") from None
        if fields[1] in found:
            raise MeasureError(f"{fields[1]} printed twice")
        if not math.isfinite(value):
            raise MeasureError(f"{fields[1]} is {value}")
        found[fields[1]] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return {n: found[n] for n in names}


def read_table(path, columns):
    """A wrdata file (wr_singlescale, wr_vecnames): the scale and the named columns as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no data")
    header = lines[0].split()
    if len(header) != len(columns) + 1 or [h.lower() for h in header[1:]] != [c.lower() for c in columns]:
        raise MeasureError(f"{path.name}: columns {header} are not the scale and {columns}")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path.name} is garbled") from None
    if data.ndim != 2 or data.shape[1] != len(columns) + 1 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} is garbled")
    return data[:, 0], {c: data[:, i + 1] for i, c in enumerate(columns)}


def bisect(decide, lo, hi, steps):
    """Bisection by count: decide(x) is True on the hi side of the switch point. Returns the last
    bracket, whose ends were both tested; raises if every test fell on one side."""
    if not steps >= 1 or not hi > lo:
        raise ValueError(f"bisect needs lo < hi and a step ({lo}, {hi}, {steps})")
    seen_lo = seen_hi = False
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi, seen_hi = mid, True
        else:
            lo, seen_lo = mid, True
    if not (seen_lo and seen_hi):
        raise MeasureError(f"the switch point lies outside the bisection's range "
                           f"(ended at {lo:.6g}, {hi:.6g})")
    return lo, hi


def crossing(t, v, level, rising=True, after=-math.inf):
    """First time after `after` at which v crosses level in the given direction (linear)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("crossing needs two equal 1-D arrays")
    above = v > level
    edge = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    idx = np.nonzero(edge & (t[1:] > after))[0]
    if idx.size == 0:
        edge_name = "rising" if rising else "falling"
        raise MeasureError(f"no {edge_name} crossing of {level:.4g} after {after:.4g}")
    i = idx[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def integrate_noise(f, density):
    """rms of a noise density (V/rtHz) over its grid: the trapezoid rule on S(f) f over ln f."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if f.shape != density.shape or f.ndim != 1 or f.size < 2:
        raise MeasureError("noise integration needs two equal 1-D arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise MeasureError("noise density holds a non-finite value")
    if f[0] <= 0 or np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise MeasureError("noise grid is not positive and rising, or a density is negative")
    y = density ** 2 * f
    x = np.log(f)
    return float(math.sqrt(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))


def best_code(rdiff, target=R_TARGET):
    """The code whose differential resistance is closest to target (the lower code on a tie)."""
    r = np.asarray(rdiff, float)
    if r.shape != (CODES,) or not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise MeasureError(f"{CODES} positive resistances are needed, not {rdiff!r}")
    return int(np.argmin(np.abs(r - target)))


def on_grid(x, y, grid):
    """y(x) on grid by linear interpolation; x must rise and cover the grid."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep's pad vid does not rise monotonically")
    if x[0] > grid[0] + 1e-9 or x[-1] < grid[-1] - 1e-9:
        raise MeasureError(f"the sweep covers {x[0]:.4f} to {x[-1]:.4f} V, not {grid[0]} to {grid[-1]} V")
    return np.interp(grid, x, y)


def trim_bits(code):
    """Trim pins tr0..tr6 for a signed code: magnitude on tr0..tr5, sign (1 = negative) on tr6."""
    if not isinstance(code, int) or not -63 <= code <= 63:
        raise ValueError(f"trim code {code!r} is not an integer in -63..63")
    mag = abs(code)
    return [(mag >> i) & 1 for i in range(6)] + [1 if code < 0 else 0]


# ==================================================================================================
# ngspice in pipe mode
# ==================================================================================================

def spice_faults(lines):
    """The lines of an ngspice log that void a measurement. A singular matrix that ngspice's own
    gmin stepping then resolves, before the analysis gives its data, is no fault; one that no
    completed stepping follows is."""
    recovered = set()
    for i, ln in enumerate(lines):
        if "singular matrix" not in ln.lower():
            continue
        for later in lines[i + 1:]:
            if "stepping completed" in later.lower():
                recovered.add(i)
                break
            if "no. of data rows" in later.lower() or SPICE_FAULT.search(later) and \
                    "singular matrix" not in later.lower():
                break
    return [ln.strip() for i, ln in enumerate(lines)
            if SPICE_FAULT.search(ln) and "->" not in ln and i not in recovered]


class Spice:
    """One ngspice process holding one deck in its own folder; commands go in by pipe, and each
    batch's output is read up to an echoed mark."""

    def __init__(self, folder, text, env, spiceinit):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        (self.folder / "deck.sp").write_text(text)
        self.log = open(self.folder / "ngspice.log", "w")
        self.count = 0
        self.proc = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run([])

    def run(self, commands, names=()):
        """Send a batch; return the values it echoed as '@@ name value'."""
        self.count += 1
        mark = f"@@end {self.count}"
        self.proc.stdin.write("\n".join(list(commands) + [f"echo {mark}"]) + "\n")
        self.proc.stdin.flush()
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.close()
            raise MeasureError(f"ngspice stopped; see {self.folder / 'ngspice.log'}")
        bad = spice_faults(lines)
        if bad:
            self.close()
            raise MeasureError(f"ngspice: {bad[0]} (see {self.folder / 'ngspice.log'})")
        return parse_values(lines, names)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.proc.stdout:
                self.log.write(line)
            self.proc.wait()
        self.log.close()
        return self.proc.returncode


def deck_head(title, header, netlist, root, extra=()):
    lines = [f"* {title} (written by bench/blocks.py)",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {Path(root) / 'cells' / name}" for name in extra]
    return lines


CONTROL = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "option numdgt=7", ".endc", ".end"]


# ==================================================================================================
# Termination
# ==================================================================================================

def term_deck(header, netlist, root):
    return "\n".join(deck_head("blocks: termination and CTLE DC transfer", header, netlist, root,
                               ["ctle.spice"]) + [
        "* the CTLE on its own supply (its current); the term on another",
        "vsup   vdd   0    {vdd}",
        "vst    vddt  0    {vdd}",
        "vtc0   tc0   0    0",
        "vtc1   tc1   0    0",
        "vtc2   tc2   0    0",
        "",
        "* line: 50 ohm a leg from a differential source at CM (1 V differential AC)",
        f"vcm    lcm   0    {PAD_CM}",
        "vdp    lp    lcm  dc 0 ac 0.5",
        "edn    ln    lcm  lp lcm -1",
        f"rlp    lp    padp {R_LINE}",
        f"rln    ln    padn {R_LINE}",
        "",
        "* term, and the real CTLE (code 0) on the pads; its outputs loaded as in rx_afe (the quad",
        "* in reset draws no DC current, so it is left out of this deck and kept in the AC one)",
        "xdut   padp  padn vcmt tc0 tc1 tc2 vddt 0 term",
        "xctle  padp  padn vp vn 0 0 0 vdd 0 ctle",
        "xlcp   vp    0    cparasitic C=75f",
        "xlcn   vn    0    cparasitic C=75f",
    ] + CONTROL) + "\n"


def set_term_code(code, vdd):
    return [f"alter vtc{i} dc = {((code >> i) & 1) * vdd}" for i in range(3)]


def measure_term(spice, vdd):
    """Differential resistance at each code: pad voltage over pad current, 1 kHz."""
    rdiff = []
    for code in range(CODES):
        rdiff.append(spice.run(set_term_code(code, vdd) + [
            "ac lin 1 1e3 1e3",
            "let rd = real((v(padp) - v(padn)) / (-i(vdp)))",
            'echo "@@ rd $&rd"',
            "destroy all"], ["rd"])["rd"])
    best = best_code(rdiff)
    spice.run(set_term_code(best, vdd))
    return {"rdiff_ohm": rdiff, "best_code": best, "rdiff_best_ohm": rdiff[best]}


def dc_sweep(spice, folder, cm):
    """CTLE DC transfer at code 0 over the pad vid grid, line CM cm."""
    name = f"dc_{int(round(cm * 100)):03d}.txt"
    cols = ["padp", "padn", "vp", "vn"] + [f"t{i}" for i in range(len(TAIL_NODES))]
    cmds = [f"alter vcm dc = {cm}",
            f"dc vdp {-DC_SOURCE_MAX} {DC_SOURCE_MAX} {DC_SOURCE_STEP}",
            "let padp = v(padp)", "let padn = v(padn)", "let vp = v(vp)", "let vn = v(vn)"]
    cmds += [f"let t{i} = v({node})" for i, node in enumerate(TAIL_NODES)]
    cmds += [f"wrdata {name} {' '.join(cols)}", "destroy all", f"alter vcm dc = {PAD_CM}"]
    spice.run(cmds)
    _, c = read_table(folder / name, cols)
    vid = c["padp"] - c["padn"]
    vod = c["vp"] - c["vn"]
    tail = np.min([c[f"t{i}"] for i in range(len(TAIL_NODES))], axis=0)
    return (on_grid(vid, vod, DC_GRID).tolist(), on_grid(vid, tail, DC_GRID).tolist(),
            float(np.mean((c["padp"] + c["padn"]) / 2)))


def measure_ctle_dc(spice, folder):
    """Operating point (code 0, zero input) and the DC transfer at pad CM 0.8 V and 0.7 V."""
    op = spice.run(["op",
                    "let idd = -i(vsup)",
                    "let ocm = (v(vp) + v(vn)) / 2",
                    "let pcm = (v(padp) + v(padn)) / 2",
                    f"let vbn = v({CTLE_BIAS_NODE})",
                    'echo "@@ idd $&idd"', 'echo "@@ ocm $&ocm"', 'echo "@@ pcm $&pcm"',
                    'echo "@@ vbn $&vbn"',
                    "destroy all"], ["idd", "ocm", "pcm", "vbn"])
    vod, tail, pcm = dc_sweep(spice, folder, PAD_CM)
    vod07, tail07, pcm07 = dc_sweep(spice, folder, PAD_CM_LOW)
    return {"dc_vid_v": DC_GRID.tolist(), "dc_vod_v": vod, "dc_tail_vds_min_v": tail,
            "dc_vid_07_v": DC_GRID.tolist(), "dc_vod_07_v": vod07, "dc_tail_vds_min_07_v": tail07,
            "dc_pad_cm_v": pcm, "dc_pad_cm_07_v": pcm07,
            "idd_a": op["idd"], "out_cm_v": op["ocm"], "pad_cm_v": op["pcm"]}, op["vbn"]


# ==================================================================================================
# Front end: CTLE per code, DC transfer, noise
# ==================================================================================================

def front_end_deck(header, netlist, root, tc, vbn):
    tr = " ".join(["0"] * 28)
    return "\n".join(deck_head("blocks: front end per code, AC and noise", header, netlist,
                               root, ["ctle.spice"]) + [
        "* The bias's OTA needs gmin stepping from a cold start (300 Newton iterations on the quad);",
        "* its output from the term deck's OP at this corner lets each OP converge directly.",
        f".nodeset v({CTLE_BIAS_NODE})={vbn:.5f}",
        "* KLU breaks .noise: the sparse solver, whatever a header sets",
        ".option sparse",
        "* the CTLE on its own supply (its current); the term and the quad on another",
        "vsup   vdd   0    {vdd}",
        "vsq    vddq  0    {vdd}",
        "vcb0   cb0   0    0",
        "vcb1   cb1   0    0",
        "vcb2   cb2   0    0",
        f"vtc0   tc0   0    {{{(tc >> 0) & 1}*vdd}}",
        f"vtc1   tc1   0    {{{(tc >> 1) & 1}*vdd}}",
        f"vtc2   tc2   0    {{{(tc >> 2) & 1}*vdd}}",
        "",
        "* line: 50 ohm a leg from a differential source at CM; the resistors are noiseless, so the",
        "* noise figure is the front end's own",
        f"vcm    lcm   0    {PAD_CM}",
        "vdp    lp    lcm  dc 0 ac 0.5",
        "edn    ln    lcm  lp lcm -1",
        f"rlp    lp    padp {R_LINE} noisy=0",
        f"rln    ln    padn {R_LINE} noisy=0",
        "",
        "* term at the corner's best code, CTLE, wire to the quad and the quad (clocks low, trims 0)",
        "xterm  padp padn vcmt tc0 tc1 tc2 vddq 0 term",
        "xctle  padp padn vp vn cb0 cb1 cb2 vdd 0 ctle",
        "xcwvp  vp    0    cparasitic C=15f",
        "xcwvn  vn    0    cparasitic C=15f",
        f"xsq    vp vn 0 0 0 0 q0 q1 q2 q3 qb0 qb1 qb2 qb3 {tr} vddq 0 sampler_quad",
    ] + CONTROL) + "\n"


def set_ctle_code(code, vdd):
    return [f"alter vcb{i} dc = {((code >> i) & 1) * vdd}" for i in range(3)]


def measure_front_end(spice, folder, vdd, ctle, noise):
    """CTLE response per code at the quad, and the front end's noise per code."""
    out = {}
    if ctle:
        h_re, h_im, freq = {}, {}, None
        for code in range(CODES):
            name = f"ac_c{code}.txt"
            spice.run(set_ctle_code(code, vdd) + [
                f"ac dec {AC_PER_DEC} {AC_START} {AC_STOP}",
                "let h = (v(vp) - v(vn)) / (v(padp) - v(padn))",
                "let hr = real(h)", "let hi = imag(h)",
                f"wrdata {name} hr hi", "destroy all"])
            f, c = read_table(folder / name, ["hr", "hi"])
            if freq is None:
                freq = f
            elif f.shape != freq.shape or np.any(f != freq):
                raise MeasureError(f"{name} has another frequency grid")
            h_re[str(code)], h_im[str(code)] = c["hr"].tolist(), c["hi"].tolist()
        if len(freq) != AC_POINTS or abs(freq[0] / AC_START - 1) > 1e-6 or abs(freq[-1] / AC_STOP - 1) > 1e-6:
            raise MeasureError(f"AC grid {freq[0]:.3g} to {freq[-1]:.3g} Hz")
        out["ctle"] = {"freq_hz": freq.tolist(), "h_re": h_re, "h_im": h_im}

    if noise:
        out_rms, in_rms, gain = {}, {}, {}
        for code in range(CODES):
            name = f"noise_c{code}.txt"
            cmds = set_ctle_code(code, vdd)
            if ctle:
                f = np.array(out["ctle"]["freq_hz"])
                k = int(np.argmin(np.abs(np.log(f / 1e9))))
                if abs(f[k] / 1e9 - 1) > 1e-6:
                    raise MeasureError("1 GHz is not on the AC grid")
                g = abs(complex(out["ctle"]["h_re"][str(code)][k], out["ctle"]["h_im"][str(code)][k]))
            else:
                g = spice.run(cmds + [
                    "ac lin 1 1e9 1e9",
                    "let g = abs((v(vp) - v(vn)) / (v(padp) - v(padn)))",
                    'echo "@@ g $&g"',
                    "destroy all"], ["g"])["g"]
            spice.run(cmds + [
                f"noise v(vp,vn) vdp dec {NOISE_PER_DEC} {NOISE_START} {NOISE_STOP}",
                "setplot previous",
                "let sv = onoise_spectrum",
                f"wrdata {name} sv",
                "destroy all"])
            f, c = read_table(folder / name, ["sv"])
            if abs(f[0] / NOISE_START - 1) > 1e-6 or f[-1] < NOISE_STOP / 10 ** (1 / NOISE_PER_DEC):
                raise MeasureError(f"noise grid {f[0]:.4g} to {f[-1]:.4g} Hz")
            rms = integrate_noise(f, c["sv"])
            out_rms[str(code)], gain[str(code)] = rms, g
            in_rms[str(code)] = rms / g
        out["noise"] = {"out_rms_v": out_rms, "in_rms_v": in_rms, "gain_1ghz": gain,
                        "referred_at_hz": 1e9, "band_hz": [float(f[0]), float(f[-1])],
                        "line_noise": "excluded"}
    return out


# ==================================================================================================
# Sampler
# ==================================================================================================

def sampler_lines(cm, extra):
    """Sampler 0 of the quad with its clock path; extra holds the clock and q loads."""
    idle_trims = " ".join(["0"] * 21)
    return [
        "vsup   vdd  0    {vdd}",
        "* bench clock: 0 to vdd, 30 ps edges, behind 50 ohm, through clkbuf",
        f"vck    ckb  0    PULSE(0 {{vdd}} {T_CLOCK} 30p 30p {{tw}} {{per}})",
        "rck    ckb  ckin 50",
        "xcb    ckin clk  vdd 0 clkbuf",
        "* clock wire in rx_afe beyond the quad; the cells on it follow in each deck",
        "xcd    clk  0    cparasitic C=25f",
    ] + extra + [
        "",
        "* CTLE-like source, 500 ohm into 50 fF a leg, at the CTLE's output CM",
        f"vsp    sp   0    PWL(0 {cm} 1n {cm}) AC 0.5",
        f"vsn    sn   0    PWL(0 {cm} 1n {cm}) AC -0.5",
        f"rsp    sp   inp  {R_SOURCE}",
        f"rsn    sn   inn  {R_SOURCE}",
        f"xcp    inp  0    cparasitic C={C_SOURCE}",
        f"xcn    inn  0    cparasitic C={C_SOURCE}",
        "vt0    t0   0    0", "vt1    t1   0    0", "vt2    t2   0    0", "vt3    t3   0    0",
        "vt4    t4   0    0", "vt5    t5   0    0", "vt6    t6   0    0",
        "* the quad: sampler 0 measured, samplers 1 to 3 in reset (clocks and trims at 0)",
        "xdut   inp  inn  clk 0 0 0 q q1 q2 q3 qb qb1 qb2 qb3",
        f"+ t0 t1 t2 t3 t4 t5 t6 {idle_trims} vdd 0 sampler_quad",
        "",
        "* q starts low (qi = 0), so that a decision of 1 is a rising edge. The idle samplers'",
        "* outputs start low too: left to the OP, their keepers sit at the metastable point.",
        ".param qi=0",
        ".ic v(q)={qi*vdd} v(qb)={(1-qi)*vdd}",
        ".ic v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}",
    ]


def clock_deck(header, netlist, root, cm):
    return "\n".join(deck_head("blocks: sampler clock path with its deser4", header, netlist, root) + [
        ".param tw=470p per=1n",
        "* deser4 holds state on dynamic nodes: 1 Tohm a node gives the OP a solution",
        ".option rshunt=1e12",
    ] + sampler_lines(cm, [
        "* the deser4 on this phase and a div4 in reset (k0's divider or the matched dummy on",
        "* k90-k270), through zero-volt probes on the clock and d pins",
        "vpk    clk  dck  0",
        "vpd    q    dd   0",
        "xds    dd   dck  0 o0 o1 o2 o3 ldo vdd 0 deser4",
        "xdv    dck  0    dck250 dld vdd 0 div4",
    ]) + CONTROL) + "\n"


def decision_deck(header, netlist, root, cm, c_ck, c_d):
    return "\n".join(deck_head("blocks: sampler decisions", header, netlist, root) + [
        ".param tw=1.3n per=3n",
        "* At the default reltol the aperture's 10 and 90 points move by 4 ps with the step size; at",
        "* 3e-4 they agree with 5 ps steps to 1 ps, at fewer iterations than 20 ps steps need.",
        ".option reltol=3e-4",
    ] + sampler_lines(cm, [
        "* the deser4 and div4 clock pins, and the deser4 d pin, as their charge-equivalent",
        "* capacitances, from the clock run",
        f"cdk    clk  0    {c_ck:.4e}",
        f"cdd    q    0    {c_d:.4e}",
    ]) + CONTROL) + "\n"


def input_step(cm, v_before, v_after, t_step):
    """Differential step of the source at t_step (a 5 ps ramp centred on it)."""
    t0, t1 = t_step - 2.5e-12, t_step + 2.5e-12
    if t0 <= 0:
        raise MeasureError(f"input step at {t_step:.4g} s is before the run starts")
    cmds = []
    for name, sign in (("vsp", 1), ("vsn", -1)):
        a, b = cm + sign * v_before / 2, cm + sign * v_after / 2
        cmds.append(f"alter {name} pwl = [ 0 {a:.7f} {t0:.5e} {a:.7f} {t1:.5e} {b:.7f} ]")
    return cmds


def set_trim(code, vdd):
    return [f"alter vt{i} dc = {bit * vdd}" for i, bit in enumerate(trim_bits(code))]


class Sampler:
    """Decisions of the sampler in the decision deck."""

    def __init__(self, spice, folder, cm, vdd):
        self.spice, self.folder, self.cm, self.vdd = spice, folder, cm, vdd
        self.runs = 0

    def decide(self, v_before, v_after=None, t_step=1.0e-9):
        """The decision (True for 1) of the first evaluation, from the settled reset phase."""
        # q starts low, so a decision still unresolved at T_STOP reads as 0; 1.1 ns after the edge
        # that takes an overdrive far below the bisections' resolution, even at slow_cold.
        # The transient stops once q has risen past Q_DECIDED x vdd and qb has fallen as far: the
        # regenerated latch holds a 1 while its clock stays high (to 1.63 ns, past T_STOP), so the
        # rest of the run could only confirm it. A 0 leaves q low and runs to T_STOP.
        v_after = v_before if v_after is None else v_after
        self.runs += 1
        q_hi, qb_lo = Q_DECIDED * self.vdd, (1 - Q_DECIDED) * self.vdd
        r = self.spice.run(input_step(self.cm, v_before, v_after, t_step) + [
            f"stop when v(q) > {q_hi:.6f} when v(qb) < {qb_lo:.6f}",
            f"tran {T_STEP_DECIDE} {T_STOP}",
            "let n = length(time)",
            "let dq = v(q)[n-1] - v(qb)[n-1]",
            "let qend = v(q)[n-1]",
            "let qbend = v(qb)[n-1]",
            "let tend = time[n-1]",
            'echo "@@ dq $&dq"', 'echo "@@ qend $&qend"', 'echo "@@ qbend $&qbend"',
            'echo "@@ tend $&tend"',
            "delete all", "destroy all"], ["dq", "qend", "qbend", "tend"])
        stopped = r["qend"] > q_hi and r["qbend"] < qb_lo
        if r["tend"] > T_STOP + 1e-13 or (r["tend"] < T_STOP - 1e-13 and not stopped):
            raise MeasureError(f"transient ended at {r['tend']:.4g} s")
        return r["dq"] > 0

    def waveform(self, v_in, name, rising):
        """One run at a DC input, its clk and q written out, up to the decision (q rising or
        falling) if it comes before T_STOP, as in decide()."""
        self.runs += 1
        q_hi, q_lo = Q_DECIDED * self.vdd, (1 - Q_DECIDED) * self.vdd
        done = (f"v(q) > {q_hi:.6f} when v(qb) < {q_lo:.6f}" if rising
                else f"v(q) < {q_lo:.6f} when v(qb) > {q_hi:.6f}")
        self.spice.run(input_step(self.cm, v_in, v_in, 1.0e-9) + [
            f"stop when {done}",
            f"tran {T_STEP_WAVE} {T_STOP}",
            "let ck = v(clk)", "let qq = v(q)", "let qqb = v(qb)",
            f"wrdata {name} ck qq qqb", "delete all", "destroy all"])
        t, c = read_table(self.folder / name, ["ck", "qq", "qqb"])
        q, qb = c["qq"][-1], c["qqb"][-1]
        stopped = (q > q_hi and qb < q_lo) if rising else (q < q_lo and qb > q_hi)
        if t[-1] > T_STOP + 1e-13 or (t[-1] < T_STOP - 1e-13 and not stopped):
            raise MeasureError(f"{name}: transient ended at {t[-1]:.4g} s")
        return t, c["ck"], c["qq"]


def measure_clock(spice, folder, vdd, cm):
    """Clock delay, and the deser4 pins' charge-equivalent capacitances, from one run."""
    spice.run(input_step(cm, CLOCK_RUN_OD, CLOCK_RUN_OD, 1.0e-9) + [
        f"tran {T_STEP_WAVE} {T_CLOCK_STOP}",
        "let ck = v(clk)", "let qq = v(q)", "let ik = i(vpk)", "let id = i(vpd)",
        "wrdata clock.txt ck qq ik id", "destroy all"])
    t, c = read_table(folder / "clock.txt", ["ck", "qq", "ik", "id"])
    t_edge = crossing(t, c["ck"], vdd / 2, True, T_CLOCK)
    t_q = crossing(t, c["qq"], vdd / 2, True, t_edge)

    # The ck probe's load (deser4's clock pin and the div4 held in reset behind it; the key keeps
    # its name) is its charge up to the clk pin's vdd/2 crossing over vdd/2. With deser4 alone it
    # put the crossing 1 ps early at tt (the whole swing's charge made it 2 ps late); the aperture
    # is taken about the decision deck's own crossing. The d pin's load is its charge over q's
    # whole rise.
    def charge(i, t_end):
        k = (t >= T_CLOCK) & (t <= t_end)
        return float(np.sum(0.5 * (i[k][1:] + i[k][:-1]) * np.diff(t[k])))

    # q must be up before the clock falls at the clk pin: the reset then turns its drivers off
    # and only the keeper holds it (doc/notes/lane-clock-run-window.md).
    t_end = crossing(t, c["ck"], vdd / 2, False, t_edge)
    ck_swing = float(np.interp(t_edge, t, c["ck"]) - np.interp(T_CLOCK, t, c["ck"]))
    d_swing = float(np.interp(t_end, t, c["qq"]) - np.interp(T_CLOCK, t, c["qq"]))
    if d_swing < 0.9 * vdd:
        raise MeasureError(f"clock run: q rose {d_swing:.3f} V of {vdd} V")
    c_ck = charge(c["ik"], t_edge) / ck_swing
    c_d = charge(c["id"], t_end) / d_swing
    if not (0 < c_ck < 100e-15 and 0 < c_d < 100e-15):
        raise MeasureError(f"deser4 pin capacitances {c_ck:.3g} F and {c_d:.3g} F are not sensible")
    return {"clk_delay_s": t_edge - T_CLOCK, "clk_to_q_50mv_s": t_q - t_edge,
            "deser_ck_cap_f": c_ck, "deser_d_cap_f": c_d}


def measure_sampler(clock_spice, clock_folder, make_decisions, vdd, cm):
    out = {"input_cm_v": cm}
    out.update(measure_clock(clock_spice, clock_folder, vdd, cm))
    spice, folder = make_decisions(out["deser_ck_cap_f"], out["deser_d_cap_f"])
    s = Sampler(spice, folder, cm, vdd)

    # --- input delay of the 500 ohm source, clock low ---
    # The aperture is given about the step's arrival at the sampler pins: the source's step time
    # plus the source network's mean (group) delay, which is the first-order shift of a weighting
    # seen through a low-pass. aperture_source_s keeps the step times at the source.
    r = spice.run(["ac lin 1 1e8 1e8",
                   "let ph = cph(v(inp) - v(inn))",
                   "let td = -ph / (2 * pi * 1e8)",
                   'echo "@@ td $&td"', "destroy all"], ["td"])
    t_input = r["td"]

    # --- threshold at code 0 ---
    lo, hi = bisect(lambda v: s.decide(v), *THR0_SPAN)
    thr0 = 0.5 * (lo + hi)

    # --- clock to q, q rising from low; the clk pin's edge from the same runs ---
    def clk_to_q(v_in, name, rising):
        t, ck, q = s.waveform(v_in, name, rising)
        t_clk = crossing(t, ck, vdd / 2, True, T_CLOCK)
        return t_clk, crossing(t, q, vdd / 2, rising, t_clk) - t_clk

    rise, edges = {}, []
    for key, od in OVERDRIVES.items():
        t_clk, rise[key] = clk_to_q(thr0 + od, f"c2q_rise_{key}.txt", True)
        edges.append(t_clk)
    t_clk = float(np.mean(edges))

    # --- aperture: the step time at which the decision flips, about the clk pin crossing ---
    def flip(frac, t_lo, t_hi, steps):
        b = STEP_SUM * frac
        a = STEP_SUM - b
        lo, hi = bisect(lambda ts: not s.decide(thr0 - a, thr0 + b, t_clk + ts), t_lo, t_hi, steps)
        return 0.5 * (lo + hi), hi - lo

    src, res = {}, {}
    src["50"], res["50"] = flip(FRACTIONS["50"], *APT50_SPAN)
    src["10"], res["10"] = flip(FRACTIONS["10"], src["50"] - APT_SIDE[0], src["50"], APT_SIDE[1])
    src["90"], res["90"] = flip(FRACTIONS["90"], src["50"], src["50"] + APT_SIDE[0], APT_SIDE[1])
    out.update({"aperture_s": {k: src[k] + t_input for k in ("10", "50", "90")},
                "aperture_source_s": {k: src[k] for k in ("10", "50", "90")},
                "aperture_resolution_s": {k: res[k] for k in ("10", "50", "90")},
                "input_delay_s": t_input, "clk_delay_decision_s": t_clk - T_CLOCK,
                "clk_pin_edge_spread_s": float(np.ptp(edges))})

    # --- trim step near zero ---
    thr = {}
    for code in (TRIM_CODE, -TRIM_CODE):
        spice.run(set_trim(code, vdd))
        sign = 1 if code > 0 else -1
        a, b = thr0 + sign * TRIM_SPAN[0], thr0 + sign * TRIM_SPAN[1]
        lo, hi = bisect(lambda v: s.decide(v), min(a, b), max(a, b), TRIM_SPAN[2])
        thr[code] = 0.5 * (lo + hi)
    out.update({"thr0_v": thr0, "thr_p16_v": thr[TRIM_CODE], "thr_m16_v": thr[-TRIM_CODE],
                "lsb_v": (thr[TRIM_CODE] - thr[-TRIM_CODE]) / (2 * TRIM_CODE),
                "thr_resolution_v": (THR0_SPAN[1] - THR0_SPAN[0]) / 2 ** THR0_SPAN[2]})

    # --- clock to q, q falling from high (the reset restores trims 0) ---
    spice.run(["alterparam qi=1", "reset"])
    fall = {}
    for key, od in OVERDRIVES.items():
        fall[key] = clk_to_q(thr0 - od, f"c2q_fall_{key}.txt", False)[1]
    tau = {edge: (c["1e-3"] - c["1e-2"]) / math.log(10) for edge, c in (("rise", rise), ("fall", fall))}
    worse = "rise" if rise["1e-3"] >= fall["1e-3"] else "fall"
    out.update({"clk_to_q_s": rise if worse == "rise" else fall, "tau_regen_s": tau[worse],
                "clk_to_q_edge": worse, "clk_to_q_rise_s": rise, "clk_to_q_fall_s": fall,
                "tau_regen_rise_s": tau["rise"], "tau_regen_fall_s": tau["fall"],
                "decision_runs": s.runs})
    return out


# ==================================================================================================
# Whole measurement
# ==================================================================================================

def corner_info(header):
    """corner, process, vdd and temp from the environment; vdd and temp must agree with the
    header's .param vdd and .temp where it has them, and come from it where the environment has
    none."""
    text = Path(header).read_text() if Path(header).is_file() else ""
    info = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
            "process": os.environ.get("SIGNOFF_PROCESS", "")}
    for key, env, pattern in (("vdd", "SIGNOFF_VDD", r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)"),
                              ("temp", "SIGNOFF_TEMP", r"^\.temp\s+([0-9.eE+-]+)")):
        m = re.search(pattern, text, re.I | re.M)
        in_header = float(m.group(1)) if m else None
        in_env = float(os.environ[env]) if os.environ.get(env) else None
        if in_env is not None and in_header is not None and abs(in_env - in_header) > 1e-9:
            raise MeasureError(f"{env} = {in_env} but the header has {key} {in_header}")
        info[key] = in_env if in_env is not None else in_header
        if info[key] is None:
            raise MeasureError(f"{key} is neither in the environment nor in the header")
    return info


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def own_cpu():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def measure(run_dir, header, netlist, root=ROOT, parts=None):
    parts = set(PARTS if parts is None else parts)
    if parts - set(PARTS) or not parts:
        raise ValueError(f"parts must be a non-empty subset of {PARTS}, not {parts!r}")
    run_dir, root = Path(run_dir).resolve(), Path(root).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise MeasureError(f"{spiceinit} is missing")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk))

    out = corner_info(header)
    vdd = out["vdd"]
    cpu = {}
    opened = []
    start = child_cpu() + own_cpu()

    def open_spice(name, text):
        spice = Spice(run_dir / name, text, env, spiceinit)
        opened.append(spice)
        return spice

    def done(spice):
        if spice.close() != 0:
            raise MeasureError(f"ngspice in {spice.folder} exited {spice.proc.returncode}")

    try:
        cm = PAD_CM
        if parts & {"term", "ctle", "noise"}:
            t0 = child_cpu()
            spice = open_spice("term", term_deck(header, netlist, root))
            out["term"] = measure_term(spice, vdd)
            dc, vbn = measure_ctle_dc(spice, run_dir / "term")
            done(spice)
            cpu["term"] = child_cpu() - t0
            cm = dc["out_cm_v"]

        if parts & {"ctle", "noise"}:
            t0 = child_cpu()
            spice = open_spice("front_end", front_end_deck(header, netlist, root,
                                                           out["term"]["best_code"], vbn))
            out.update(measure_front_end(spice, run_dir / "front_end", vdd,
                                         "ctle" in parts, "noise" in parts))
            done(spice)
            if "ctle" in out:
                out["ctle"].update(dc)
            cpu["front_end"] = child_cpu() - t0

        if "sampler" in parts:
            t0 = child_cpu()
            clock = open_spice("sampler_clock", clock_deck(header, netlist, root, cm))
            held = {}

            def make_decisions(c_ck, c_d):
                done(clock)
                cpu["sampler_clock"] = child_cpu() - t0
                held["spice"] = open_spice("sampler", decision_deck(header, netlist, root, cm, c_ck, c_d))
                held["t0"] = child_cpu()
                return held["spice"], run_dir / "sampler"

            out["sampler"] = measure_sampler(clock, run_dir / "sampler_clock", make_decisions, vdd, cm)
            done(held["spice"])
            cpu["sampler_decisions"] = child_cpu() - held["t0"]
    finally:
        for spice in opened:
            if spice.proc.poll() is None:
                spice.proc.kill()
                spice.proc.wait()

    cpu["total"] = child_cpu() + own_cpu() - start
    out["cpu_s"] = cpu
    (run_dir / "blocks.json").write_text(json.dumps(out, indent=1))
    return out


# ==================================================================================================
# Script
# ==================================================================================================

def figures(result):
    """The scalar figures printed by the script."""
    fig = {}
    if "ctle" in result:
        c = result["ctle"]
        fig["ctle_code_count"] = len(c["h_re"])
        f = np.array(c["freq_hz"])
        k = int(np.argmin(np.abs(np.log(f / 1e9))))
        for code in sorted(c["h_re"]):
            h = complex(c["h_re"][code][k], c["h_im"][code][k])
            h0 = complex(c["h_re"][code][0], c["h_im"][code][0])
            fig[f"ctle_gain_1ghz_db_c{code}"] = 20 * math.log10(abs(h))
            fig[f"ctle_gain_1mhz_db_c{code}"] = 20 * math.log10(abs(h0))
        fig["ctle_idd_a"] = c["idd_a"]
        fig["ctle_out_cm_v"] = c["out_cm_v"]
        fig["ctle_tail_vds_min_07_v"] = min(c["dc_tail_vds_min_07_v"])
    if "term" in result:
        fig["term_best_code"] = result["term"]["best_code"]
        fig["term_rdiff_best_ohm"] = result["term"]["rdiff_best_ohm"]
    if "noise" in result:
        for code, v in sorted(result["noise"]["out_rms_v"].items()):
            fig[f"noise_out_rms_v_c{code}"] = v
            fig[f"noise_in_rms_v_c{code}"] = result["noise"]["in_rms_v"][code]
    if "sampler" in result:
        s = result["sampler"]
        fig["sampler_clk_delay_s"] = s["clk_delay_s"]
        for k, v in s["aperture_s"].items():
            fig[f"sampler_aperture_{k}_s"] = v
        fig["sampler_clk_to_q_1mv_s"] = s["clk_to_q_s"]["1e-3"]
        fig["sampler_clk_to_q_10mv_s"] = s["clk_to_q_s"]["1e-2"]
        fig["sampler_tau_regen_s"] = s["tau_regen_s"]
        fig["sampler_lsb_v"] = s["lsb_v"]
        fig["sampler_thr0_v"] = s["thr0_v"]
    for part, sec in result.get("cpu_s", {}).items():
        fig[f"cpu_{part}_s"] = sec
    return fig


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"blocks: {e} is not set: run through signoff", file=sys.stderr)
        return 1
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        result = measure(run_dir, header, netlist)
    except (MeasureError, OSError, ValueError) as e:
        print(f"blocks: {e}", file=sys.stderr)
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
