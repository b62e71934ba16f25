#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bench/model.py: model bench, statistical eyes and burst resume
# ------------------------------------------------------------------------------------------------
import json
import math
import os
import resource
import sys
import time
from pathlib import Path


# one core: numpy's BLAS would otherwise start a thread on every core
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

ROOT = Path(__file__).resolve().parent.parent
# this script's own folder would shadow the model package: the root goes in its place, and
# bench/ (for bench/blocks.py) after everything else
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "bench"))
from model import frontend, plots, rtl  # noqa: E402
from model.chain import ChannelModel  # noqa: E402
from model.frontend import RJ_S, FrontEnd  # noqa: E402
from model.link import UI  # noqa: E402

CHANNELS  = ("long", "short")
N_IDLE    = 48              # bench/lane.py's idle ahead of the delimiter: the time base of t_even
R6_OFFSET = 130e-12         # design-review R6: the picker's worst step from the eye centre
FLOOR     = 1e-300          # a rate above 0 but below this prints as this
SEED      = {"long": 7201, "short": 7202}   # bring-up noise seeds, one a channel

# Bring-up sweep: the link's phase at power-up is arbitrary, so the logic trains at phases over the
# whole UI, closer spaced on the side where the even samples near the crossings and both paths
# can match (doc/design_review.rst, Q6). Phase 0 (even samples at the eye centre) comes first and
# gives the code of the scan's figures.
SWEEP_PHASES_UI = (0.0, 0.125, 0.25, 0.3125, 0.375, 0.4375, 0.5,
                   -0.125, -0.25, -0.3125, -0.375, -0.4375)


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def rate(log_e):
    """A rate from its natural log: 0 only when it is 0 in the arithmetic."""
    if log_e == -math.inf:
        return 0.0
    return max(math.exp(log_e), FLOOR) if log_e > math.log(FLOOR) else FLOOR


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def blocks_at_corner(run):
    """The corner's block parameters: bench/blocks.py's measure(), or a given blocks.json."""
    if "--blocks" in sys.argv:
        i = sys.argv.index("--blocks")
        if i + 1 >= len(sys.argv):
            fail("--blocks needs a file")
        return frontend.load(sys.argv[i + 1])
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        fail(f"{err} is not set: run through `signoff sim signoff/ocapick.toml model`")
    try:
        import blocks
    except ImportError as err:
        fail(f"bench/blocks.py can't be imported: {err}")
    try:
        return blocks.measure(run, header, netlist, root=ROOT)
    except Exception as err:            # a failed block run of any kind fails the bench
        fail(f"block measurements: {type(err).__name__}: {err}")


def channel_figures(fe, ch, word, run, tc):
    """The channel at the CTLE code that the logic's training finds on the model with the even
    samples at the eye centre, beside the model's own choice, and the first-bit mean at the code
    it trains at each phase of the sweep (bring-up: trim, then a training at each phase)."""
    import bringup
    cm = ChannelModel(fe, ch, tc=tc)
    code_model, table = cm.choose_code()
    q_ref = cm.eye(code_model).centre(fine=True)         # the sweep's phase 0 (model/bitlane.py)
    cpu0 = cpu_s()
    try:
        sweep = bringup.sweep(run / f"sweep_{ch}", run / "blocks.json", ch, SWEEP_PHASES_UI,
                              SEED[ch], tc=tc, centre_code=code_model, with_openings=False,
                              centre_q=q_ref)
    except Exception as err:            # a bring-up that can't run fails the bench
        fail(f"{ch}: bring-up sweep: {type(err).__name__}: {err}")
    if [r["phase_ui"] for r in sweep] != list(SWEEP_PHASES_UI):
        fail(f"{ch}: the sweep returned phases {[r['phase_ui'] for r in sweep]}")
    sweep_cpu = cpu_s() - cpu0
    got = sweep[0]
    code = got["cb"]

    scans = {}

    def scan_at(c):
        if c not in scans:
            scans[c] = cm.burst(word, n_idle=N_IDLE, code=c)[1]
        return scans[c]

    by_phase = [{"phase_ui": r["phase_ui"], "cb": r["cb"], "kept_odd": r["kept_odd"],
                 "path_odd": r["path_odd"],
                 "train_fail": r["train_fail"], "cal_fail": r["cal_fail"],
                 "first_bit_error_mean": float(scan_at(r["cb"]).first_bit.mean())}
                for r in sweep]
    worst = max(by_phase, key=lambda r: r["first_bit_error_mean"])
    eye = cm.eye(code)
    scan = scan_at(code)
    summ = scan.summary()
    sigma, fe_out = fe.noise(code)
    opening = min(eye.pd_open_v(R6_OFFSET), eye.pd_open_v(-R6_OFFSET))
    lb_min = scan.log_better.max()
    fig = {
        "code": code,
        "code_model": code_model,
        "train_fail": got["train_fail"],
        "cal_fail": got["cal_fail"],
        "first_bit_phases_worst": worst["first_bit_error_mean"],
        "first_bit_phases_worst_phase_ui": worst["phase_ui"],
        "first_bit_phases_worst_code": worst["cb"],
        "sweep_phases": len(by_phase),
        "sweep_cpu_s": sweep_cpu,
        "sweep_code_min": min(r["cb"] for r in by_phase),
        "sweep_code_max": max(r["cb"] for r in by_phase),
        "sweep_train_fails": sum(bool(r["train_fail"] or r["cal_fail"]) for r in by_phase),
        "eye_width_ui": eye.width_ui(),
        "eye_height_mv": 1e3 * eye.height_v(),
        "open_130ps_mv": 1e3 * opening,
        "worst_step_ber": rate(float(lb_min)),
        "first_bit_error_mean": summ["first_bit_error_mean"],
        "first_bit_error_worst": summ["first_bit_error_worst"],
        "kept_worst_ber": rate(float(scan.log_kept.max())),
        "no_match_worst": summ["no_match_worst"],
        "hardest_step": summ["hardest_step"],
        "hardest_margin_mv": 1e3 * summ["hardest_margin_v"],
        "hardest_margin_bit": summ["hardest_margin_bit"],
        "hardest_path": summ["hardest_path"],
        "hardest_t_even_ns": 1e9 * summ["hardest_t_even_s"],
        "worst_step": summ["worst_step"],
        "kept_worst_step": summ["kept_worst_step"],
        "first_bit_worst_step": summ["first_bit_worst_step"],
        "noise_used_mv": 1e3 * sigma,
        "noise_fe_out_mv": 1e3 * fe_out,
        "noise_fe_in_mv": 1e3 * float(fe.noise_in[code]),
    }
    detail = {
        "code_table": {str(c): {"height_mv": 1e3 * h, "log10_ber_centre": lb / math.log(10)}
                       for c, (h, lb) in table.items()},
        "summary": summ,
        "steps": scan.table(),
        "eye_centre_after_tx_boundary_ps": eye.centre() * UI / 512 * 1e12,
        "sweep": by_phase,
    }
    return fig, detail, eye.bathtub()


def main():
    t_wall = time.time()
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    run.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        blocks = blocks_at_corner(run)
        fe = FrontEnd(blocks)
        word = rtl.delimiter()
    except ValueError as err:
        fail(str(err))
    (run / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")

    figures, details, tubs = {}, {}, {}
    for ch in CHANNELS:
        try:
            fig, detail, tub = channel_figures(fe, ch, word, run, int(blocks["term"]["best_code"]))
        except ValueError as err:
            fail(f"{ch}: {err}")
        figures.update({f"{ch}_{k}": v for k, v in fig.items()})
        details[ch] = detail
        tubs[f"{ch}, code {fig['code']}"] = tub
    figures["noise_used_mv"] = max(figures[f"{ch}_noise_used_mv"] for ch in CHANNELS)
    figures["noise_fe_out_mv"] = max(figures[f"{ch}_noise_fe_out_mv"] for ch in CHANNELS)
    figures["noise_fe_in_mv"] = max(figures[f"{ch}_noise_fe_in_mv"] for ch in CHANNELS)
    figures["sweep_train_fails"] = sum(figures[f"{ch}_sweep_train_fails"] for ch in CHANNELS)
    figures["rj_ps"] = RJ_S * 1e12
    figures["delimiter"] = word

    # scan tables and plots
    rates = (f"estimates with sigma_n = max(1 mV, the front end's own) at each channel's code and "
             f"{RJ_S * 1e12:g} ps rms RJ; residual threshold offset half an LSB")
    (run / "burst_scan.json").write_text(json.dumps(
        {"corner": corner, "delimiter": f"0x{word:04X}", "rates": rates, "channels": details},
        indent=1) + "\n")
    title = (f"model bench at {corner}: burst resume, delimiter 0x{word:04X}; model estimates "
             f"(noise {figures['noise_used_mv']:.2f} mV, RJ {RJ_S * 1e12:g} ps)")
    plots.burst_scan({ch: details[ch]["steps"] for ch in CHANNELS}, run / "burst_scan.png", title)
    plots.bathtub(tubs, run / "bathtub.png",
                  f"model bench at {corner}: bathtub at the chosen codes (model estimate)")

    for k, v in figures.items():
        if isinstance(v, float) and not math.isfinite(v):
            fail(f"{k} is not finite")
    figures["cpu_s"] = cpu_s()
    figures["wall_s"] = time.time() - t_wall
    (run / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
