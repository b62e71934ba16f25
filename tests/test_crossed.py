# ------------------------------------------------------------------------------------------------
# test_crossed.py: tests of the crossed-corner table's reading and judging
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import crossed  # noqa: E402


# ---- Figure values ------------------------------------------------------------------------------

@pytest.mark.parametrize("text,value", [
    ("3.5", 3.5),
    ("-170.12", -170.12),
    ("3.2103210432143210e+15", 3210321043214321.0),
    ("1e-05", 1e-5),
    (".5", 0.5),
])
def test_number_known(text, value):
    assert crossed.parse_number(text) == value


@pytest.mark.parametrize("text", ["", "abc", "3.5mV", "1..2", "--1", "1,5", "0x10"])
def test_number_garbled(text):
    with pytest.raises(ValueError):
        crossed.parse_number(text)


# ---- Run logs -----------------------------------------------------------------------------------

def test_log_known():
    figures = crossed.parse_log((CASES / "crossed_run.log").read_text())
    assert figures["thr_c0_mv"] == (0.048828, 0.048828)
    assert figures["lsb_mv"] == (3.4668, 3.4668)
    assert figures["range_neg_mv"] == (-170.12, -170.12)
    assert figures["order_code"] == (3210321043214321.0, 3210321043214321.0)
    assert figures["clk_to_q_ps"] == (212.83, 239.83)
    assert list(figures) == ["thr_c0_mv", "lsb_mv", "range_neg_mv", "order_code", "clk_to_q_ps"]


def test_log_measures_left_out():
    figures = crossed.parse_log((CASES / "crossed_run.log").read_text())
    assert not {"tck1", "qa", "iavg", "tc1"} & set(figures)


def test_log_either_order():
    a = crossed.parse_log("x = 5\nx = 1\n")
    b = crossed.parse_log("x = 1\nx = 5\n")
    assert a == b == {"x": (1.0, 5.0)}


@pytest.mark.parametrize("text", ["", "no figures here\n", "x = one\n", "x = 3.5 mV\n"])
def test_log_garbled(text):
    with pytest.raises(ValueError):
        crossed.parse_log(text)


def write_log(folder, name, text):
    path = folder / "spec" / "sampler" / name / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_figures_over_samples(tmp_path):
    write_log(tmp_path, "tt_bcs_sample_1", "residual_offset_mv = 1.375\ncode_s0 = 5\n")
    write_log(tmp_path, "tt_bcs_sample_2", "residual_offset_mv = 0.875\ncode_s0 = -1\n")
    figures = crossed.read_figures(tmp_path, "sampler", "tt_bcs")
    assert figures == {"residual_offset_mv": (0.875, 1.375), "code_s0": (-1.0, 5.0)}


def test_figures_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        crossed.read_figures(tmp_path, "sampler", "tt_bcs")
    write_log(tmp_path, "tt_bcs_sample_1", "residual_offset_mv = 1.375\n")
    write_log(tmp_path, "tt_bcs_sample_2", "Error: no such vector\n")
    with pytest.raises(ValueError):
        crossed.read_figures(tmp_path, "sampler", "tt_bcs")


# ---- signoff's table ----------------------------------------------------------------------------

def test_table_status(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text((CASES / "crossed_table.md").read_text())
    table = crossed.read_table(tmp_path)
    assert table["largest residual input offset"] == "met on the schematic"
    assert table["the bit order"] == "missed on the schematic"


def test_table_garbled(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| a | b |\n|---|---|\n| x | y |\n")
    with pytest.raises(ValueError):
        crossed.read_table(tmp_path)


# ---- Judging ------------------------------------------------------------------------------------

def test_judge_max():
    assert crossed.judge((200.0, 200.0), None, 400)
    assert not crossed.judge((800.0, 800.0), None, 400)
    assert not crossed.judge((200.0, 800.0), None, 400)        # the greatest decides
    assert not crossed.judge((800.0, 200.0), None, 400)


def test_judge_min():
    assert crossed.judge((3.1, 3.1), 2.5, None)
    assert not crossed.judge((1.25, 1.25), 2.5, None)
    assert not crossed.judge((1.25, 3.1), 2.5, None)           # the least decides
    assert not crossed.judge((3.1, 1.25), 2.5, None)


def test_judge_sign():
    assert crossed.judge((-170.0, -170.0), None, -157)         # range_neg_mv
    assert not crossed.judge((170.0, 170.0), None, -157)
    assert crossed.judge((170.0, 170.0), 157, None)            # range_pos_mv
    assert not crossed.judge((-170.0, -170.0), 157, None)


def test_judge_exact_and_nan():
    assert crossed.judge((1.0, 1.0), 1, 1)
    assert not crossed.judge((0.0, 0.0), 1, 1)
    assert not crossed.judge((float("nan"), float("nan")), None, 400)


def test_verdict_row_before_budget():
    run = {"figures": {"window_ns": (3.1, 3.1), "order_code": (4.0, 4.0), "other": (1.0, 1.0)},
           "rows": {"order_code": ("deser_order", "3", "missed on the schematic", False)}}
    assert crossed.verdict("deser", run, "order_code")[0] is False
    assert crossed.verdict("deser", run, "window_ns")[0] is True
    assert crossed.verdict("deser", run, "other")[0] is None


# ---- Design digest ------------------------------------------------------------------------------

DECK = """* run at {name}
.lib /kit/cornerMOSlv.lib mos_{proc}
.option seed=1
.temp {temp}
.param vdd={vdd}
.include cells.spice
XM1 d g s b sg13_lv_nmos w={w}u l=0.13u
.end
"""


def write_deck(folder, corner, proc, temp, vdd, w):
    run = folder / "spec" / "ctle" / corner
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text(DECK.format(name=corner, proc=proc, temp=temp, vdd=vdd, w=w))
    run.joinpath("cells.spice").write_text(".subckt bias vbn pd vdd vss\n.ends\n")


def test_digest_ignores_the_corner(tmp_path):
    write_deck(tmp_path / "a", "tt", "tt", 27, 1.2, 4)
    write_deck(tmp_path / "b", "ss_bcs", "ss", 125, 1.14, 4)
    write_deck(tmp_path / "c", "tt", "tt", 27, 1.2, 8)
    a = crossed.design_digest("ctle", "tt", tmp_path / "a")
    assert a == crossed.design_digest("ctle", "ss_bcs", tmp_path / "b")
    assert a != crossed.design_digest("ctle", "tt", tmp_path / "c")
    assert crossed.design_digest("ctle", "fast", tmp_path / "a") == "none"


def test_analysis_stale():
    runs = {("ctle", "tt"): {"record": {"design": "aaaa"}},
            ("ctle", "fast"): {"record": {"design": "aaaa"}},
            ("term", "tt"): {"record": {"design": "bbbb"}}}
    assert crossed.stale("ctle", "aaaa", runs) is None
    assert "bbbb" not in crossed.stale("ctle", "cccc", runs)
    assert crossed.stale("ctle", None, runs)
    runs[("ctle", "slow")] = {"record": {"design": "dddd"}}       # two designs among the runs
    assert crossed.stale("ctle", "aaaa", runs)
