#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bringup.py: offset trim and CTLE training on the model
# ------------------------------------------------------------------------------------------------
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

CODES          = 8
TRIM_RAIL      = 63
MARGIN_MAX     = 62           # MARGINn: 0 to 62, even
MARGIN_FAIL    = 0x80         # errors at k = 0
MARGIN_NONE    = 0xFF         # not measured
AT_K0_FAILS    = -1           # MARGIN_FAIL as read back
TIMESCALE      = ("1ns", "1ps")
TOPLEVEL       = "rx_logic"
TEST_MODULE    = "logic_cocotb"
CONFIG_VAR     = "OCAPICK_COCOTB_CONFIG"

# doc/registers.rst, section 6: the training burst's least payload
TRAIN_MIN_BITS = 31040


# ================================================================================================
# Codes and read-back
# ================================================================================================

def signed_code(code):
    """The signed value of a 7-bit sign-and-magnitude trim code (bit 6 set: negative)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 128:
        raise ValueError(f"a trim code is 7 bits, not {code!r}")
    mag = int(code) & 0x3F
    return -mag if code & 0x40 else mag


def code_bits(value):
    """The 7-bit trim code of a signed value -63..63 (0 is 00h)."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
            or not -TRIM_RAIL <= value <= TRIM_RAIL:
        raise ValueError(f"a signed trim value is -63..63, not {value!r}")
    return (abs(int(value)) & 0x3F) | (0x40 if value < 0 else 0)


def trim_values(bus):
    """The four signed trims on the 28-bit trim bus."""
    if isinstance(bus, bool) or not isinstance(bus, (int, np.integer)) or not 0 <= bus < 1 << 28:
        raise ValueError(f"the trim bus is 28 bits, not {bus!r}")
    return [signed_code((int(bus) >> (7 * i)) & 0x7F) for i in range(4)]


def margin_value(byte):
    """A MARGINn register: the margin in trim LSBs, AT_K0_FAILS, or None (not measured)."""
    if isinstance(byte, bool) or not isinstance(byte, (int, np.integer)) or not 0 <= byte < 256:
        raise ValueError(f"a margin register is 8 bits, not {byte!r}")
    if byte == MARGIN_NONE:
        return None
    if byte == MARGIN_FAIL:
        return AT_K0_FAILS
    if byte > MARGIN_MAX or byte % 2:
        raise ValueError(f"margin register {byte:#04x} is neither a margin nor a flag")
    return int(byte)


def _int(raw, key, lo, hi):
    x = raw.get(key) if isinstance(raw, dict) else None
    if isinstance(x, bool) or not isinstance(x, int) or not lo <= x <= hi:
        raise ValueError(f"bring-up result: {key} must be an int {lo}..{hi}, not {x!r}")
    return x


def _float_list(raw, key, n):
    x = raw.get(key)
    if not isinstance(x, list) or len(x) != n:
        raise ValueError(f"bring-up result: {key} must be a list of {n} numbers")
    for v in x:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise ValueError(f"bring-up result: {key} holds {v!r}")
    return [float(v) for v in x]


def read_raw(path):
    """The cocotb test's record of one bring-up, checked: registers as read over the bus, cycles,
    the model's opening at each code and the LSB. ValueError when missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bring-up record at {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"bring-up record {path} is not JSON: {err}") from None
    if not isinstance(raw, dict):
        raise ValueError("bring-up record: not an object")
    ctle = _int(raw, "ctle", 0, 7)
    trims = raw.get("trim_codes")
    if not isinstance(trims, list) or len(trims) != 4:
        raise ValueError("bring-up record: trim_codes must hold four register values")
    margins = raw.get("margin_regs")
    if not isinstance(margins, list) or len(margins) != CODES:
        raise ValueError("bring-up record: margin_regs must hold eight register values")
    status = _int(raw, "status", 0, 255)
    train = _int(raw, "train", 0, 127)
    lsb = raw.get("lsb_v")
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float)) or not 0 < lsb < 0.1:
        raise ValueError(f"bring-up record: lsb_v must be a positive voltage, not {lsb!r}")
    return {
        "cb": ctle,
        "trim": [signed_code(c) for c in trims],
        "cal_fail": _int(raw, "cal_fail", 0, 15),
        "train_fail": (status >> 6) & 1,
        "margins": [margin_value(m) for m in margins],
        "path_odd": (train >> 3) & 1,
        "train": train,
        "cycles": _int(raw, "cycles", 1, 10 ** 7),
        "openings_v": _float_list(raw, "openings_v", CODES),
        "lsb_v": float(lsb),
    }


# ================================================================================================
# The model's opening at a fixed phase
# ================================================================================================

def model_openings(cm, q, noise_v=None):
    """The model's vertical opening (V) at 1e-12 at each CTLE code at grid phase q, with RJ."""
    from model.stateye import StatEye
    fe, out = cm.fe, []
    for code in range(CODES):
        sigma = noise_v if noise_v is not None else fe.noise(code)[0]
        out.append(StatEye(cm.link(code), sigma, cm.rj_s).height_v(q))
    return out


# ================================================================================================
# Training trace
# ================================================================================================

def trained_code(margins):
    """The code the logic keeps for margins as read back (doc/registers.rst, section 6): the
    centre of the codes of the largest margin, from the first to the last, rounded up; None when
    no code passes at k = 0."""
    passing = [m for m in margins if m is not None and m >= 0]
    if not passing:
        return None
    tied = [c for c, m in enumerate(margins) if m == max(passing)]
    return (tied[0] + tied[-1] + 1) // 2


def trace(result):
    """Per code: the RTL's margin, the model's opening and half-opening in LSB; the trained code,
    and the model's best code at the kept path's phase (ties to the smaller code)."""
    lsb = result["lsb_v"]
    half = [o / 2 / lsb for o in result["openings_v"]]
    best = max(range(CODES), key=lambda c: (half[c], -c))
    rows = [{"code": c, "rtl_margin_lsb": result["margins"][c],
             "model_opening_mv": 1e3 * result["openings_v"][c],
             "model_half_opening_lsb": half[c]} for c in range(CODES)]
    return {"trained": result["cb"], "train_fail": result["train_fail"],
            "path_odd": result["path_odd"], "model_best": best,
            "shortfall_lsb": half[best] - half[result["cb"]], "codes": rows}


def plot_traces(traces, png, title):
    """The RTL's margin and the model's half-opening per code, one panel a trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = list(traces)
    if not names:
        raise ValueError("no training trace to plot")
    fig, axes = plt.subplots(1, len(names), figsize=(3.2 * len(names), 3.0), dpi=100,
                             squeeze=False)
    codes = np.arange(CODES)
    for ax, name in zip(axes[0], names):
        tr = traces[name]
        rtl = [r["rtl_margin_lsb"] for r in tr["codes"]]
        ax.bar(codes - 0.2, [np.nan if m is None else max(m, 0) for m in rtl], 0.4,
               color="C0", label="RTL margin")
        ax.bar(codes + 0.2, [r["model_half_opening_lsb"] for r in tr["codes"]], 0.4,
               color="C1", label="model half-opening at 1e-12")
        fails = [c for c in codes if rtl[c] == AT_K0_FAILS]
        ax.plot(np.array(fails) - 0.2, np.zeros(len(fails)), "x", color="C0",
                label="RTL: errors at k = 0")
        ax.axvline(tr["trained"], color="k", lw=0.8, ls="--")
        ax.set_title(f"{name}: trained {tr['trained']}, model {tr['model_best']}", fontsize=8)
        ax.set_xlabel("CTLE code")
        ax.set_xticks(codes)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("trim LSB")
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=3, fontsize=6, frameon=False)
    fig.suptitle(title, fontsize=7)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(png)
    plt.close(fig)


# ================================================================================================
# The cocotb run
# ================================================================================================

def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def _python_path():
    """The simulator's Python gets this process's sys.path. The root goes first and bench/ last,
    because bench/model.py would shadow the model package."""
    keep = []
    for p in sys.path:
        try:
            here = Path(p or ".").resolve()
        except OSError:
            continue
        if here not in (ROOT, BENCH):
            keep.append(p)
    sys.path[:] = [str(ROOT)] + keep + [str(BENCH)]


def simulate(work, test_filter, config):
    """rx_logic compiled by Icarus through cocotb's runner, and the tests of logic_cocotb that
    match test_filter run with config. Returns (tests, failed); RuntimeError when the compile
    or the simulator fails or no results come back."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner
    from logic import rtl_sources

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    _python_path()
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    cfg = work / "cocotb_config.json"
    cfg.write_text(json.dumps(config, indent=1) + "\n")
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                     timescale=TIMESCALE, always=True, log_file=work / "build.log")
    except (RuntimeError, SystemExit) as err:
        raise RuntimeError(f"compiling rx_logic failed ({err}); see {work / 'build.log'}") from None
    # No assertion rewriting: cocotb would rewrite every module imported, numpy and scipy too,
    # compiling each from source (doc/notes/logic-cocotb-import-cost.md). The cases raise
    # their own failures.
    xml = work / "results.xml"
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, test_dir=work,
                    build_dir=work / "sim_build", test_filter=test_filter,
                    extra_env={CONFIG_VAR: str(cfg), "OPENBLAS_NUM_THREADS": "1",
                               "COCOTB_REWRITE_ASSERTION_FILES": ""},
                    results_xml=str(xml), log_file=work / "sim.log")
    except (RuntimeError, SystemExit) as err:
        raise RuntimeError(f"the simulator failed ({err}); see {work / 'sim.log'}") from None
    try:
        return get_results(xml)
    except (RuntimeError, OSError) as err:
        raise RuntimeError(f"no cocotb results: {err}") from None


def run(work_dir, blocks_json, channel, phase_ui, seed, tc=None):
    """Reset, offset trim in electrical idle, steady 0, training on a training burst, and the
    read-back, on the model of blocks_json (a path or a bench/blocks.py dict) with the samplers'
    offsets at 0. Writes bringup.json and training_trace.json in work_dir."""
    start = cpu_s()
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if isinstance(blocks_json, dict):
        blocks = work / "blocks.json"
        blocks.write_text(json.dumps(blocks_json, indent=1) + "\n")
    else:
        blocks = Path(blocks_json).resolve()
        if not blocks.is_file():
            raise ValueError(f"no blocks file at {blocks}")
    if channel not in ("long", "short"):
        raise ValueError(f"channel must be long or short, not {channel!r}")
    record = work / "bringup_record.json"
    record.unlink(missing_ok=True)
    config = {"blocks": str(blocks), "channel": channel, "phase_ui": float(phase_ui),
              "seed": int(seed), "tc": None if tc is None else int(tc), "record": str(record)}
    tests, failed = simulate(work, r"\.lane_bringup$", config)
    if tests != 1 or failed:
        raise RuntimeError(f"bring-up: {failed} of {tests} cocotb tests failed; "
                           f"see {work / 'sim.log'}")
    got = read_raw(record)
    tr = trace(got)
    tr.update(channel=channel, phase_ui=float(phase_ui), seed=int(seed))
    (work / "training_trace.json").write_text(json.dumps(tr, indent=1) + "\n")
    result = {k: got[k] for k in ("cb", "trim", "cal_fail", "train_fail", "margins", "path_odd",
                                  "cycles")}
    result["cpu_s"] = cpu_s() - start
    (work / "bringup.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: bringup.py WORK BLOCKS_JSON long|short PHASE_UI SEED")
    print(json.dumps(run(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]),
                         int(sys.argv[5])), indent=1))
