# ------------------------------------------------------------------------------------------------
# test_logic.py: the logic bench's tally and the lane's logic run
# ------------------------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import rtl  # noqa: E402
from model.delimiter import transitions  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


logic = _load("bench_logic", ROOT / "bench" / "logic.py")
lane_words = _load("lane_words", CASES / "lane_words.py")
OK = (CASES / "logic_bench_ok.txt").read_text()


# ---------------------------------------------------------------------------- logic.py parse
def test_parse_counts_cases_and_failures():
    assert logic.parse(OK) == (1, 5, 0)


def test_parse_counts_a_pass_turned_fail_and_back():
    worse = OK.replace("case reg_reset_values PASS", "case reg_reset_values FAIL x")
    worse = worse.replace("failures = 1", "failures = 2")
    assert logic.parse(worse) == (2, 5, 0)
    better = OK.replace("case trim_converges FAIL ", "case trim_converges PASS ")
    better = better.replace("failures = 1", "failures = 0")
    assert logic.parse(better) == (0, 5, 0)


def test_parse_reads_the_reset_figure():
    assert logic.parse(OK.replace("reset_unknown_outputs = 0", "reset_unknown_outputs = 7"))[2] == 7


@pytest.mark.parametrize("text", [
    OK.replace("end cases = 5 failures = 1\n", ""),                  # no end line
    OK.replace("reset_unknown_outputs = 0\n", ""),                   # no reset figure
    OK + "reset_unknown_outputs = 0\n",                              # reset figure twice
    OK + "end cases = 5 failures = 1\n",                             # end line twice
    OK.replace("failures = 1", "failures = 0"),                      # tally disagrees
    OK.replace("end cases = 5", "end cases = 4"),
    OK.replace("case align_even_0 PASS", "case align_even_0 MAYBE"),  # garbled case line
    OK + "Segmentation fault\n",                                     # unparsed line
    "reset_unknown_outputs = 0\nend cases = 0 failures = 0\n",      # no cases
    "",
])
def test_parse_refuses_a_broken_output(text):
    with pytest.raises(ValueError):
        logic.parse(text)


# ------------------------------------------------------------------------ lane_logic_tb on words
@pytest.fixture(scope="module")
def lane_vvp(tmp_path_factory):
    work = tmp_path_factory.mktemp("lane_logic")
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))   # as bench/lane.py compiles
    vvp = work / "lane_logic.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *srcs,
                        str(ROOT / "bench" / "lane_logic_tb.sv")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    words = work / "words.hex"
    lane_words.write(words, rtl.delimiter(), *rtl.capture_map())
    return vvp, words


def _run(vvp, *args):
    return subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)


def _lines(out):
    parsed = {"match": [], "picked": [], "counts": [], "word": [], "cycles": []}
    for line in out.splitlines():
        f = line.split()
        assert f and f[0] in parsed, f"unexpected line {line!r}"
        parsed[f[0]].append(f[1:])
    return parsed


def _bits(words):
    return [(w >> i) & 1 for w in words for i in range(16)]


def test_lane_bench_default_registers(lane_vvp):
    vvp, words = lane_vvp
    r = _run(vvp, f"+vec={words}", "+runmax=32", "+fill=0000")
    assert r.returncode == 0, r.stdout + r.stderr
    p = _lines(r.stdout)
    assert len(p["match"]) == 2 and p["picked"] == [["0"], ["0"]]
    ntrans = transitions(rtl.delimiter())
    for early, late, matched in p["counts"]:
        assert int(early) + int(late) == ntrans and matched == "01"
    assert p["cycles"] == [[str(lane_words.LINES + 64)]]
    got = [int(w, 16) for _, w in p["word"]]
    # each burst: 127 payload bits, then idle words up to the one holding the 32nd zero
    assert len(got) == 20
    for burst in (got[:10], got[10:]):
        assert _bits(burst)[:127] == prbs7(127)
        assert burst[8:] == [0, 0]
    cycles = [int(c) for c, _ in p["word"]]
    assert all(b - a == 2 for a, b in zip(cycles[:10], cycles[1:10]))


def test_lane_bench_burst_len_and_runmax(lane_vvp):
    vvp, words = lane_vvp
    r = _run(vvp, f"+vec={words}", "+runmax=16", "+burst_len=8")
    assert r.returncode == 0, r.stdout + r.stderr
    got = [int(w, 16) for _, w in _lines(r.stdout)["word"]]
    assert len(got) == 16
    assert _bits(got[:8])[:127] == prbs7(127) and _bits(got[8:])[:127] == prbs7(127)


def test_lane_bench_refuses_a_runmax_the_register_cannot_take(lane_vvp):
    vvp, words = lane_vvp
    assert _run(vvp, f"+vec={words}", "+runmax=7").returncode != 0


def test_lane_bench_missing_or_garbled_file(lane_vvp, tmp_path):
    vvp, words = lane_vvp
    assert _run(vvp, f"+vec={tmp_path / 'none.hex'}").returncode != 0
    assert _run(vvp).returncode != 0
    bad = tmp_path / "bad.hex"
    bad.write_text("0000\n00zz\n0000\n")
    assert _run(vvp, f"+vec={bad}").returncode != 0
    bad.write_text("0000\nword\n")
    assert _run(vvp, f"+vec={bad}").returncode != 0
    empty = tmp_path / "empty.hex"
    empty.write_text("// nothing\n")
    assert _run(vvp, f"+vec={empty}").returncode != 0
