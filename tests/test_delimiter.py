# ------------------------------------------------------------------------------------------------
# test_delimiter.py: the delimiter's rules, first choice and PRBS7
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from model.rtl import delimiter as rtl_delimiter  # noqa: E402
from model.delimiter import (bits_of, check, first_choice, line_order, min_distance, passes,
                             prbs7, transitions)


def test_prbs7_period_and_recurrence():
    s = prbs7(300)
    assert s[:127] == s[127:254]
    assert len({tuple(s[k:k + 7]) for k in range(127)}) == 127  # every non-zero 7-bit state once
    assert all(s[n] == s[n - 6] ^ s[n - 7] for n in range(7, 300))
    assert sum(s[:127]) == 64


def test_bit_order_first_bit_is_bit_0():
    assert bits_of(0x0001) == [1] + [0] * 15
    assert line_order(0x8AAD) == "1011010101010001"


def test_transitions_counted_between_adjacent_bits():
    assert transitions(0x5555) == 15
    assert transitions(0x00FF) == 1
    assert transitions(0x0001) == 1


def test_fails_starts_with_one():
    c = check(0x0AAA)  # 0101010101010000: 12 transitions, no false match, but starts with 0
    assert not c["starts_with_one"] and c["no_false_match"] and c["transitions_ok"]
    assert not passes(0x0AAA)


def test_fails_false_match_on_itself():
    # 1010...10: a shift by two matches whenever the payload starts 1, 0
    c = check(0x5555)
    assert c["starts_with_one"] and c["transitions_ok"] and not c["no_false_match"]
    assert min_distance(0x5555) == 0


def test_fails_false_match_inside_the_payload():
    s = prbs7(127)
    k = s.index(1)
    v = sum(b << i for i, b in enumerate(s[k:k + 16]))  # a window of the payload itself
    assert v & 1
    assert not check(v)["no_false_match"]


def test_fails_transition_count():
    c = check(0x8155)  # 1010101010000001: 10 transitions
    assert c["starts_with_one"] and c["no_false_match"] and not c["transitions_ok"]
    assert c["transitions"] == 10


def test_passes_first_choice():
    v = first_choice()
    assert v == 0x8AAD  # the value in rtl/ocapick_pkg.sv
    c = check(v)
    assert c["starts_with_one"] and c["no_false_match"] and c["transitions_ok"]
    assert c["transitions"] == 12 and c["min_distance"] == 4


def test_rtl_holds_the_searched_choice():
    # The word in the RTL is the one the model's search chose (doc/delimiter_search.txt), and it
    # keeps the rules the search applied: bit 0 is 1, no exact match at another shift, and a
    # Hamming distance of 3 or more from every other window of idle + delimiter + PRBS7.
    root = Path(__file__).resolve().parent.parent
    v = rtl_delimiter(root / "rtl" / "ocapick_pkg.sv")
    report = (root / "doc" / "delimiter_search.txt").read_text()
    m = re.search(r"^Choice: 0x([0-9A-Fa-f]{4}) ", report, re.M)
    assert m, "no choice in doc/delimiter_search.txt"
    assert v == int(m.group(1), 16)
    c = check(v)
    assert c["starts_with_one"] and c["no_false_match"] and c["min_distance"] >= 3
    assert line_order(v) in (root / "rtl" / "ocapick_pkg.sv").read_text()


def test_garbled_value_is_refused():
    with pytest.raises(ValueError):
        check(0x10000)
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
