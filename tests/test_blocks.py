# --------------------------------------------------------------------------------------------------
# test_blocks.py: tests of the block measurements' pure parts
# --------------------------------------------------------------------------------------------------
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import blocks  # noqa: E402
from blocks import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ==================================================================================================
# ngspice output
# ==================================================================================================

def test_parse_values_reads_echoed_lines_only():
    lines = (CASES / "blocks_echo_ok.txt").read_text().splitlines(keepends=True)
    v = blocks.parse_values(lines, ["rd", "idd"])
    assert v == {"rd": pytest.approx(101.383), "idd": pytest.approx(3.85088e-3)}


@pytest.mark.parametrize("lines", [
    ["@@ rd 1.0e2\n", "@@ rd 1.1e2\n"],          # printed twice
    ["@@ rd\n"],                                 # no value
    ["@@ rd 1.0e2 ohm\n"],                       # extra field
    ["@@ rd abc\n"],                             # not a number
    ["@@ rd nan\n"],                             # not finite
    ["@@ idd 1e-3\n"],                           # rd missing
    [],                                          # nothing at all
])
def test_parse_values_garbled_or_missing(lines):
    with pytest.raises(MeasureError):
        blocks.parse_values(lines, ["rd"])


def test_read_table():
    f, c = blocks.read_table(CASES / "blocks_wrdata_ok.txt", ["hr", "hi"])
    assert f.tolist() == [1e6, 1e7, 1e8, 1e9]
    assert c["hr"][3] == pytest.approx(0.25259746)
    assert c["hi"][0] == pytest.approx(6.480144e-5)


@pytest.mark.parametrize("name,columns", [
    ("blocks_wrdata_garbled.txt", ["hr", "hi"]),    # nan and a short row
    ("blocks_wrdata_ok.txt", ["hi", "hr"]),         # columns swapped
    ("blocks_wrdata_ok.txt", ["hr"]),               # a column too many
    ("blocks_missing.txt", ["hr", "hi"]),           # never written
])
def test_read_table_garbled_or_missing(name, columns):
    with pytest.raises(MeasureError):
        blocks.read_table(CASES / name, columns)


def test_read_table_header_only(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text(" frequency  hr  hi\n")
    with pytest.raises(MeasureError):
        blocks.read_table(p, ["hr", "hi"])


# ==================================================================================================
# Bisection
# ==================================================================================================

def test_bisect_finds_switch_point():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.3

    lo, hi = blocks.bisect(decide, 0.0, 1.0, 10)
    assert len(calls) == 10
    assert lo < 0.3 < hi
    assert hi - lo == pytest.approx(1 / 1024)


def test_bisect_direction():
    # the decision is True on the hi side; a decider of the other sense never brackets
    lo, hi = blocks.bisect(lambda x: x > -0.7, -1.0, 0.0, 8)
    assert lo < -0.7 < hi
    with pytest.raises(MeasureError):
        blocks.bisect(lambda x: x < -0.7, -1.0, 0.0, 8)


@pytest.mark.parametrize("point", [-0.5, 1.5])
def test_bisect_switch_outside_range(point):
    with pytest.raises(MeasureError):
        blocks.bisect(lambda x: x > point, 0.0, 1.0, 8)


@pytest.mark.parametrize("lo,hi,steps", [(1.0, 0.0, 5), (0.0, 1.0, 0), (0.0, 0.0, 5)])
def test_bisect_bad_arguments(lo, hi, steps):
    with pytest.raises(ValueError):
        blocks.bisect(lambda x: x > 0.5, lo, hi, steps)


# ==================================================================================================
# Crossings
# ==================================================================================================

def test_crossing_edges_and_after():
    t = np.arange(0, 10.0)
    v = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 2], float)
    assert blocks.crossing(t, v, 0.5, True) == pytest.approx(1.5)
    assert blocks.crossing(t, v, 1.5, False) == pytest.approx(5.5)
    assert blocks.crossing(t, v, 1.5, True, after=3.0) == pytest.approx(8.75)


def test_crossing_none():
    t = np.arange(0, 4.0)
    with pytest.raises(MeasureError):
        blocks.crossing(t, np.array([0, 1, 2, 3.0]), 1.5, False)
    with pytest.raises(MeasureError):
        blocks.crossing(t, np.array([0, 1, 2, 3.0]), 1.5, True, after=2.5)
    with pytest.raises(MeasureError):
        blocks.crossing(t, np.array([0, 1, 2.0]), 1.5, True)


# ==================================================================================================
# Noise integration
# ==================================================================================================

def log_grid(per_dec=10):
    return 1e6 * 10 ** (np.arange(0, 4 * per_dec + 1) / per_dec)     # 1 MHz to 10 GHz


def test_noise_white():
    f = log_grid()
    rms = blocks.integrate_noise(f, np.full(f.size, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e10 - 1e6), rel=0.01)
    assert blocks.integrate_noise(f, np.full(f.size, 20e-9)) == pytest.approx(2 * rms)


def test_noise_flicker_is_exact():
    # S^2 = K / f: the integral is K ln(f2 / f1), exact for the rule on S^2 f over ln f
    f = log_grid()
    k = 1e-12
    rms = blocks.integrate_noise(f, np.sqrt(k / f))
    assert rms == pytest.approx(math.sqrt(k * math.log(1e4)), rel=1e-9)


def test_noise_band_edge():
    # a density confined to the upper half of the band counts only there
    f = log_grid(20)
    s = np.where(f >= 1e9, 10e-9, 0.0)
    rms = blocks.integrate_noise(f, s)
    assert 10e-9 * math.sqrt(9e9) < rms < 10e-9 * math.sqrt(9.5e9)


@pytest.mark.parametrize("f,s", [
    ([1e6, 1e7, 1e8], [1e-9, -1e-9, 1e-9]),        # negative density
    ([1e6, 1e7, 1e8], [1e-9, math.nan, 1e-9]),     # nan
    ([1e6, 1e8, 1e7], [1e-9, 1e-9, 1e-9]),         # grid not rising
    ([0.0, 1e7, 1e8], [1e-9, 1e-9, 1e-9]),         # zero frequency
    ([1e6, 1e7], [1e-9, 1e-9, 1e-9]),              # lengths differ
    ([1e6], [1e-9]),                               # a single point
])
def test_noise_garbled(f, s):
    with pytest.raises(MeasureError):
        blocks.integrate_noise(f, s)


# ==================================================================================================
# Termination code, DC grid, trim bits
# ==================================================================================================

def test_best_code_both_orders():
    r = [86.0, 90.0, 94.0, 97.0, 104.0, 108.0, 112.0, 116.0]
    assert blocks.best_code(r) == 3
    assert blocks.best_code(r[::-1]) == 4
    assert blocks.best_code([120.0, 118.0, 99.0, 110.0, 101.5, 90.0, 80.0, 70.0]) == 2


def test_best_code_tie_goes_low():
    assert blocks.best_code([90.0, 95.0, 98.0, 102.0, 106.0, 110.0, 114.0, 118.0]) == 2


@pytest.mark.parametrize("r", [
    [100.0] * 7,                                      # a code missing
    [100.0] * 7 + [math.nan],
    [100.0] * 7 + [-5.0],
])
def test_best_code_garbled(r):
    with pytest.raises(MeasureError):
        blocks.best_code(r)


def test_on_grid():
    x = np.linspace(-0.62, 0.63, 126)
    y = 0.3 * x
    g = blocks.on_grid(x, y, blocks.DC_GRID)
    assert g == pytest.approx(0.3 * blocks.DC_GRID)
    assert len(g) == 241 and blocks.DC_GRID[0] == -0.6 and blocks.DC_GRID[-1] == 0.6


@pytest.mark.parametrize("x", [np.linspace(-0.59, 0.63, 50),     # short of -0.6
                               np.linspace(0.63, -0.63, 50)])    # falling
def test_on_grid_bad_sweep(x):
    with pytest.raises(MeasureError):
        blocks.on_grid(x, x, blocks.DC_GRID)


def test_trim_bits():
    assert blocks.trim_bits(16) == [0, 0, 0, 0, 1, 0, 0]
    assert blocks.trim_bits(-16) == [0, 0, 0, 0, 1, 0, 1]
    assert blocks.trim_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert blocks.trim_bits(0) == [0] * 7
    for bad in (64, -64, 1.0, "3"):
        with pytest.raises(ValueError):
            blocks.trim_bits(bad)


# ==================================================================================================
# Corner and figures
# ==================================================================================================

def test_corner_info_from_header(tmp_path, monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    h = tmp_path / "header.spice"
    h.write_text("* slow\n.temp 125\n.param vdd=1.14\n")
    info = blocks.corner_info(h)
    assert info["vdd"] == 1.14 and info["temp"] == 125.0
    monkeypatch.setenv("SIGNOFF_VDD", "1.26")
    with pytest.raises(MeasureError):
        blocks.corner_info(h)                         # environment and header disagree
    h.write_text("* nokit\n")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError):
        blocks.corner_info(h)


def test_figures_from_a_result():
    f = list(blocks.AC_START * 10 ** (np.arange(93) / 20))
    h1 = 10 ** (-6 / 20)
    result = {"ctle": {"freq_hz": f,
                       "h_re": {str(c): [0.1] * 60 + [h1] + [0.1] * 32 for c in range(8)},
                       "h_im": {str(c): [0.0] * 93 for c in range(8)},
                       "idd_a": 3e-3, "out_cm_v": 0.8, "dc_tail_vds_min_07_v": [0.3, 0.2, 0.25]},
              "term": {"best_code": 5, "rdiff_best_ohm": 99.0}}
    fig = blocks.figures(result)
    assert fig["ctle_code_count"] == 8
    assert fig["ctle_gain_1ghz_db_c7"] == pytest.approx(-6.0)
    assert fig["ctle_gain_1mhz_db_c0"] == pytest.approx(-20.0)
    assert fig["ctle_tail_vds_min_07_v"] == 0.2
    assert fig["term_best_code"] == 5


def test_measure_rejects_unknown_parts(tmp_path):
    with pytest.raises(ValueError):
        blocks.measure(tmp_path, tmp_path / "h", tmp_path / "n", parts={"ctle", "nokit"})
    with pytest.raises(ValueError):
        blocks.measure(tmp_path, tmp_path / "h", tmp_path / "n", parts=set())


def test_measure_missing_header(tmp_path):
    with pytest.raises(MeasureError):
        blocks.measure(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", parts={"term"})


# ==================================================================================================
# ngspice pipe (a kit-free deck)
# ==================================================================================================

def divider(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return blocks.Spice(tmp_path / "pipe", (CASES / "blocks_divider.sp").read_text(),
                        dict(os.environ), CASES / "blocks_spiceinit")


def test_spice_pipe_values_and_alter(tmp_path):
    spice = divider(tmp_path)
    v = spice.run(["op", "let vb = v(b)", 'echo "@@ vb $&vb"', "destroy all"], ["vb"])
    assert v["vb"] == pytest.approx(0.25)
    v = spice.run(["alter r2 = 3k", "op", "let vb = v(b)", 'echo "@@ vb $&vb"', "destroy all"], ["vb"])
    assert v["vb"] == pytest.approx(0.5)
    spice.run(["dc v1 0 1 0.5", "let vb = v(b)", "wrdata sweep.txt vb", "destroy all"])
    x, c = blocks.read_table(spice.folder / "sweep.txt", ["vb"])
    assert x.tolist() == [0.0, 0.5, 1.0] and c["vb"] == pytest.approx([0.0, 0.25, 0.5])
    assert spice.close() == 0
    assert (spice.folder / ".spiceinit").is_file() and (spice.folder / "ngspice.log").is_file()


def test_spice_pipe_error_fails(tmp_path):
    spice = divider(tmp_path)
    with pytest.raises(MeasureError):
        spice.run(["op", "let vb = v(nonode)", 'echo "@@ vb $&vb"'], ["vb"])


def test_spice_pipe_stopped_fails(tmp_path):
    spice = divider(tmp_path)
    with pytest.raises(MeasureError):
        spice.run(["quit"])


def test_spice_faults_recovered_singular_matrix():
    log = ["Warning: singular matrix:  check node n.xctle.xbias.xrb2.nr1#i1",
           "Warning: Dynamic gmin stepping failed",
           "Note: Starting true gmin stepping",
           "Note: True gmin stepping completed"]
    assert blocks.spice_faults(log) == []


def test_spice_faults_unrecovered_singular_matrix():
    log = ["Warning: singular matrix:  check node xctle.l1n", "doAnalyses: iteration limit reached"]
    assert blocks.spice_faults(log) == log
    assert blocks.spice_faults(["Error: no such vector v(x)"]) == ["Error: no such vector v(x)"]


def test_spice_faults_two_singular_steps_then_recovered():
    log = ["Warning: singular matrix:  check node n.xctle.xbias.xrb2.nr1#i1", "",
           "OSDI(debug) n.xctle.xs1.xr2p.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
           "OSDI(debug) n.xctle.xs1.xr1p.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax",
           "Warning: singular matrix:  check node n.xctle.xbias.xrb2.nr1#i1", "",
           "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
           "No. of Data Rows : 265"]
    assert blocks.spice_faults(log) == []


def test_spice_faults_stepping_after_the_data_does_not_recover():
    log = ["Warning: singular matrix:  check node x", "No. of Data Rows : 1",
           "Note: Dynamic gmin stepping completed"]
    assert blocks.spice_faults(log) == [log[0]]
