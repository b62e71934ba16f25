# ------------------------------------------------------------------------------------------------
# tests/test_model_inputs.py: block parameters, RTL constants and waveforms in, or a failure
# ------------------------------------------------------------------------------------------------
import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, rtl  # noqa: E402
from model.frontend import FrontEnd, load  # noqa: E402
from model.link import UI  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = load(CASES / "model_blocks_synthetic.json")


def broken(path, value):
    b = copy.deepcopy(GOOD)
    node = b
    keys = path.split(".")
    for k in keys[:-1]:
        node = node[k]
    if value is KeyError:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value
    return b


def test_good_blocks_read():
    fe = FrontEnd(GOOD)
    assert fe.best_tc == 3 and fe.rdiff.size == 8
    assert fe.g0 == pytest.approx(10 ** (-10.8 / 20), rel=1e-3)
    assert fe.noise(0) == (1e-3, pytest.approx(0.7e-3))      # the floor where the front end is lower
    assert fe.noise(7)[0] == pytest.approx(1.5e-3)            # the front end where it is higher
    assert fe.threshold(0x40 | 10) == pytest.approx(-10 * fe.lsb)
    assert fe.threshold(10, 1e-3) == pytest.approx(10 * fe.lsb + 1e-3)


@pytest.mark.parametrize("path, value", [
    ("term.rdiff_ohm", KeyError), ("term.rdiff_ohm", [100.0] * 7), ("term.best_code", 9),
    ("ctle.h_re.3", KeyError), ("ctle.h_im.5", "garbled"), ("ctle.freq_hz", [1e6, 1e9]),
    ("ctle.dc_vod_v", [0.0] * 81), ("noise.out_rms_v.2", float("nan")), ("sampler", KeyError),
    ("sampler.aperture_s.90", 1e-12), ("sampler.tau_regen_s", 0.0), ("corner", KeyError),
])
def test_missing_or_garbled_blocks_fail(path, value):
    with pytest.raises(ValueError):
        FrontEnd(broken(path, value))


def test_blocks_file_missing_or_not_json(tmp_path):
    with pytest.raises(ValueError):
        load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{corner: tt")
    with pytest.raises(ValueError):
        load(bad)


def test_model_bench_fails_on_garbled_blocks(tmp_path):
    bad = tmp_path / "blocks.json"
    bad.write_text(json.dumps(broken("ctle.h_re.3", KeyError)))
    r = subprocess.run([sys.executable, str(ROOT / "bench/model.py"), "--blocks", str(bad)],
                       env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert r.returncode != 0 and "ctle.h_re.3" in r.stderr


def test_rtl_constants_read():
    assert rtl.delimiter(CASES / "model_pkg_ok.sv") == 0x3B6D
    even, odd = rtl.capture_map(CASES / "model_pkg_ok.sv")
    assert even == [8, 0, 9, 1, 10, 2, 11, 3] and odd == [12, 4, 13, 5, 14, 6, 15, 7]
    assert 0 <= rtl.delimiter() < 1 << 16 and rtl.delimiter() & 1


def test_rtl_constants_garbled_fail(tmp_path):
    with pytest.raises(ValueError):
        rtl.delimiter(CASES / "model_pkg_garbled.sv")
    with pytest.raises(ValueError):
        rtl.capture_map(CASES / "model_pkg_garbled.sv")
    with pytest.raises(ValueError):
        rtl.delimiter(tmp_path / "none.sv")


def test_flight_delay_finds_a_known_delay():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    t = np.arange(0, 13e-9, 1e-12)
    for delay in (1.234e-9, 2.5e-9):
        k = np.floor((t - delay) / UI).astype(int)
        v = np.where((k >= 0) & (k < len(bits)), 2 * np.take(bits, np.clip(k, 0, 19)) - 1, -1) * 0.1
        assert measure.flight_delay(t, v, bits, d_max=3e-9) == pytest.approx(delay, abs=1.01e-12)


def test_flight_delay_garbled_fails():
    with pytest.raises(ValueError):
        measure.flight_delay(None, [0.0, 1.0], [0, 1])
    with pytest.raises(ValueError):
        measure.flight_delay([0.0, 1.0], [0.0], [0, 1])
    with pytest.raises(ValueError):
        measure.flight_delay([0.0, 1.0], [0.0, 1.0], [0, 2])


def test_flight_delay_agrees_with_the_lane_loop():
    # bench/lane.py's loop over delays, on an uneven time grid like a transient's
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 30).tolist()
    t = np.sort(rng.uniform(0, 18e-9, 4000))
    nrz = np.array(bits) * 2.0 - 1
    k = np.floor((t - 1.7e-9) / UI).astype(int)
    v = np.where((k >= 0) & (k < 30), nrz[np.clip(k, 0, 29)], -1.0) + rng.normal(0, 0.3, t.size)
    best, best_d = -np.inf, None
    for d in np.arange(0, 3e-9, 1e-12):
        kk = np.floor((t - d) / UI).astype(int)
        ok = (kk >= 0) & (kk < len(bits))
        c = np.dot(v[ok], nrz[kk[ok]])
        if c > best:
            best, best_d = c, d
    assert measure.flight_delay(t, v, bits, d_max=3e-9) == pytest.approx(best_d, abs=1e-15)
