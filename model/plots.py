# ------------------------------------------------------------------------------------------------
# model/plots.py: small PNGs of the burst scan and the bathtub
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FLOOR = -40                 # log10 axis floor: lower rates are drawn on it


def burst_scan(tables, path, title):
    """Per step and channel: the kept path, the better and the kept path's BER, the first-bit
    error. tables: {channel: BurstScan.table()}."""
    fig, axes = plt.subplots(2, 1, figsize=(5.6, 4.2), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": [3, 1]})
    for i, (ch, tb) in enumerate(tables.items()):
        s = np.array(tb["step"])
        col = f"C{i}"
        clip = lambda x: np.maximum(np.array(x), FLOOR)
        axes[0].plot(s, clip(tb["kept_ber_log10"]), color=col, lw=1.2, label=f"{ch}: kept path")
        axes[0].plot(s, clip(tb["better_ber_log10"]), color=col, lw=0.8, ls=":",
                     label=f"{ch}: better path")
        with np.errstate(divide="ignore"):
            fb = np.log10(np.maximum(np.array(tb["first_bit_error"]), 10.0 ** FLOOR))
        axes[0].plot(s, fb, color=col, lw=0.8, ls="--", label=f"{ch}: first bit")
        axes[1].step(s, np.array(tb["kept_path"]) + 0.04 * i, where="mid", color=col, lw=1)
    axes[0].axhline(-12, color="k", lw=0.5)
    axes[0].set_ylabel("log10 error rate")
    axes[0].set_ylim(FLOOR - 1, 1)
    axes[0].legend(fontsize=6, ncol=2, loc="lower left")
    axes[0].grid(alpha=0.3)
    axes[1].set_yticks([0, 1], ["even", "odd"])
    axes[1].set_ylabel("kept")
    axes[1].set_xlabel("step (1/128 UI; step 0: even samples at the eye centre)")
    axes[0].set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(Path(path))
    plt.close(fig)


def bathtub(curves, path, title):
    """log10 BER against the offset from the eye centre. curves: {label: (offset_ui, log10)}."""
    fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for label, (x, y) in curves.items():
        ax.plot(x, np.maximum(np.asarray(y), FLOOR), lw=1, label=label)
    ax.axhline(-12, color="k", lw=0.5)
    ax.set_ylim(FLOOR - 1, 1)
    ax.set_xlabel("sampling instant from the eye centre (UI)")
    ax.set_ylabel("log10 BER")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    ax.set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(Path(path))
    plt.close(fig)
