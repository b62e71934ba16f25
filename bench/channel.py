#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# channel.py: the written ngspice channels against the scikit-rf model
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import channel as ch  # noqa: E402

OUT = ROOT / "build" / "channel"
RUN = Path(os.environ.get("SIGNOFF_DIR", OUT))
# the committed plot is written by a run by hand; under signoff the plot stays in the run folder
PLOT = RUN / "channel_loss.png" if "SIGNOFF_DIR" in os.environ else ROOT / "doc" / "plots" / "channel_loss.png"
T0 = 0.5e-9                  # s, the TX pulse starts here
DT = 1e-12                   # s, compare grid
T_STEP = 2e-12               # s, the transient's largest step (a 50 ps edge in 25 steps)
PULSE_WINDOW = {"long": 20e-9, "short": 10e-9}

# TX pulse, 200 fF pads and 50 ohm ends, as in the model. The ac run sets the pads to 1 aF and
# drives each leg with 1 V of EMF (2 V differential) from 50 ohm into 50 ohm. A leg's S21 in 50 ohm
# is 2 V(out) / V(EMF), and the legs are identical and uncoupled, so v(outp) - v(outn) = 2 v(outp)
# is the line's own |S21| and spice_loss its loss in dB.
DECK = """* Channel pulse and loss bench for chan_{name} (written by bench/channel.py)
.include {subckt}
* TX: +-0.8 V EMF per leg from 50 ohm: 0.8 V differential on a matched 100 ohm load
Vp sp 0 DC 0 AC 1 PULSE(0 0.8 {t0} {edge} {edge} {flat} 1)
Vn sn 0 DC 0 AC -1 PULSE(0 -0.8 {t0} {edge} {edge} {flat} 1)
Rsp sp inp 50
Rsn sn inn 50
Ctp inp 0 {cpad}
Ctn inn 0 {cpad}
Xch inp inn outp outn chan_{name}
Crp outp 0 {cpad}
Crn outn 0 {cpad}
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {dt} {tstop} 0 {dt}
wrdata {wave} v(outp)-v(outn)
alter Ctp capacitance=1e-18
alter Ctn capacitance=1e-18
alter Crp capacitance=1e-18
alter Crn capacitance=1e-18
ac lin 1 1e9 1e9
let spice_loss = -db(v(outp)-v(outn))
print spice_loss
.endc
.end
"""


def read_loss(log):
    """The ac run's spice_loss (dB) from an ngspice log; RuntimeError if absent or not finite."""
    m = re.search(r"^spice_loss\s*=\s*(\S+)", log, re.M)
    try:
        loss = float(m.group(1)) if m else float("nan")
    except ValueError:
        loss = float("nan")
    if not np.isfinite(loss):
        raise RuntimeError("the ac run printed no finite spice_loss")
    return loss


def read_wave(path):
    """(t, v) of the transient's differential output; RuntimeError if missing or unusable."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise RuntimeError(f"{path}: {err}") from None
    if data.shape[0] < 100 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise RuntimeError(f"{path}: the transient gave no usable waveform")
    return data[:, 0], data[:, 1]


def simulate(name, subckt, run, tstop):
    """The pulse and loss deck on chan_<name> in `subckt`, in folder `run`: (t, v, loss_db)."""
    wave = run / f"chan_{name}_pulse.txt"
    deck = run / f"chan_{name}_pulse.sp"
    deck.write_text(DECK.format(name=name, subckt=subckt, t0=T0, edge=ch.EDGE,
                                flat=ch.UI - ch.EDGE, cpad=ch.C_PAD, dt=T_STEP, tstop=tstop, wave=wave))
    if wave.exists():
        wave.unlink()
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True)
    log = res.stdout + res.stderr
    (run / f"chan_{name}_pulse.log").write_text(log)
    if res.returncode != 0:
        raise RuntimeError(f"ngspice on chan_{name} failed (rc {res.returncode}); see "
                           f"{run / f'chan_{name}_pulse.log'}")
    try:
        loss = read_loss(log)
        t, v = read_wave(wave)
    except RuntimeError as err:
        raise RuntimeError(f"chan_{name}: {err}") from None
    return t, v, loss


def run_channel(name):
    """Write and simulate one channel; return its figures (dict) or raise RuntimeError."""
    subckt = ch.write_spice(name, OUT / f"chan_{name}.spice", generator="bench/channel.py")
    tstop = PULSE_WINDOW[name]
    t_sp, v_sp, spice_loss = simulate(name, subckt, RUN, tstop)

    t_m, v_m = ch.pulse_response(name, t0=T0, dt=DT)
    keep = t_m <= tstop
    t_m, v_m = t_m[keep], v_m[keep]
    v_si = np.interp(t_m, t_sp, v_sp)
    peak = np.max(np.abs(v_m))
    centre = T0 + ch.EDGE / 2 + ch.UI / 2
    i_pk = int(np.argmax(v_sp))
    segments, elements = ch.ladder_elements(name)
    return {
        "spice_loss_db": spice_loss,                                      # line alone, ngspice
        "model_loss_db": ch.loss_db(ch.channel(name)),                    # line alone, model
        "model_link_loss_db": ch.loss_db(ch.link(name)),                  # with both pads, model
        "pulse_err_pct": 100 * float(np.max(np.abs(v_si - v_m))) / peak,  # of the model's peak
        "delay_ns": (t_sp[i_pk] - centre) * 1e9,                          # peak less TX pulse centre
        "flight_ns": ch.line(name).flight * 1e9,                          # lossless, model
        "pulse_peak_mv": 1e3 * float(v_sp[i_pk]),                         # at the pad, ngspice
        "model_peak_mv": 1e3 * float(np.max(v_m)),
        "segments": segments,                                             # per leg
        "elements": elements,
    }


def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    freq = ch.frequency(f_stop=5e9)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, colour in (("short", "tab:blue"), ("long", "tab:red")):
        s21 = 20 * np.log10(np.abs(ch.channel(name, freq).s[:, 1, 0]))
        link = 20 * np.log10(np.abs(ch.link(name, freq).s[:, 1, 0]))
        ax.plot(freq.f / 1e9, s21, color=colour, label=f"{name}: line")
        ax.plot(freq.f / 1e9, link, color=colour, ls="--", label=f"{name}: with 200 fF pads")
    ax.axvline(1.0, color="grey", lw=0.5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| in 50 ohm per leg (dB)")
    ax.set_title("Ocapick channels (model)", fontsize=10)
    ax.set_xlim(0, 5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    RUN.mkdir(parents=True, exist_ok=True)
    failed = False
    for name in ("long", "short"):
        try:
            fig = run_channel(name)
        except RuntimeError as err:
            print(f"# {err}", file=sys.stderr)
            failed = True
            continue
        for key, val in fig.items():
            print(f"{name}_{key} = {val:.6g}")
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    plot_loss(PLOT)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
