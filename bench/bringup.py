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
SPU            = 512          # model grid points a UI, as model/link.py (bench/model.py shadows it)
TIMESCALE      = ("1ns", "1ps")
TOPLEVEL       = "rx_logic"
TEST_MODULE    = "logic_cocotb"
CONFIG_VAR     = "OCAPICK_COCOTB_CONFIG"

# doc/registers.rst, section 6: the training burst's least payload
TRAIN_MIN_BITS = 121232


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


def margin_paths(byte):
    """MARGIN_PATH: bit n is 1 when the odd path gave MARGINn. The eight bits, code 0 first."""
    if isinstance(byte, bool) or not isinstance(byte, (int, np.integer)) or not 0 <= byte < 256:
        raise ValueError(f"the margin path register is 8 bits, not {byte!r}")
    return [(int(byte) >> n) & 1 for n in range(CODES)]


def wrap_ui(offset_ui):
    """A phase offset from the eye centre wrapped into [-0.5, 0.5) UI."""
    return (float(offset_ui) + 0.5) % 1.0 - 0.5


def wrap_q(q, q_centre):
    """Grid phase q moved by whole UIs to within [-0.5, 0.5) UI of the eye centre q_centre, where
    the model reads the bit that the sample decides."""
    return int(q_centre) + (int(q) - int(q_centre) + SPU // 2) % SPU - SPU // 2


def _int(raw, key, lo, hi):
    x = raw.get(key)
    if isinstance(x, bool) or not isinstance(x, int) or not lo <= x <= hi:
        raise ValueError(f"bring-up record: {key} must be an int {lo}..{hi}, not {x!r}")
    return x


def _float(raw, key, lo, hi):
    x = raw.get(key)
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) \
            or not lo <= x < hi:
        raise ValueError(f"bring-up record: {key} must be a number in [{lo}, {hi}), not {x!r}")
    return float(x)


def _float_list(raw, key, n):
    x = raw.get(key)
    if not isinstance(x, list) or len(x) != n:
        raise ValueError(f"bring-up record: {key} must be a list of {n} numbers")
    for v in x:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise ValueError(f"bring-up record: {key} holds {v!r}")
    return [float(v) for v in x]


def _openings(raw, key):
    """A list of eight openings, or None where the run left the model's openings out."""
    if key in raw and raw[key] is None:
        return None
    return _float_list(raw, key, CODES)


def parse_record(raw):
    """One phase of the cocotb test's record, checked: the phase, registers as read over the bus,
    the training's cycles after its pick, the model's opening at each code at both paths' phases
    and the LSB. ValueError when a key is missing or garbled."""
    if not isinstance(raw, dict):
        raise ValueError("bring-up record: not an object")
    phase = _float(raw, "phase_ui", -1.0, 1.0)
    ctle = _int(raw, "ctle", 0, 7)
    trims = raw.get("trim_codes")
    if not isinstance(trims, list) or len(trims) != 4:
        raise ValueError("bring-up record: trim_codes must hold four register values")
    margins = raw.get("margin_regs")
    if not isinstance(margins, list) or len(margins) != CODES:
        raise ValueError("bring-up record: margin_regs must hold eight register values")
    status = _int(raw, "status", 0, 255)
    train = _int(raw, "train", 0, 127)
    even = _float(raw, "phase_even_ui", -0.5, 0.5)
    odd = _float(raw, "phase_odd_ui", -0.5, 0.5)
    grid = 1.0 / SPU
    if abs(wrap_ui(odd - even - 0.5)) > grid / 2 or abs(wrap_ui(even - phase)) > grid:
        raise ValueError(f"bring-up record: path phases {even}, {odd} UI do not belong to the "
                         f"phase {phase} UI")
    lsb = raw.get("lsb_v")
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float)) or not 0 < lsb < 0.1:
        raise ValueError(f"bring-up record: lsb_v must be a positive voltage, not {lsb!r}")
    if (raw.get("openings_even_v") is None) != (raw.get("openings_odd_v") is None):
        raise ValueError("bring-up record: the openings of one path only")
    return {
        "phase_ui": phase,
        "cb": ctle,
        "trim": [signed_code(c) for c in trims],
        "cal_fail": _int(raw, "cal_fail", 0, 15),
        "train_fail": (status >> 6) & 1,
        "margins": [margin_value(m) for m in margins],
        "margin_odd": margin_paths(_int(raw, "margin_path", 0, 255)),
        "path_odd": (train >> 3) & 1,
        "kept_odd": (status >> 3) & 1,
        "train": train,
        "cycles": _int(raw, "cycles", 0, 10 ** 7),
        "openings_even_v": _openings(raw, "openings_even_v"),
        "openings_odd_v": _openings(raw, "openings_odd_v"),
        "phase_even_ui": even,
        "phase_odd_ui": odd,
        "lsb_v": float(lsb),
    }


def read_raw(path):
    """The record of one bring-up (a JSON object), checked by parse_record. ValueError when the
    file is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bring-up record at {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"bring-up record {path} is not JSON: {err}") from None
    return parse_record(raw)


def read_records(path, phases_ui):
    """A sweep's records, one JSON object a line, in the order of phases_ui. ValueError when the
    file is missing, a line is garbled, or the phases disagree with those asked for."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sweep records at {path}")
    got = []
    for row in path.read_text().splitlines():
        try:
            got.append(parse_record(json.loads(row)))
        except json.JSONDecodeError:
            raise ValueError(f"garbled sweep record: {row[:80]!r}") from None
    asked = [float(p) for p in phases_ui]
    if [r["phase_ui"] for r in got] != asked:
        raise ValueError(f"the sweep recorded phases {[r['phase_ui'] for r in got]}, "
                         f"not {asked}")
    return got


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
    """The code the logic keeps for eight margins as read back (doc/registers.rst, section 6): the
    centre of the codes whose margin lies within one scan step of the largest, from the first to
    the last, rounded up; None when no code passes at k = 0. ValueError on a list that is not
    eight margins as read back."""
    tie = 2                                       # one scan step, trim LSBs

    def read_back(m):
        return m is None or (isinstance(m, (int, np.integer)) and not isinstance(m, bool)
                             and (m == AT_K0_FAILS or (0 <= m <= MARGIN_MAX and m % 2 == 0)))

    if not isinstance(margins, (list, tuple)) or len(margins) != CODES \
            or not all(read_back(m) for m in margins):
        raise ValueError(f"not {CODES} margins as read back: {margins!r}")

    passing = [m for m in margins if m is not None and m >= 0]
    if not passing:
        return None
    top = max(passing)
    tied = [c for c, m in enumerate(margins) if m is not None and m >= 0 and m + tie >= top]
    return (tied[0] + tied[-1] + 1) // 2


def better_openings(result):
    """Per code, the better path's model opening (V) and that path (1 odd; even on a tie)."""
    even, odd = result["openings_even_v"], result["openings_odd_v"]
    return [max(e, o) for e, o in zip(even, odd)], [int(o > e) for e, o in zip(even, odd)]


def trace(result):
    """Per code: the RTL's margin and its path, the model's opening at each path's phase and the
    better path's half-opening in LSB; the trained code, and the model's best code on the better
    path (ties to the smaller code) with the trained code's shortfall from it. A record without
    openings gives the RTL's columns alone."""
    if result["openings_even_v"] is None:
        rows = [{"code": c, "rtl_margin_lsb": result["margins"][c],
                 "rtl_margin_odd": result["margin_odd"][c]} for c in range(CODES)]
        return {"phase_ui": result["phase_ui"], "phase_even_ui": result["phase_even_ui"],
                "phase_odd_ui": result["phase_odd_ui"], "trained": result["cb"],
                "train_fail": result["train_fail"], "kept_odd": result["kept_odd"],
                "path_odd": result["path_odd"], "codes": rows}
    lsb = result["lsb_v"]
    better, path = better_openings(result)
    half = [o / 2 / lsb for o in better]
    best = max(range(CODES), key=lambda c: (half[c], -c))
    rows = [{"code": c, "rtl_margin_lsb": result["margins"][c],
             "rtl_margin_odd": result["margin_odd"][c],
             "model_opening_even_mv": 1e3 * result["openings_even_v"][c],
             "model_opening_odd_mv": 1e3 * result["openings_odd_v"][c],
             "model_better_odd": path[c],
             "model_half_opening_lsb": half[c]} for c in range(CODES)]
    return {"phase_ui": result["phase_ui"], "phase_even_ui": result["phase_even_ui"],
            "phase_odd_ui": result["phase_odd_ui"], "trained": result["cb"],
            "train_fail": result["train_fail"], "kept_odd": result["kept_odd"],
            "path_odd": result["path_odd"], "model_best": best,
            "shortfall_lsb": half[best] - half[result["cb"]], "codes": rows}


def plot_traces(traces, png, title):
    """The RTL's margin and the better path's model half-opening per code, one panel a trace."""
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
               color="C0", label="RTL margin, better path")
        ax.bar(codes + 0.2, [r["model_half_opening_lsb"] for r in tr["codes"]], 0.4,
               color="C1", label="model half-opening at 1e-12, better path")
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


def _bring_up(work, blocks_json, channel, phases_ui, seed, tc, centre_code=None,
              with_openings=True, centre_q=None):
    """One cocotb simulation of the lane's bring-up at each phase in turn (logic_cocotb.lane_sweep):
    the parsed record of each phase."""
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
    if centre_q is not None and centre_code is None:
        raise ValueError("centre_q belongs to centre_code's eye, and no centre_code is given")
    phases = list(phases_ui)
    if not phases or any(isinstance(p, bool) or not isinstance(p, (int, float, np.floating))
                         or not -1.0 <= p < 1.0 for p in phases):
        raise ValueError(f"phases must be one or more offsets in [-1, 1) UI, not {phases_ui!r}")
    phases = [float(p) for p in phases]
    records = work / "bringup_records.jsonl"
    records.unlink(missing_ok=True)
    config = {"blocks": str(blocks), "channel": channel, "phases_ui": phases, "seed": int(seed),
              "tc": None if tc is None else int(tc), "records": str(records),
              "centre_code": None if centre_code is None else int(centre_code),
              "centre_q": None if centre_q is None else int(centre_q),
              "openings": bool(with_openings)}
    tests, failed = simulate(work, r"\.lane_sweep$", config)
    if tests != 1 or failed:
        raise RuntimeError(f"bring-up: {failed} of {tests} cocotb tests failed; "
                           f"see {work / 'sim.log'}")
    return read_records(records, phases)


RESULT_KEYS = ("cb", "trim", "cal_fail", "train_fail", "margins", "path_odd", "cycles")


def run(work_dir, blocks_json, channel, phase_ui, seed, tc=None, centre_code=None,
        centre_q=None, with_openings=True):
    """Reset, offset trim in electrical idle, steady 0, training on a training burst, and the
    read-back, on the model of blocks_json (a path or a bench/blocks.py dict) with the samplers'
    offsets at 0. path_odd is the path that gave the kept code's margin, cycles the training's
    cycles after its pick. Writes bringup.json and training_trace.json in work_dir. centre_q,
    the fine eye centre of centre_code where the caller has found it on the same model, spares
    the simulation that search; with_openings False leaves the model's openings out of the
    trace."""
    start = cpu_s()
    work = Path(work_dir).resolve()
    got = _bring_up(work, blocks_json, channel, [phase_ui], seed, tc, centre_code,
                    with_openings, centre_q)[0]
    tr = trace(got)
    tr.update(channel=channel, seed=int(seed))
    (work / "training_trace.json").write_text(json.dumps(tr, indent=1) + "\n")
    result = {k: got[k] for k in RESULT_KEYS}
    result["cpu_s"] = cpu_s() - start
    (work / "bringup.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def sweep(work_dir, blocks_json, channel, phases_ui, seed, tc=None, centre_code=None,
          with_openings=True, centre_q=None):
    """The bring-up at each phase of phases_ui in one simulation: the trim once in electrical
    idle, then for each phase a new model lane at that phase (the RTL keeps its trims), CTLE at
    its reset code, steady 0, a training and the read-back. Returns one result a phase: its
    phase, the keys of run(), the path of each margin (margin_odd) and the path kept at the pick
    (kept_odd). Writes sweep.json and training_trace_NN.json (NN the phase's index) in work_dir.
    centre_code, the model's own code where the caller has it, spares the simulation its choice,
    and centre_q, its fine eye centre, that search; with_openings False leaves the model's
    openings out of the traces."""
    start = cpu_s()
    work = Path(work_dir).resolve()
    got = _bring_up(work, blocks_json, channel, phases_ui, seed, tc, centre_code, with_openings,
                    centre_q)
    out = []
    for k, r in enumerate(got):
        tr = trace(r)
        tr.update(channel=channel, seed=int(seed))
        (work / f"training_trace_{k:02d}.json").write_text(json.dumps(tr, indent=1) + "\n")
        out.append({"phase_ui": r["phase_ui"], **{key: r[key] for key in RESULT_KEYS},
                    "margin_odd": r["margin_odd"], "kept_odd": r["kept_odd"]})
    summary = {"channel": channel, "seed": int(seed), "cpu_s": cpu_s() - start, "phases": out}
    (work / "sweep.json").write_text(json.dumps(summary, indent=1) + "\n")
    return out


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: bringup.py WORK BLOCKS_JSON long|short PHASE_UI SEED")
    print(json.dumps(run(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]),
                         int(sys.argv[5])), indent=1))
