# ------------------------------------------------------------------------------------------------
# test_bringup.py: bring-up read-back, model openings and the cocotb tally
# ------------------------------------------------------------------------------------------------
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


logic = _load("logic", ROOT / "bench" / "logic.py")
bringup = _load("bringup", ROOT / "bench" / "bringup.py")
cocotb_cases = _load("logic_cocotb", ROOT / "bench" / "logic_cocotb.py")
RECORD = json.loads((CASES / "bringup_record_ok.json").read_text())


def _write(tmp_path, rec):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(rec))
    return path


# ---------------------------------------------------------------------------- trim codes
@pytest.mark.parametrize("code, value", [(0x00, 0), (0x05, 5), (0x45, -5), (0x40, 0),
                                         (0x3F, 63), (0x7F, -63)])
def test_signed_code(code, value):
    assert bringup.signed_code(code) == value


@pytest.mark.parametrize("value, code", [(0, 0x00), (5, 0x05), (-5, 0x45), (63, 0x3F), (-63, 0x7F)])
def test_code_bits(value, code):
    assert bringup.code_bits(value) == code
    assert bringup.signed_code(bringup.code_bits(value)) == value


@pytest.mark.parametrize("bad", [128, -1, True, 1.0, "5", None])
def test_signed_code_refuses(bad):
    with pytest.raises(ValueError):
        bringup.signed_code(bad)


@pytest.mark.parametrize("bad", [64, -64, False, 2.0])
def test_code_bits_refuses(bad):
    with pytest.raises(ValueError):
        bringup.code_bits(bad)


def test_trim_values_sampler_0_in_the_low_bits():
    values = [5, -3, 0, 63]
    bus = sum(bringup.code_bits(v) << (7 * i) for i, v in enumerate(values))
    assert bringup.trim_values(bus) == values
    assert bringup.trim_values(bus)[::-1] != values
    with pytest.raises(ValueError):
        bringup.trim_values(1 << 28)


@pytest.mark.parametrize("byte, value", [(0x00, 0), (0x02, 2), (0x3E, 62), (0x80, -1),
                                         (0xFF, None)])
def test_margin_value(byte, value):
    assert bringup.margin_value(byte) == value


@pytest.mark.parametrize("bad", [0x01, 0x3F, 0x40, 0x81, 256, -2, True])
def test_margin_value_refuses(bad):
    with pytest.raises(ValueError):
        bringup.margin_value(bad)


# ---------------------------------------------------------------------------- record
def test_read_raw_decodes_the_registers(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    assert got["cb"] == 5
    assert got["trim"] == [2, -5, 0, -63]
    assert got["cal_fail"] == 4
    assert got["train_fail"] == 0 and got["path_odd"] == 1
    assert got["margins"] == [-1, 6, 12, 18, 20, 22, 20, None]
    assert got["cycles"] == 3114 and got["lsb_v"] == 0.0025


def test_read_raw_reads_train_fail_and_the_even_path(tmp_path):
    rec = dict(RECORD, status=RECORD["status"] | 0x40, train=0x25)
    got = bringup.read_raw(_write(tmp_path, rec))
    assert got["train_fail"] == 1 and got["path_odd"] == 0


@pytest.mark.parametrize("change", [
    {"ctle": 8}, {"ctle": "5"}, {"trim_codes": [1, 2, 3]}, {"trim_codes": [1, 2, 3, 128]},
    {"margin_regs": [0] * 7}, {"margin_regs": [0, 1, 2, 4, 6, 8, 10, 12]}, {"cal_fail": 16},
    {"status": 256}, {"cycles": 0}, {"openings_v": [0.1] * 7}, {"openings_v": [0.1] * 7 + [-0.1]},
    {"openings_v": [0.1] * 7 + [float("nan")]}, {"lsb_v": -0.0025}, {"lsb_v": None}])
def test_read_raw_refuses_a_garbled_record(tmp_path, change):
    with pytest.raises(ValueError):
        bringup.read_raw(_write(tmp_path, dict(RECORD, **change)))


def test_read_raw_refuses_a_missing_key_file_or_json(tmp_path):
    rec = dict(RECORD)
    del rec["train"]
    with pytest.raises(ValueError):
        bringup.read_raw(_write(tmp_path, rec))
    with pytest.raises(ValueError):
        bringup.read_raw(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"ctle": 5,')
    with pytest.raises(ValueError):
        bringup.read_raw(bad)


# ---------------------------------------------------------------------------- trace
def test_trace_best_code_and_shortfall(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    tr = bringup.trace(got)
    assert tr["model_best"] == 5 and tr["trained"] == 5 and tr["shortfall_lsb"] == 0
    got["cb"] = 6
    tr = bringup.trace(got)
    assert tr["shortfall_lsb"] == pytest.approx((0.1194 - 0.1061) / 2 / 0.0025)
    assert [r["rtl_margin_lsb"] for r in tr["codes"]] == got["margins"]


def test_trace_ties_go_to_the_smaller_code(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    got["openings_v"] = [0.05, 0.09, 0.09, 0.08, 0.07, 0.09, 0.06, 0.05]
    assert bringup.trace(got)["model_best"] == 1
    got["openings_v"] = got["openings_v"][::-1]
    assert bringup.trace(got)["model_best"] == 2


@pytest.mark.parametrize("margins, code", [
    ([28, 32, 32, 32, 32, 32, 32, 32], 4),          # a window of seven, its middle
    ([6, 14, 22, 30, 30, 24, 10, 2], 4),            # an even count rounds up
    ([62] * 8, 4),
    ([24, 28, 30, 28, 30, 30, 30, 30], 5),          # a dip inside the window does not split it
    ([10, 30, 18, 18, 30, 12, 6, 2], 3),
    ([-1, 2, 8, 14, 16, 20, 20, 22], 7),            # one best code
    ([-1, None, 4, 4, -1, -1, -1, -1], 3),
    ([-1] * 8, None)])
def test_trained_code_keeps_the_centre_of_the_tied_codes(margins, code):
    assert bringup.trained_code(margins) == code


def test_plot_needs_a_trace(tmp_path):
    with pytest.raises(ValueError):
        bringup.plot_traces({}, tmp_path / "x.png", "none")


# ---------------------------------------------------------------------------- run's inputs
def test_run_refuses_a_missing_blocks_file_or_channel(tmp_path):
    with pytest.raises(ValueError):
        bringup.run(tmp_path, tmp_path / "none.json", "long", 0.0, 1)
    blocks = tmp_path / "blocks.json"
    blocks.write_text("{}")
    with pytest.raises(ValueError):
        bringup.run(tmp_path, blocks, "nokit", 0.0, 1)


# ---------------------------------------------------------------------------- training burst
def test_training_burst_order():
    burst = cocotb_cases.training_burst(20)
    word = cocotb_cases.rtl.delimiter()
    assert burst.size == cocotb_cases.RUNMAX + 16 + 20
    assert np.all(burst[:cocotb_cases.RUNMAX] == -1)
    delim = burst[cocotb_cases.RUNMAX:cocotb_cases.RUNMAX + 16]
    assert delim.tolist() == [1 if (word >> i) & 1 else -1 for i in range(16)]
    assert delim[0] == 1
    payload = (burst[cocotb_cases.RUNMAX + 16:] > 0).astype(int).tolist()
    assert payload[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_line_takes_eight_then_the_fill():
    line = cocotb_cases.Line()
    line.send([1, -1, 1, -1, 1, -1, 1, -1, 1, 1])
    assert line.take().tolist() == [1, -1, 1, -1, 1, -1, 1, -1]
    line.fill = -1
    assert line.take().tolist() == [1, 1, -1, -1, -1, -1, -1, -1]
    line.fill = 0
    assert line.take().tolist() == [0] * 8


# ---------------------------------------------------------------------------- cocotb tally
def test_case_text_in_the_icarus_format():
    text = logic.case_text(CASES / "bringup_cases_ok.jsonl", 3, 1)
    lines = text.splitlines()
    assert lines[0].startswith("case model_trim_offsets PASS ")
    assert lines[1] == "case model_cal_stuck FAIL CAL_FAIL 3, expected 2"
    assert logic.parse(text) == (1, 3, 2)


def test_case_text_tally_catches_a_test_that_errored():
    # an errored test writes no record: the runner counts it, the lines do not
    text = logic.case_text(CASES / "bringup_cases_ok.jsonl", 4, 2)
    with pytest.raises(ValueError):
        logic.parse(text)


@pytest.mark.parametrize("row", [
    '{"case": "x", "pass": true, "detail": "d"}',
    '{"case": "x", "pass": true, "unknown": 0, "cycles": 5}',
    '{"case": "x y", "pass": true, "detail": "d", "unknown": 0}',
    '{"case": "x", "pass": 1, "detail": "d", "unknown": 0}',
    '{"case": "x", "pass": true, "detail": "d", "unknown": -1}',
    '{"case": "x", "pass": true, "detail": "d", "unknown": false}',
    '{"case": "x", "pass": true, "detail": "d\\nsecond", "unknown": 0}',
    '{"case": "x", "pass": true,',
    '[1, 2]'])
def test_case_text_refuses_a_garbled_record(tmp_path, row):
    path = tmp_path / "cases.jsonl"
    path.write_text(row + "\n")
    with pytest.raises(ValueError):
        logic.case_text(path, 1, 0)


def test_case_text_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        logic.case_text(tmp_path / "none.jsonl", 1, 0)
