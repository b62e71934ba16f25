# ------------------------------------------------------------------------------------------------
# test_lane_resume.py: the lane's two-burst line and its logic results
# ------------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model.delimiter import bits_of  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.rtl import delimiter  # noqa: E402


def _load_lane():
    # bench/lane.py puts the root first on sys.path as a script; the test's path is kept
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("bench_lane", ROOT / "bench" / "lane.py")
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    finally:
        sys.path[:] = saved
    return mod


lane = _load_lane()
# the logic's lines on the two-burst deck's words at tt (two words a burst): burst 1's second word
# comes after burst 2's window opens and before its pick
OK = (CASES / "lane_resume_logic_ok.txt").read_text()
DELIM = bits_of(delimiter())
WORD0 = sum(b << i for i, b in enumerate(prbs7(16)))
WORD1 = sum(b << i for i, b in enumerate(prbs7(32)[16:]))


# ---------------------------------------------------------------------------- the line
def test_two_burst_line():
    bits, (p1, p2), second = lane.resume_bits(n_idle=16, n_words=1, gap=24, n_flush=26)
    assert len(bits) == 16 + 2 * (16 + 16) + 24 + 26
    assert bits[:16] == [0] * 16
    assert bits[16:32] == DELIM and bits[second:second + 16] == DELIM
    assert (p1, p2, second) == (32, 88, 72)
    assert bits[p1:p1 + 16] == prbs7(16) and bits[p2:p2 + 16] == prbs7(16)
    # the gap: from the first payload's last bit to the next delimiter
    assert bits[p1 + 16:second] == [0] * 24
    assert bits[p2:] == prbs7(16 + 26)


def test_two_burst_line_defaults_keep_the_link_rule():
    bits, (p1, p2), second = lane.resume_bits()
    assert lane.RESUME_GAP >= lane.RESUME_RUNMAX + 16 and lane.RESUME_RUNMAX >= 8
    assert second - (p1 + 16 * lane.RESUME_WORDS) == lane.RESUME_GAP
    assert p2 - p1 == 16 * lane.RESUME_WORDS + lane.RESUME_GAP + 16


def test_pwl_step_moves_only_the_later_boundaries():
    bits = [0, 1, 1, 0, 0, 1, 0]
    plain = lane.pwl(bits, 0.4, 1.2)
    assert plain == lane.pwl(bits, 0.4, 1.2, None, 0.0)
    times = [float(x) for x in lane.pwl(bits, 0.4, 1.2, 5, 250e-12).split()[0::2]]
    ui, edge = lane.UI, lane.T_EDGE
    assert times == pytest.approx([0, ui, ui + edge, 3 * ui, 3 * ui + edge,
                                   5 * ui + 250e-12, 5 * ui + 250e-12 + edge,
                                   6 * ui + 250e-12, 6 * ui + 250e-12 + edge], abs=1e-16)


# ---------------------------------------------------------------------------- the logic's lines
def test_parse_reads_windows_picks_and_words():
    ev = lane.parse_logic(OK)
    assert [e for e in ev if e[0] == "match"] == [("match", 6), ("match", 15)]
    assert [e for e in ev if e[0] == "picked"] == [("picked", 0, (1, 1)), ("picked", 0, (1, 1))]
    assert [e for e in ev if e[0] == "word"] == [("word", 14, WORD0), ("word", 16, WORD1),
                                                 ("word", 22, WORD0), ("word", 24, WORD1)]


@pytest.mark.parametrize("text", [
    OK.replace("word 14", "word x14"),
    OK.replace("counts 0 7 11\n", "", 1),
    OK.replace("counts 0 7 11", "counts 0 7 21", 1),
    OK + "something else\n",
])
def test_parse_refuses_a_broken_output(text):
    with pytest.raises(ValueError):
        lane.parse_logic(text)


# ---------------------------------------------------------------------------- per burst
PAY = [prbs7(32), prbs7(32)]
BOUNDS = [3, 12]


def test_both_bursts_delivered():
    per, stray = lane.burst_results(lane.parse_logic(OK), BOUNDS, PAY)
    assert stray == 0
    for b in per:
        assert (b["picked"], b["matched"], b["errors"], b["bits"]) == (0, (1, 1), 0, 32)


def test_a_wrong_bit_counts_once():
    text = OK.replace(f"word 22 {WORD0:04x}", f"word 22 {WORD0 ^ 0x0100:04x}")
    per, _ = lane.burst_results(lane.parse_logic(text), BOUNDS, PAY)
    assert [b["errors"] for b in per] == [0, 1] and [b["bits"] for b in per] == [32, 32]


def test_a_burst_not_delivered_counts_all_its_bits():
    cut = OK[:OK.index("match 15")]
    per, stray = lane.burst_results(lane.parse_logic(cut), BOUNDS, PAY)
    assert (per[1]["picked"], per[1]["matched"], per[1]["errors"], per[1]["bits"]) == \
        (-1, (-1, -1), 32, 0)
    assert (per[0]["errors"], per[0]["bits"], stray) == (16, 16, 0)   # its second word is cut too
    # a window with one word of two after its pick
    one_word = OK.replace(f"word 24 {WORD1:04x}\n", "")
    per, _ = lane.burst_results(lane.parse_logic(one_word), BOUNDS, PAY)
    assert (per[1]["picked"], per[1]["errors"], per[1]["bits"]) == (0, 16, 16)


def test_windows_outside_the_bursts_are_stray():
    # a window before burst 1 takes the first pick, so burst 1's words are not counted for it
    early = "match 1\npicked 1\ncounts 3 4 10\nword 5 ffff\n" + OK
    per, stray = lane.burst_results(lane.parse_logic(early), BOUNDS, PAY)
    assert stray == 1 and per[0]["picked"] == 0 and per[0]["errors"] == 0
    # a second window inside burst 2's span: burst 2 keeps its first
    late = OK.replace("cycles", "match 26\npicked 1\ncounts 3 4 10\nword 30 ffff\ncycles")
    per, stray = lane.burst_results(lane.parse_logic(late), BOUNDS, PAY)
    assert stray == 1 and per[1]["picked"] == 0 and per[1]["errors"] == 0


def test_a_pick_without_a_window_is_refused():
    with pytest.raises(ValueError):
        lane.burst_results(lane.parse_logic("picked 0\ncounts 0 7 11\n"), BOUNDS, PAY)
