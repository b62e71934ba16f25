#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# crossed.py: crossed-corner runs of the block and model benches
# ------------------------------------------------------------------------------------------------
import argparse
import ast
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossed.toml"
OUT    = ROOT / "build" / "crossed"
DOC    = ROOT / "doc" / "crossed_corners.rst"

# ---- Corners ------------------------------------------------------------------------------------

CROSSINGS = {
    "ff_hot_lowv": ("ff", 1.14, 125, "typical"),
    "tt_bcs":      ("tt", 1.20, 27,  "best (bcs)"),
    "ss_bcs":      ("ss", 1.14, 125, "best (bcs)"),
    "ff_wcs":      ("ff", 1.26, -40, "worst (wcs)"),
}
LOCKED = {
    "tt":   ("tt", 1.20, 27,  "typical"),
    "slow": ("ss", 1.14, 125, "worst (wcs)"),
    "fast": ("ff", 1.26, -40, "best (bcs)"),
}
NEAREST = {"ff_hot_lowv": "fast", "tt_bcs": "tt", "ss_bcs": "slow", "ff_wcs": "fast"}

# slow_cold is nearest to no crossing, so only the model bench runs there: the project's burst
# rows hold at every corner.
LOCKED_MODEL = {
    "slow_cold": ("ss", 1.14, -40, "worst (wcs)"),
}

# ---- Benches ------------------------------------------------------------------------------------

# block benches in the order they run; the model bench runs last, in a section of its own
BENCHES = ["term", "sampler_fn", "deser", "ctle", "sampler"]
MODEL   = "model"
SAMPLES = {"sampler": 4}

# A command bench prints to command.log and reads files of the work tree as it runs, so those
# files go into its design digest.
LOGS    = {MODEL: "command.log"}
SOURCES = {MODEL: ["bench/model.py", "bench/blocks.py", "bench/bringup.py", "bench/logic.py",
                   "bench/logic_cocotb.py", "model/*.py", "cells/ctle.spice", "rtl/*.sv"]}


def corners_of(bench):
    """The corners a bench runs at, in the table's order."""
    return list(CROSSINGS) + list(LOCKED) + (list(LOCKED_MODEL) if bench == MODEL else [])

# Limits that are no signoff row: the plan's budgets, and the bench's own checks.
# figure: (min, max, source)
BUDGETS = {
    "term": {
        "rdiff_best_cm07":   (90, 110, "row's range, CM 0.7 V"),
        "rdiff_best_cm10":   (90, 110, "row's range, CM 1.0 V"),
        "rdiff_best_swing":  (90, 110, "row's range, pads 1.0/0.6 V"),
    },
    "ctle": {
        "pole_s1_ghz":       (2.5, None, "plan budget"),
        "pole_s2_ghz":       (2.5, None, "plan budget"),
        "startup_ok":        (1, 1, "plan budget"),
    },
    "sampler_fn": {
        "clk_to_q_c63_ps":   (None, 400, "plan budget, at code +63"),
        "range_pos_mv":      (157, None, "plan budget"),
        "range_neg_mv":      (None, -157, "plan budget"),
        "carry_step_mv":     (0, None, "bench: monotonic"),
        "kick_settle_ps":    (None, 200, "plan budget"),
    },
    "deser": {
        "order_ok":          (1, 1, "bench: expected order"),
        "window_ns":         (2.5, None, "plan budget"),
        "capture_margin_ns": (0.3, None, "row capture_margin's limit"),
    },
    "sampler": {},
}

# Plan figures that are targets, not bounds: printed beside the figure and not judged.
TARGETS = {
    "ctle": {
        "boost_c0_db": "about 0",
        "boost_c7_db": "about 14",
        "bias_mw":     "about 0.2",
    },
    "sampler_fn": {
        "lsb_mv": "2.5",
    },
    "deser": {
        "power_mw": "about 1.2",
    },
}

# The model bench's figures in its section, in order, and the plan's margin targets on them (the
# plan, section Margin targets). Its rows' limits come from the configuration.
MODEL_FIGURES = [
    "long_code", "long_code_model", "long_train_fail", "long_eye_width_ui", "long_eye_height_mv",
    "long_open_130ps_mv", "long_worst_step_ber", "long_first_bit_error_mean",
    "long_first_bit_error_worst", "long_kept_worst_ber",
    "short_code", "short_code_model", "short_train_fail", "short_eye_width_ui",
    "short_eye_height_mv", "short_open_130ps_mv", "short_worst_step_ber",
    "short_first_bit_error_mean", "short_first_bit_error_worst", "short_kept_worst_ber",
    "noise_used_mv", "noise_fe_in_mv", "delimiter",
]
MODEL_TARGETS = {
    "long_eye_width_ui":  (0.75, None, "plan target at slow"),
    "long_open_130ps_mv": (17, None, "plan target at slow"),
}

# ---- Analyses ----------------------------------------------------------------------------------

# (bench, figure): the design digest the analysis was written on, and its text: the cause read
# from the runs and from operating points by hand, and what would mend it. A miss at a crossing
# with no analysis, or with one written on another design, is printed so and fails the script.
ANALYSES = {
    ("ctle", "pole_s2_ghz"): ("63ab4fcc1c", """
Stage 2's output pole reads 2.315 GHz at ``ff_wcs``, 7.4 % under the plan's 2.5 GHz, and
2.316 GHz at ``slow``, where it already misses (doc/notes/ctle-output-pole.md). The crossing shows
that the passives set it and the transistors hardly do: fast transistors at -40 C with
worst-case passives give the slow corner's pole, and the pole follows the passive corner alone
(3.16 GHz at ``tt_bcs`` and at ``fast``, 3.20 GHz at ``ss_bcs``, 2.69 GHz at ``tt``, 2.66 GHz at
``ff_hot_lowv``). The mended bias moved it by 0.005 GHz or less. The load (rppd) and the
capacitance on the output (the next stage's cap_cmim, and the sampler and wire estimates in
cparasitic) each move 10 % with the passive corner, so the pole spreads by about +-20 % about its
typical value. For 2.5 GHz with worst-case passives the typical pole must reach about 2.9 GHz.
That takes R_L about 8 % lower at the same drop, so about 8 % more current in stage 2 (0.08 mA a
side) with some margin for the larger devices, or as much less capacitance on its output
(doc/notes/crossed-ctle-passives.md).

On the model (section 6) the long channel's eye width at 1e-12 reads 0.723 UI at ``slow``, under
the plan's 0.75 UI target, at code 7, which the training and the model's rule both pick there. At
the same code it reads 0.793 UI at ``tt_bcs`` and ``fast`` with best-case passives. Elsewhere
the training picks codes 5 and 6 (section 6.1), and the width reads 0.770 UI at ``ff_hot_lowv``
and 0.787 to 0.811 UI at the other corners. The opening at +-130 ps, which that target stands
for, stays at 51 mV or more at every corner, so on the model the low pole costs width at
``slow`` but no burst margin.
"""),
    ("sampler_fn", "clk_to_q_c63_ps"): ("0b4358c8ca", """
At trim code +63, clock to q with 10 mV about that code's threshold exceeds the plan's 400 ps at
every locked corner (501 ps at ``tt``, 436 ps at ``fast``, no decision within 1 ns at ``slow``),
as doc/notes/sampler-trim-large-codes.md records. Best-case passives make it worse: there is no
decision within 1 ns at ``tt_bcs`` or at ``ss_bcs``. The trim's PMOS units take their bias from
an rppd (R_B), so at bcs the trim current rises. The step at codes +-1 grows from 2.93 to
3.08 mV at tt, the range from 173 to 188 mV, and at ss the range reaches 200 mV against 179 mV
at ``slow``. The comparator's memory at +63 grows with it (``hysteresis_c63_mv`` -6.6 mV at
``tt_bcs`` against -4.2 mV at ``tt``, and -20.0 mV at ``ss_bcs`` against -13.6 mV at ``slow``),
so at 10 mV one of the two decisions is left with little or no overdrive. With a larger step the
slowing that remains shows: at 50 mV about the threshold, q takes 408 ps at ``tt_bcs``, 533 ps at
``ss_bcs``, 507 ps at ``slow`` and 396 ps at ``tt`` (transients by hand at code +63,
build/crossed/work/c63.CORNER). Only the two ff crossings hold (356 and 366 ps).

No row is broken, since the rows read code 0, and the power-up trim ends near it (codes -4 to
+7 over the mismatch samples below). The training's threshold scan does reach large codes, where
slow decisions read as errors and so understate the margin. What would mend it is the cure that
note names: cut each trim unit's current once the comparator has decided (units gated by rp and
rn), or a core strong enough that the full-scale trim current is a small share of its own. A
trim bias that the passive corner moves less would only bring the bcs crossings back to ``tt``,
which misses too (doc/notes/crossed-sampler-full-scale-trim.md).
"""),
    ("sampler_fn", "kick_settle_ps"): ("0b4358c8ca", """
The kickback figure misses the plan's 200 ps at ``tt_bcs`` (226 ps) and ``ff_wcs`` (228 ps), as
it does at the locked ``tt`` (225 ps) and ``fast`` (231 ps), so the crossing adds nothing of its
own. A transient by hand at ``tt`` (build/crossed/work/kick.tt) shows that the kick is not a slow
settling at all. Through the integration the differential input moves by less than 0.4 mV, and
the disturbance comes when the latch regenerates, 200 to 320 ps after the clock edge: +1.0 mV at
220 ps, then -0.9 mV at 280 ps, back within 0.1 mV by 380 ps. It couples back through the input
pair's gate-drain capacitance as dip and din part. The figure therefore reads the time of the
decision wherever the kick's peak passes its 1 mV threshold, and 0 where it does not (0.69 mV at
``slow``, 0.70 mV at ``ss_bcs``, whose kick comes later still).

In the quad the next sampler's edge comes 250 ps after, so at ``tt`` the -0.9 mV swing falls
within that sampler's integration, and at ``ss_bcs``, where the decision comes later, a swing of
0.7 mV falls 50 to 130 ps after that edge (build/crossed/work/kick.ss_bcs). What would mend it is a smaller kick rather than a
faster one: cross-coupled neutralising capacitors (dummy devices from inp to din and from inn to
dip, sized as the pair's gate-drain overlap), or a switch that parts the pair's drains from the
regenerating nodes once the decision starts (doc/notes/crossed-sampler-kickback.md).
"""),
}

# Findings beyond the limits: bench, title, design digest, text.
OBSERVATIONS = [
    ("ctle", "output CM after the bias was mended", "63ab4fcc1c", """
The first pass found the output CM at 0.732 V at ``ff_hot_lowv``, 18 mV under the row's 0.75 V,
because the bias's first amplifier, an NMOS pair driving vbn, fell into triode at the ff corners.
The bias now has a PMOS-pair amplifier fed through NMOS source followers (cells/bias.sch,
doc/notes/ctle-bias-hot-low-supply.md), which keeps its gain at the lowest vbn. The output CM
reads 0.759 V at ``ff_hot_lowv`` (0.732 V before), 0.800 V at ``tt_bcs`` (0.796 V), 0.762 V at
``ss_bcs`` (0.767 V), 0.841 V at ``ff_wcs`` (0.819 V), 0.800 V at ``tt`` (0.795 V), 0.761 V at
``slow`` (0.762 V) and 0.840 V at ``fast`` (0.826 V). The CM now follows the reference tap1,
0.666 of vdd, within a few mV at every corner, so it sits near 0.76 V at 1.14 V and near 0.84 V at
1.26 V, with about 9 mV to either limit.

The row ctle_out_cm_supply_temp now holds the CM at every mix of -40 and 125 C with 1.14 and
1.26 V at ``tt``, ``slow`` and ``fast``. Its runs here read 0.7588 V (``fast`` at 125 C and
1.14 V) to 0.8407 V (``slow`` at -40 C and 1.26 V). signoff ran the same four mixes at each
crossing, on the crossing's own process and passives, and they hold too (0.7591 to 0.8405 V).
doc/notes/crossed-ctle-out-cm.md is closed.
"""),
    ("ctle", "boost with best-case passives on slow transistors", "63ab4fcc1c", """
The boost falls short of the plan's range of about 0 to 14 dB at ``ss_bcs``: 11.2 dB at code 7,
against 14.6 dB at ``slow`` and 14.8 dB at ``tt``, and 9.6 dB at code 5 (13.3 dB at ``tt``). The
two ss corners differ only in their passives. At bcs both R_S and C_S are 10 % low, so the
degeneration zero 1/(R_S C_S) lies about 1.5 times higher than at ``slow``, and the product
gm R_S, which sets how far the DC gain is pulled down, is smaller. ``tt_bcs`` loses 1.5 dB at code 7
(13.3 dB). The mended bias took another 0.2 dB at ``ss_bcs`` (11.4 dB before), because the
stages' current now follows the replica (``idd_ma`` 3.93 to 4.00 mA). No row holds the boost.

The model answers whether the long channel still opens there (section 6). At ``ss_bcs`` the
training picks code 6 for the long channel (the model's rule code 7), and the bench reads
0.787 UI and 95.7 mV at 1e-12, 51.3 mV of opening at +-130 ps and an estimated better-path error
rate of 7e-139 at the worst step, against 0.723 UI, 118.3 mV, 66.8 mV and 1e-174 at ``slow`` at
code 7. The lower boost costs height, and the opening at +-130 ps is the least of all corners but
three times the plan's 17 mV. The higher stage-2 pole that the same passives bring widens the
eye. On the model no more boost is needed. These are model estimates from schematic block
measurements. A lane_long run on transistors at ``ss_bcs`` was not made
(doc/notes/crossed-ctle-passives.md).
"""),
    ("ctle", "stage 1's input pair in the idle at a 1.0 V pad CM", "63ab4fcc1c", """
With the idle's 0.39 V differential at the highest pad CM, 1.0 V, stage 1's conducting input
device keeps 0.132 V of Vds at ``ff_hot_lowv`` (``pair_vds_idle_cm10_v``, 0.117 V with the
first bias), against 0.19 to 0.22 V at the other corners. An operating point by hand
(build/crossed/work/sat.ff_hot_lowv) puts its saturation voltage at 0.247 V, so it is still deep
in triode, with gm over gds of 1.9 (1.4 before). At ``tt``, ``fast`` and ``ff_wcs`` it sits within
6 mV of the edge of saturation, with gm over gds of 6.5 to 7.0, and at ``slow`` 31 mV inside it
(gm over gds 4.9) (doc/notes/ctle-idle-headroom.md, Open; sat.CORNER). This crossing is its worst
case: the upper pad (1.195 V) stands above the 1.14 V supply, and the lifts put that gate at
1.17 V.

The mended bias raised stage 1's output CM by 32 mV there (0.722 to 0.754 V), as the first pass
expected, but gave back only 14 mV of the device's Vds. The CTLE's current fell by 7 % with the
old bias error gone (``idd_ma`` 3.83 to 3.58 mA), so the device's Vgs fell and its source rose by
16 mV.
The shortfall is now 0.116 V. No row holds the figure, and the stage then enters each burst from
a compressed state, which the model does not see, since it takes the DC transfer at pad CMs of
0.8 and 0.7 V. The rest needs a lift that rises less with the input CM, or more drain headroom in
stage 1, which the divider alone cannot give (doc/notes/crossed-ctle-pair-idle.md).
"""),
    ("sampler_fn", "clock to q at code 0 at ss_bcs", "0b4358c8ca", """
Clock to q at 5 mV reads 398 ps at ``ss_bcs``, inside the row's 400 ps by 2 ps, against 405 ps at
``slow`` (a known miss on the pending list). The two differ only in their passives, and at code
0 the trim units are off, so the lighter best-case capacitances make the difference. The
sensitivity at 400 ps is 4.8 mV there, so the row is met with no margin.
"""),
    ("deser", "what the bench covers", "464ead8ae1", """
Every deser figure holds at every crossing, with the bit order unchanged and the capture margin
at 1.08 ns or more. The deser bench drives its four clocks through an inverter pair of its own,
not through clkbuf, so these runs cover div4 and deser4 only. clkbuf is exercised here only as
the sampler's clock driver in sampler_fn. No bench measures clkbuf's duty cycle or the skew
between the four phases (plan: 50 +- 3 %, 5 ps) at any corner.
"""),
]

# The model section's findings: title, design digest, text.
MODEL_FINDINGS = [
    ("trained codes against the model's", "02515d1402", """
The logic's bring-up trims the offsets and trains the CTLE at every corner without a failure
(``train_fail`` and the bring-up's ``cal_fail`` are 0 on both channels everywhere). The trained
code often differs from the model's own. On the long channel the model's rule picks code 7 at
every corner, and the training picks 7 at ``tt_bcs``, ``slow`` and ``fast``, 6 at ``ff_hot_lowv``
and ``ss_bcs``, and 5 at ``ff_wcs``, ``tt`` and ``slow_cold``. On the short channel the two agree
except at ``ss_bcs`` (6 against 7), ``ff_wcs`` (1 against 4) and ``fast`` (3 against 7).

Both follow from the training's resolution. It reads each code's margin, a threshold shift of
about half the opening, in steps of 2 trim LSBs (about 6 mV) over 256 bits of the training
burst, and a tie goes to the smaller code (rtl/rx_train.sv). The model's rule compares the heights
at 1e-12, which tie only within 1 uV. From code 5 up on the long channel and from code 1 up on
the short one the heights differ by 20 mV or less, which moves a margin by a step or two. At
``ff_wcs`` the short channel's margins read 24, 30, 30, 28, 30, 28, 28 and 28 LSBs for codes 0
to 7, over heights of 119.8 to 142.6 mV, so code 1 is the first of the best
(build/crossed/model.CORNER/spec/model/CORNER/bringup_short/bringup.json).
"""),
    ("the long channel", "02515d1402", """
At its trained code the long channel meets the locked burst rows and the project's first-bit row
at every corner. The better path's
error rate at the worst step is 7e-139 or less against the locked 1e-12 (``ss_bcs`` the largest,
``ff_wcs`` and ``slow_cold`` at the floor of 1e-300). The first-bit error mean is 6.6e-15 or less
against 1e-4, and the first-bit error at the worst step 6.0e-13 or less against the stretch row's
1e-9, both largest at ``ss_bcs`` (code 6) and 1.4e-22 or less elsewhere. Of the plan's targets,
the opening at +-130 ps from the centre reads 51.3 mV (``ss_bcs``) to 90.1 mV (``slow_cold``)
against 17 mV. The eye width at 1e-12 reads 0.770 UI (``ff_hot_lowv``) or more at every crossing
against 0.75 UI, and falls short only at the locked ``slow``, with 0.723 UI at code 7
(section 4.1).

The kept path's rate at the worst step, 1.3e-8 to 2.5e-7 (``ff_wcs`` the worst), misses the
project's row burst_long_kept_ber (1e-12) at every corner. The crossings add nothing new to that
miss, which stands at ``slow`` with 2.1e-8 and is on the pending list after three attempts
(doc/attempts/burst_long_kept_ber.md).
"""),
    ("the short channel's first bit at the trained code", "02515d1402", """
The short channel's first-bit error mean exceeds 1e-4 at the crossing ``ff_wcs``, 8.8e-4 at the
trained code 1, and at the locked ``fast``, 5.1e-4 at the trained code 3. Both miss the project's
row burst_short_first_bit_corners. The locked row burst_short_first_bit, judged at ``slow`` only,
reads 7.3e-6 there, and the other corners read 5.1e-6 to 8.8e-6. The better path stays at the
floor everywhere, so the errors are the picker's. On the short channel the delimiter's crossings
after the idle spread about the payload's first crossing, a path a few ps beyond it ties and is
kept, and the first bit is then wrong with the RJ's tail (doc/notes/model-delimiter-first-bit.md).
Less boost spreads those crossings further.

Scanned by hand at every code on the runs' own block measurements (build/crossed/work/codes,
the bench's scan at each code), the mean falls steeply as the boost rises. At ``fast`` it reads
1.7e-3 at code 0, 5.1e-4 at code 3, 1.6e-4 at code 4 and 1.8e-5 at code 5. At ``ff_wcs`` it reads
8.8e-4 at code 1, 3.4e-4 at code 2 and 2.0e-5 at code 3. The least code that holds 1e-4 is 2 at
``slow``, 3 at ``ff_hot_lowv``, ``ff_wcs``, ``tt`` and ``slow_cold``, 4 at ``tt_bcs`` and
``ss_bcs``, and 5 at ``fast``. Codes 5 to 7 hold at every corner (4.5e-5 or less, ``slow`` at code
7 the largest). The model's own codes hold at both corners that miss (9.9e-6 at code 7 at
``fast``, 1.1e-5 at code 4 at ``ff_wcs``), but the training's margins cannot tell those codes
from the low ones.

What would mend it lies outside this table. The training could give a tie to the larger code,
which on the margins read here picks codes 4 to 7 and keeps the mean at 4.5e-5 or less at every
corner, or hold the short channel's code at 5 or more. The delimiter search judged at every corner,
which signoff/pending names as the next attempt, is the third way. That entry names ``fast``
only, and ``ff_wcs`` misses too (doc/notes/crossed-model-short-first-bit.md).
"""),
    ("the short channel's kept path", "02515d1402", """
On the short channel the kept path's rate at the worst step, 9.5e-3 to 1.7e-2, misses the
project's row burst_short_kept_ber (1e-12) at every corner. The miss stands at ``slow`` too and is
on the pending list, since no 16-bit delimiter reaches 1e-12 on the kept path under the picker's
tie rule (doc/attempts/burst_short_kept_ber.md, doc/design_review.rst, L5). The crossings change
the figure by less than a factor of two. The first-bit error at the worst step misses the locked
stretch row's 1e-9 at every corner, with 4.4e-4 to 9.3e-4, and with 3.7e-2 at ``ff_wcs`` and
2.2e-2 at ``fast``, where it follows the mean (section 6.3). The runs read the delimiter 0x1AEF
from rtl/ocapick_pkg.sv.
"""),
]

# ---- Runs ---------------------------------------------------------------------------------------


def run_dir(bench, corner):
    return OUT / f"{bench}.{corner}"


def command(bench, corner):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
           "--out", str(run_dir(bench, corner).relative_to(ROOT))]
    if bench in SAMPLES:
        cmd += ["--samples", str(SAMPLES[bench])]
    return cmd


def now_utc():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


# the corner's own lines in a deck that signoff writes
CORNER_LINE = re.compile(r"^(\.lib |\.temp |\.param vdd=|\.option seed=|\* run at )")


SV_TOKEN = re.compile(r'(?P<text>"(?:\\.|[^"\\\n])*")|(?P<comment>//[^\n]*|/\*.*?\*/)'
                      r'|(?P<newline>\n)|(?P<blank>[ \t\r\f\v]+)|(?P<code>[^"/\s]+|/|")', re.S)


def python_code(text):
    """A Python source's syntax tree less its docstrings, so that comments, docstrings and layout
    leave it unchanged."""
    tree = ast.parse(text)
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            first = node.body[0] if node.body else None
            if (isinstance(first, ast.Expr) and isinstance(first.value, ast.Constant)
                    and isinstance(first.value.value, str)):
                node.body = node.body[1:]
    return ast.dump(tree)


def spice_code(text):
    """A SPICE netlist less its comment lines, inline comments and blank runs."""
    lines = []
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if words and not words[0].startswith("*"):
            lines.append(" ".join(words))
    return "\n".join(lines)


def sv_code(text):
    """A SystemVerilog source less its comments and blank runs; string literals are kept whole."""
    lines, words, blank = [], [], False
    for m in SV_TOKEN.finditer(text + "\n"):
        kind = m.lastgroup
        if kind == "newline":
            if words:
                lines.append("".join(words))
            words, blank = [], False
        elif kind in ("comment", "blank"):
            blank = True
        else:
            words.append((" " if blank and words else "") + m.group())
            blank = False
    return "\n".join(lines)


CODE = {".py": python_code, ".spice": spice_code, ".sp": spice_code, ".sv": sv_code}


def code_text(path):
    """The code of a source file, less comments and docstrings. A Python file that does not parse
    is taken whole, so that the digest still moves with it."""
    text = Path(path).read_text(errors="replace")
    reader = CODE.get(Path(path).suffix)
    if reader is None:
        return text
    try:
        return reader(text)
    except SyntaxError:
        return text


def source_digest(bench, root=ROOT):
    """Hash of the code of the work tree's files that a command bench reads as it runs."""
    h = hashlib.sha256()
    for pattern in SOURCES.get(bench, []):
        paths = sorted(Path(root).glob(pattern))
        if not paths:
            raise FileNotFoundError(f"{bench}: no file {pattern}")
        for path in paths:
            h.update(str(path.relative_to(root)).encode() + b"\n" + code_text(path).encode()
                     + b"\n")
    return h.hexdigest()


def design_digest(bench, corner, folder, root=ROOT):
    """Hash of what a run simulated, less its corner: the deck as signoff wrote it (with the SPICE
    levels it includes) and the leaf netlists, so that it is equal at every corner. A command
    bench has no deck: its header, leaf netlists and the code of its source files stand in."""
    spec = folder / "spec" / bench
    if bench in SOURCES:
        runs = sorted(spec.glob(f"{corner}/header.spice"))
    else:
        runs = (sorted(spec.glob(f"{corner}/run.sp"))
                + sorted(spec.glob(f"{corner}_sample_*/run.sp")))
    if not runs:
        return "none"
    h = hashlib.sha256()
    if bench in SOURCES:
        header = [l for l in runs[0].read_text(errors="replace").splitlines()
                  if not CORNER_LINE.match(l)]
        h.update(spice_code("\n".join(header)).encode() + b"\n")
        h.update(spice_code((runs[0].parent / "cells.spice").read_text(errors="replace")).encode())
        h.update(source_digest(bench, root).encode())
    else:
        for line in runs[0].read_text(errors="replace").splitlines():
            if not CORNER_LINE.match(line):
                h.update(line.encode() + b"\n")
        h.update((runs[0].parent / "cells.spice").read_bytes())
    return h.hexdigest()[:10]


def git_state():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()


def run_all(pairs, jobs):
    """Runs (bench, corner) pairs, at most `jobs` at a time, and records each."""
    env = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    queue = list(pairs)
    running = {}
    while queue or running:
        while queue and len(running) < jobs:
            bench, corner = queue.pop(0)
            folder = run_dir(bench, corner)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.json").unlink(missing_ok=True)
            record = {"bench": bench, "corner": corner, "command": " ".join(command(bench, corner)),
                      "start": now_utc(), "git": git_state(),
                      "t0": datetime.datetime.now().timestamp()}
            if bench in SOURCES:
                record["sources"] = source_digest(bench)
            log = open(ROOT / "build" / "crossed" / f"{bench}.{corner}.out", "w")
            proc = subprocess.Popen(command(bench, corner), cwd=ROOT, env=env, stdout=log,
                                    stderr=subprocess.STDOUT)
            running[proc.pid] = (proc, log, record)
            print(f"started {bench} at {corner}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        proc, log, record = running.pop(pid)
        proc.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        folder = run_dir(record["bench"], record["corner"])
        record["end"] = now_utc()
        record["wall_s"] = round(datetime.datetime.now().timestamp() - record.pop("t0"), 1)
        record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
        record["exit"] = proc.returncode
        record["design"] = design_digest(record["bench"], record["corner"], folder)
        # a source file edited while a command bench ran leaves no single design to name
        if record.pop("sources", None) not in (None, source_digest(record["bench"])):
            record["design"] = "changed"
        (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"ended   {record['bench']} at {record['corner']}: exit {proc.returncode}, "
              f"{record['cpu_s']} CPU s", flush=True)


# ---- Reading a run ------------------------------------------------------------------------------

NUMBER = re.compile(r"^(?:[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|[-+]?inf)$")


def parse_number(text):
    """One printed figure value."""
    if not NUMBER.match(text.strip()):
        raise ValueError(f"unreadable figure value {text!r}")
    return float(text)


FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def parse_log(text):
    """A deck's figures from its ngspice log: the `name = number` lines that its echo and print
    write (ngspice pads a measure's own name, so those lines are left out). A name printed more
    than once gives (least, greatest)."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        v = parse_number(m.group(2))
        old = figures.get(m.group(1), (v, v))
        figures[m.group(1)] = (min(old[0], v), max(old[1], v))
    if not figures:
        raise ValueError("no figure in the log")
    return figures


def read_figures(folder, bench, corner):
    """The figures of one run, over its mismatch samples where it has any."""
    name = LOGS.get(bench, "run.log")
    logs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*/{name}"))
    single = folder / "spec" / bench / corner / name
    if single.exists():
        logs.append(single)
    if not logs:
        raise ValueError(f"{bench} at {corner}: no run log")
    figures = {}
    for log in logs:
        for name, v in parse_log(log.read_text(errors="replace")).items():
            old = figures.get(name, v)
            figures[name] = (min(old[0], v[0]), max(old[1], v[1]))
    return figures


def spec_rows():
    """Row name -> (bench, figure, about, min, max, stretch, corners), from the configuration and
    its includes; corners is () for a row held at every corner."""
    rows = {}
    pending = [ROOT / CONFIG]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows[spec["name"]] = (bench, figure, spec.get("about", ""), spec.get("min"),
                                  spec.get("max"), spec.get("stretch", False),
                                  tuple(spec.get("corners", ())))
    return rows


def read_table(folder):
    """signoff's spec/table.md: about text -> status."""
    path = folder / "spec" / "table.md"
    lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise ValueError(f"{path}: not signoff's table")
    table = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        table[cells[0]] = cells[-1]
    return table


def last_words(folder, bench, corner):
    """A failed command bench's own last line, as ' (line)', or ''."""
    log = folder / "spec" / bench / corner / LOGS.get(bench, "run.log")
    if bench not in LOGS or not log.exists():
        return ""
    lines = [l.strip() for l in log.read_text(errors="replace").splitlines() if l.strip()]
    if not lines:
        return ""
    return f" ({re.sub(r' [(]see [^)]*[)]', '', lines[-1])})"


def model_missing(figures):
    """The model section's figures that a run did not print."""
    return [f for f in MODEL_FIGURES if f not in figures]


def read_run(bench, corner, rows):
    """One run's record, figures and row verdicts; None where it was not run."""
    folder = run_dir(bench, corner)
    if not (folder / "run.json").exists():
        return None
    record = json.loads((folder / "run.json").read_text())
    run = {"record": record, "figures": {}, "rows": {}, "error": None}
    try:
        run["figures"] = read_figures(folder, bench, corner)
        table = read_table(folder)
    except (ValueError, OSError) as err:
        run["error"] = str(err) + last_words(folder, bench, corner)
        return run
    if bench == MODEL and model_missing(run["figures"]):
        run["error"] = "no " + ", ".join(model_missing(run["figures"])) + " in the log"
        return run
    for name, (rbench, figure, about, low, high, *_) in rows.items():
        if rbench != bench:
            continue
        status = table.get(about, "no value")
        row = (name, limit_text(low, high), status, status.startswith("met"))
        if figure in run["rows"]:           # two rows on one figure: both must hold
            old = run["rows"][figure]
            row = (f"{old[0]}, {name}", old[1], f"{old[2]}; {status}", old[3] and row[3])
        run["rows"][figure] = row
    # signoff sim exits non-zero on a missed row too; any other cause voids the run
    missed = [r for r in run["rows"].values() if not r[3]]
    unread = [r for r in run["rows"].values() if r[2] == "no value"]
    if record["exit"] != 0 and (unread or not missed):
        run["error"] = f"signoff sim exited {record['exit']}"
    if record["design"] in ("none", "changed"):
        run["error"] = f"design digest {record['design']}"
    return run


# ---- Judging ------------------------------------------------------------------------------------


def judge(value, low, high):
    """A (least, greatest) pair against a budget: the worst end decides."""
    least, greatest = min(value), max(value)
    if any(math.isnan(v) for v in value):
        return False
    if low is not None and least < low:
        return False
    if high is not None and greatest > high:
        return False
    return True


def number(v):
    if math.isnan(v) or math.isinf(v):
        return str(v)
    if v == int(v) and abs(v) < 1e17:
        return str(int(v))
    return f"{v:.4g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return f">= {number(low)}" if low is not None else f"<= {number(high)}"


def verdict(bench, run, figure):
    """(holds, limit, source) of one figure of a run; holds is None where nothing bounds it."""
    if figure in run["rows"]:
        name, limit, status, held = run["rows"][figure]
        return held, limit, ("rows " if "," in name else "row ") + name
    if figure in BUDGETS.get(bench, {}):
        low, high, source = BUDGETS[bench][figure]
        return judge(run["figures"][figure], low, high), limit_text(low, high), source
    if figure in TARGETS.get(bench, {}):
        return None, TARGETS[bench][figure], "plan target"
    return None, "", ""


def model_verdict(figure, value, rows):
    """(holds, limit, source) of one model figure, read against the rows on it and the plan's
    targets; holds is None where nothing bounds it. The locked burst rows hold at slow only, so
    at any other corner this is a reading, not signoff's verdict."""
    bounds = []
    for name, (bench, fig, _, low, high, stretch, *where) in rows.items():
        if bench != MODEL or fig != figure:
            continue
        tags = (["stretch"] if stretch else []) + [f"at {', '.join(c)}" for c in where if c]
        bounds.append((low, high, "row " + name + (f" ({', '.join(tags)})" if tags else "")))
    if figure in MODEL_TARGETS:
        bounds.append(MODEL_TARGETS[figure])
    if not bounds:
        return None, "", ""
    holds = all(judge(value, low, high) for low, high, _ in bounds)
    limits = dict.fromkeys(limit_text(low, high) for low, high, _ in bounds)
    return holds, ", ".join(limits), ", ".join(source for _, _, source in bounds)


def show(value):
    least, greatest = value
    return number(least) if least == greatest else f"{number(least)}..{number(greatest)}"


# ---- The table ----------------------------------------------------------------------------------


def series(items):
    """Items as a list in a sentence: a, b and c."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def paragraphs(text):
    """Text of blank-line separated paragraphs, each filled to 100 columns."""
    lines = []
    for block in text.strip().split("\n\n"):
        lines += textwrap.wrap(" ".join(block.split()), 100, break_on_hyphens=False) + [""]
    return lines


def rst_table(header, rows):
    """A reStructuredText grid table."""
    rows = [[str(c) for c in row] for row in [header] + rows]
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    def line(row):
        return "| " + " | ".join(c.ljust(w) for c, w in zip(row, widths)) + " |"
    lines = [rule, line(rows[0]), rule.replace("-", "=")]
    for row in rows[1:]:
        lines += [line(row), rule]
    return lines + [""]


def corner_text(corner):
    process, vdd, temp, passives = {**CROSSINGS, **LOCKED, **LOCKED_MODEL}[corner]
    return process, f"{vdd:.2f}", f"{temp}", passives


def stale(bench, digest, runs):
    """Why an analysis can't stand for a bench's runs, or None."""
    if digest is None:
        return "No analysis of this miss is recorded in bench/crossed.py."
    read = {r["record"]["design"] for (b, _), r in runs.items() if b == bench}
    if read != {digest}:
        return (f"This analysis was written on design ``{digest}``; the runs above read "
                + ", ".join(f"``{d}``" for d in sorted(read)) + ", so it may not hold.")
    return None


def write_doc(runs, rows):
    """Writes doc/crossed_corners.rst; returns the (bench, figure) misses that have no analysis."""
    corners = list(CROSSINGS) + list(LOCKED)
    doc = [".. Generated by bench/crossed.py from its runs under build/crossed/; edit that, not this.",
           "", "Crossed corners", "===============", ""]
    doc += paragraphs(
        "The block benches are run once, outside CI, at the crossings of supply, temperature and "
        "passives that the specification's ranges allow but the four locked corners leave out. "
        "The benches and their rows are the sign-off configuration's, reached through "
        "``bench/crossed.toml``, which adds the crossed corners. Every figure of sections 2 to 5 "
        "is from the schematic (xschem leaf netlists with junction areas and estimated wire "
        "loads). Best-case passives (bcs) are the kit's low rppd and cap_cmim, each about 10 % "
        "under typical, and worst-case passives (wcs) the high ones. Section 6 adds the model "
        "bench's estimates of the eyes and the burst resume at the same corners and at the locked "
        "``slow_cold``. The lane benches are not run here.")

    doc += ["1. Corners", "----------", "",
            "The crossed corners are listed below with the locked corners they are compared with.",
            "The locked ``slow_cold`` is nearest to no crossing and is run on the model bench",
            "only.", ""]
    table = []
    for corner in corners_of(MODEL):
        kind = ("crossed" if corner in CROSSINGS else "locked" if corner in LOCKED
                else "locked, model only")
        near = NEAREST.get(corner, "")
        table.append([f"``{corner}``", kind, *corner_text(corner), near])
    doc += rst_table(["corner", "kind", "process", "vdd (V)", "temp (C)", "passives",
                      "nearest locked"], table)

    # summary
    results = {}
    misses = {}
    for bench in BENCHES:
        for corner in corners:
            run = runs.get((bench, corner))
            if run is None:
                results[(bench, corner)] = "not run"
                continue
            if run["error"]:
                results[(bench, corner)] = f"no result ({run['error']})"
                misses.setdefault((bench, "(run)"), []).append(corner)
                continue
            failed = []
            for figure in run["figures"]:
                if verdict(bench, run, figure)[0] is False:
                    failed.append(figure)
            for figure in run["rows"]:
                if figure not in run["figures"]:
                    failed.append(figure)
            for figure in failed:
                misses.setdefault((bench, figure), []).append(corner)
            results[(bench, corner)] = ("holds" if not failed else
                                        "misses " + ", ".join(f"``{f}``" for f in failed))
    doc += ["2. Results", "----------", "",
            "A crossing holds when every row and every budget on its bench holds there. The table",
            "gives each crossing beside the nearest locked corner, run on the same design.", ""]
    table = [[bench, f"``{corner}``", results[(bench, corner)], f"``{NEAREST[corner]}``",
              results[(bench, NEAREST[corner])]] for bench in BENCHES for corner in CROSSINGS]
    doc += rst_table(["bench", "crossing", "result", "nearest locked", "its result"], table)
    broken = sorted({(b, f) for (b, f), where in misses.items()
                     if any(c in CROSSINGS for c in where) and not any(c in LOCKED for c in where)})
    if broken:
        doc += paragraphs("A crossing alone misses "
                          + ", ".join(f"``{f}`` ({b})" for b, f in broken)
                          + ". The other misses at the crossings also stand at a locked corner.")

    # figures
    doc += ["3. Figures by bench", "-------------------", "",
            "Each bench's figures follow as it prints them, with a limit where one applies: a",
            "signoff row's (judged by signoff), a plan budget (the plan, section Blocks, ports and",
            "budgets), or the bench's own check. A plan target is a figure the plan aims at, printed",
            "and not judged. A value that misses is set in bold. The mismatch bench runs samples",
            f"1 to {SAMPLES['sampler']} of signoff's fixed seeds at each corner, and its table gives",
            "the least and greatest over them.", ""]
    for index, bench in enumerate(BENCHES, 1):
        title = f"3.{index} {bench}"
        doc += [title, "~" * len(title), ""]
        names = []
        for corner in corners:
            run = runs.get((bench, corner))
            if run and not run["error"]:
                names += [f for f in run["figures"] if f not in names]
        if not names:
            doc += ["The bench has no result yet.", ""]
            continue
        samples = f", {SAMPLES[bench]} mismatch samples at each corner" if bench in SAMPLES else ""
        doc += [f"The figures of bench ``{bench}``{samples} are listed below.", ""]
        table = []
        for figure in names:
            limit, source = "", ""
            cells = []
            for corner in corners:
                run = runs.get((bench, corner))
                if not run or run["error"] or figure not in run["figures"]:
                    cells.append("")
                    continue
                holds, lim, src = verdict(bench, run, figure)
                limit, source = limit or lim, source or src
                text = show(run["figures"][figure])
                cells.append(f"**{text}**" if holds is False else text)
            table.append([f"``{figure}``", limit, *cells, source])
        doc += rst_table(["figure", "limit", *[f"``{c}``" for c in corners], "limit from"], table)

    # misses
    doc += ["4. Misses", "---------", "",
            "Each figure that misses at a crossing is taken in turn, with the corners where it misses.",
            ""]
    unanalysed = []
    crossed = {k: v for k, v in misses.items() if any(c in CROSSINGS for c in v)}
    if not crossed:
        doc += ["No crossing misses a row or a budget.", ""]
    for index, ((bench, figure), where) in enumerate(sorted(crossed.items()), 1):
        title = f"4.{index} {bench}: {figure}"
        doc += [title, "~" * len(title), ""]
        at_crossings = ", ".join(f"``{c}``" for c in where if c in CROSSINGS)
        at_locked = ", ".join(f"``{c}``" for c in where if c in LOCKED)
        doc += [f"Misses at {at_crossings}" + (f", and at the locked {at_locked}." if at_locked
                                               else ", and at none of the locked corners run."), ""]
        entry = ANALYSES.get((bench, figure))
        problem = stale(bench, entry[0] if entry else None, runs)
        if problem:
            unanalysed.append((bench, figure))
            doc += [problem, ""]
        if entry:
            doc += paragraphs(entry[1])

    # observations
    doc += ["5. Observations", "---------------", "",
            "The findings below hold no row or budget, or hold one with no margin.", ""]
    for index, (bench, title, digest, text) in enumerate(OBSERVATIONS, 1):
        heading = f"5.{index} {bench}: {title}"
        doc += [heading, "~" * len(heading), ""]
        problem = stale(bench, digest, runs)
        if problem:
            unanalysed.append((bench, title))
            doc += [problem, ""]
        doc += paragraphs(text)

    # model
    model_corners = corners_of(MODEL)
    everywhere = [name for name, (bench, _, _, _, _, _, where) in rows.items()
                  if bench == MODEL and not where]
    doc += ["6. Burst resume on the model", "----------------------------", ""]
    doc += paragraphs(
        "The model bench (``bench/model.py``) measures the blocks on the schematic at the corner: "
        "the termination, the CTLE's AC response per code with the sampler load and its DC "
        "transfer, the front end's noise, and the sampler's aperture, regeneration and trim step. "
        "Through them it builds the pulse responses of both channels. The logic's bring-up "
        "(``bench/bringup.py``, rx_logic under cocotb on the model) then trims the offsets and "
        "trains the CTLE on each channel with the even samples at the eye centre, and the bench "
        "computes the statistical eye and the burst-resume scan over 128 phase steps, with the "
        "picker as built, at the trained code (``long_code``, ``short_code``). The code of the "
        "model's own rule, the largest opening at 1e-12 at the centre, is printed beside it "
        "(``long_code_model``, ``short_code_model``). Every figure of this section is a model "
        "estimate from schematic block measurements, not a transistor-level lane, and the lane "
        "benches (lane_long, lane_short) are not run here.\n\n"
        "The locked burst rows, marked \"at slow\" in the table, hold at the slow corner only, so "
        "at any other corner their limits are read beside the figure and not judged. "
        + (f"The project's own {'row' if len(everywhere) == 1 else 'rows'} {series(everywhere)} "
           f"{'holds' if len(everywhere) == 1 else 'hold'} at every corner. " if everywhere else "")
        + "The plan's targets (the plan, section Margin targets) ask the long channel at slow for "
        "0.75 UI of width and 17 mVppd or more of opening at +-130 ps from the centre. A value "
        "beyond a row's limit or short of a target is set in bold.")
    table = []
    failed = []
    for figure in MODEL_FIGURES:
        limit, source = "", ""
        cells = []
        for corner in model_corners:
            run = runs.get((MODEL, corner))
            if not run or run["error"]:
                cells.append("")
                continue
            value = run["figures"][figure]
            holds, lim, src = model_verdict(figure, value, rows)
            limit, source = limit or lim, source or src
            text = f"0x{int(value[0]):04X}" if figure == "delimiter" else show(value)
            cells.append(f"**{text}**" if holds is False else text)
        table.append([f"``{figure}``", limit, *cells, source])
    for corner in model_corners:
        run = runs.get((MODEL, corner))
        if run is None or run["error"]:
            failed.append((corner, "not run" if run is None else run["error"]))
    if len(failed) == len(model_corners):
        doc += ["The model bench has no result yet.", ""]
    else:
        doc += ["The model bench's figures are listed below.", ""]
        doc += rst_table(["figure", "limit", *[f"``{c}``" for c in model_corners],
                          "limit from"], table)
    for why in dict.fromkeys(why for _, why in failed):
        where = [f"``{c}``" for c, w in failed if w == why]
        doc += paragraphs(f"The {'run' if len(where) == 1 else 'runs'} at {series(where)} gave no "
                          f"result: {why}.")
    for index, (title, digest, text) in enumerate(MODEL_FINDINGS, 1):
        heading = f"6.{index} {title}"
        doc += [heading, "~" * len(heading), ""]
        problem = stale(MODEL, digest, runs)
        if problem:
            unanalysed.append((MODEL, title))
            doc += [problem, ""]
        doc += paragraphs(text)

    # runs
    doc += ["7. Runs", "-------", ""] + paragraphs(
        "Each run is one ``signoff sim`` of one bench at one corner, two at a time, each on one "
        "core. The commit is the one checked out when the run started. The work tree held "
        "changes beyond it, so the design each run read is named by a digest of what it "
        "simulated: the deck as signoff wrote it, with the SPICE levels it includes and the leaf "
        "netlists, less the corner's own lines. The model bench has no deck, so its digest "
        "covers its header, the leaf netlists and the files it reads from the work tree as it "
        "runs (" + ", ".join(SOURCES[MODEL]) + "), each less its comments (and a Python file's "
        "docstrings and layout), so that an edit of a comment leaves it unchanged. Runs of one "
        "bench with equal digests read the same design. The ctle runs take longer than the "
        "others because signoff runs the row ctle_out_cm_supply_temp's four supply and "
        "temperature mixes at every corner.")
    table = []
    total = 0.0
    for bench in BENCHES + [MODEL]:
        for corner in corners_of(bench):
            run = runs.get((bench, corner))
            if run is None:
                continue
            record = run["record"]
            total += record["cpu_s"]
            table.append([bench, f"``{corner}``", record["start"], f"{record['cpu_s']:.0f}",
                          record["git"].split()[0], f"``{record['design']}``"])
    doc += rst_table(["bench", "corner", "run started", "CPU s", "commit", "design digest"], table)
    doc += [f"The runs took {total / 60:.1f} CPU minutes in all. Command of one run:", "",
            "::", "", "    PATH=$PWD/.venv/bin:$PATH " + " ".join(command("term", "tt_bcs")), ""]
    DOC.write_text("\n".join(doc).rstrip() + "\n")
    return unanalysed


# ---- Main ---------------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="crossed-corner runs of the block and model benches")
    parser.add_argument("--bench", action="append", choices=BENCHES + [MODEL],
                        help="only these benches")
    parser.add_argument("--corner", action="append", choices=corners_of(MODEL),
                        help="only these corners")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time (default 2)")
    parser.add_argument("--table-only", action="store_true", help="write the table from past runs")
    args = parser.parse_args(argv)

    benches = args.bench or BENCHES + [MODEL]
    corners = args.corner or corners_of(MODEL)
    if not args.table_only:
        run_all([(b, c) for b in BENCHES + [MODEL] if b in benches for c in corners_of(b)
                 if c in corners], args.jobs)

    rows = spec_rows()
    runs = {}
    for bench in BENCHES + [MODEL]:
        for corner in corners_of(bench):
            run = read_run(bench, corner, rows)
            if run is not None:
                runs[(bench, corner)] = run
    unanalysed = write_doc(runs, rows)
    missing = [(b, c) for b in BENCHES + [MODEL] for c in corners_of(b)
               if (b, c) not in runs]
    for bench, corner in missing:
        print(f"no run of {bench} at {corner}", file=sys.stderr)
    # A miss is a result. A run with no result, or a finding whose analysis is missing or stale,
    # fails the script.
    voided = [(b, c) for (b, c), run in runs.items() if run["error"]]
    for bench, corner in voided:
        print(f"{bench} at {corner}: {runs[(bench, corner)]['error']}", file=sys.stderr)
    for bench, figure in unanalysed:
        print(f"{bench}: {figure} has no analysis of the design these runs read", file=sys.stderr)
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 1 if voided or missing or unanalysed else 0


if __name__ == "__main__":
    sys.exit(main())
