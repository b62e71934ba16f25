#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tests/cases/model_blocks_synthetic.py: synthetic block parameters for the model's tests
# ------------------------------------------------------------------------------------------------
# A hand-made stand-in for bench/blocks.py's dict: two pole-zero CTLE stages per code, a tanh DC
# curve, a Gaussian-like aperture. Its numbers are round guesses near the first lane's figures.
import json
from pathlib import Path

import numpy as np

OUT = Path(__file__).with_suffix(".json")

# per-stage zero for codes 0..7 (Hz); pole pair and DC gain shared
F_ZERO    = [20e9, 3e9, 1.8e9, 1.25e9, 0.9e9, 0.65e9, 0.45e9, 0.3e9]
DEGEN     = 3.5             # pole / zero of the degeneration (1 + gm R_S / 2)
F_OUT     = 5e9             # output pole of a stage with its load
DC_GAIN   = 10 ** (-10.8 / 40)
V_SAT     = 0.45            # V, differential output where the DC curve saturates


def stage(f, code):
    s = 1j * f
    fz = F_ZERO[code]
    return DC_GAIN * (1 + s / fz) / ((1 + s / (DEGEN * fz)) * (1 + s / F_OUT))


def make():
    f = np.geomspace(1e6, 40e9, 161)
    h = {str(c): stage(f, c) ** 2 * np.exp(-2j * np.pi * f * 25e-12) for c in range(8)}
    vid = np.linspace(-0.8, 0.8, 81)
    gain = DC_GAIN ** 2
    out_rms = [0.70e-3, 0.80e-3, 0.90e-3, 1.00e-3, 1.10e-3, 1.20e-3, 1.35e-3, 1.50e-3]
    i1g = int(np.argmin(abs(f - 1e9)))
    return {
        "generator": "tests/cases/model_blocks_synthetic.py",
        "corner": "tt", "process": "tt", "vdd": 1.2, "temp": 27,
        "term": {"rdiff_ohm": [92.0, 95.0, 97.5, 100.5, 103.0, 106.0, 108.5, 111.0],
                 "best_code": 3},
        "ctle": {
            "freq_hz": f.tolist(),
            "h_re": {c: v.real.tolist() for c, v in h.items()},
            "h_im": {c: v.imag.tolist() for c, v in h.items()},
            "dc_vid_v": vid.tolist(),
            "dc_vod_v": (V_SAT * np.tanh(gain * vid / V_SAT)).tolist(),
            "dc_vid_07_v": vid.tolist(),
            "dc_vod_07_v": (0.97 * V_SAT * np.tanh(gain * vid / (0.97 * V_SAT))).tolist(),
            "dc_tail_vds_min_v": 0.17, "idd_a": 3.1e-3,
        },
        "noise": {
            "out_rms_v": {str(c): out_rms[c] for c in range(8)},
            "in_rms_v": {str(c): out_rms[c] / abs(h[str(c)][i1g]) for c in range(8)},
        },
        "sampler": {
            "clk_delay_s": 85e-12,
            "aperture_s": {"10": 6e-12, "50": 17e-12, "90": 29e-12},
            "clk_to_q_s": {"1e-3": 400e-12, "1e-2": 300e-12},
            "tau_regen_s": 43e-12, "lsb_v": 2.9e-3, "thr0_v": 0.0,
        },
    }


if __name__ == "__main__":
    OUT.write_text(json.dumps(make(), indent=1) + "\n")
    print(f"wrote {OUT}")
