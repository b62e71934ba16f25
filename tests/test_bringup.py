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


@pytest.mark.parametrize("byte, paths", [(0x00, [0] * 8), (0x3A, [0, 1, 0, 1, 1, 1, 0, 0]),
                                          (0x80, [0] * 7 + [1]), (0x01, [1] + [0] * 7)])
def test_margin_paths_code_0_in_bit_0(byte, paths):
    assert bringup.margin_paths(byte) == paths


@pytest.mark.parametrize("bad", [256, -1, True, 1.0, "1", None])
def test_margin_paths_refuses(bad):
    with pytest.raises(ValueError):
        bringup.margin_paths(bad)


# ---------------------------------------------------------------------------- phases
def test_grid_is_the_models():
    from model.link import SPU
    assert bringup.SPU == SPU


@pytest.mark.parametrize("offset, wrapped", [(0.0, 0.0), (0.25, 0.25), (0.5, -0.5), (-0.5, -0.5),
                                             (0.75, -0.25), (-0.75, 0.25), (1.0, 0.0),
                                             (0.4375, 0.4375), (0.9375, -0.0625)])
def test_wrap_ui_into_the_ui_around_the_centre(offset, wrapped):
    assert bringup.wrap_ui(offset) == pytest.approx(wrapped)


@pytest.mark.parametrize("step, wrapped", [(0, 0), (255, 255), (256, -256), (-256, -256),
                                           (-257, 255), (512, 0), (300, -212), (-300, 212),
                                           (768, -256), (1000, -24)])
def test_wrap_q_moves_by_whole_uis(step, wrapped):
    centre = 2246
    assert bringup.wrap_q(centre + step, centre) == centre + wrapped


def test_wrap_q_of_the_odd_path_at_half_a_ui():
    # even at +0.49 UI puts odd 0.99 UI after the centre, which the model reads as the next
    # bit's eye at -0.01 UI, not at +0.99 UI where it is shut
    centre, even = 2246, 2246 + 251
    assert bringup.wrap_q(even + 256, centre) == centre - 5
    assert bringup.wrap_q(even, centre) == even


# ---------------------------------------------------------------------------- record
def test_read_raw_decodes_the_registers(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    assert got["phase_ui"] == 0.5 and got["cb"] == 5
    assert got["trim"] == [2, -5, 0, -63]
    assert got["cal_fail"] == 4
    assert got["train_fail"] == 0 and got["path_odd"] == 1 and got["kept_odd"] == 1
    assert got["margins"] == [-1, 6, 12, 18, 20, 22, 20, None]
    assert got["margin_odd"] == [0, 1, 0, 1, 1, 1, 0, 0]
    assert got["cycles"] == 3114 and got["lsb_v"] == 0.0025
    assert got["phase_even_ui"] == -0.5 and got["phase_odd_ui"] == 0.0
    assert got["openings_even_v"][5] == 0.1194 and got["openings_odd_v"][6] == 0.13


def test_read_raw_tells_the_kept_path_from_the_margins_path(tmp_path):
    # STATUS bit 3: the path kept at the pick; TRAIN bit 3: the path of the kept code's margin
    rec = dict(RECORD, status=RECORD["status"] & ~0x08 | 0x40, train=0x25)
    got = bringup.read_raw(_write(tmp_path, rec))
    assert got["train_fail"] == 1 and got["path_odd"] == 0 and got["kept_odd"] == 0
    rec = dict(RECORD, status=RECORD["status"] & ~0x08, train=0x0D)
    got = bringup.read_raw(_write(tmp_path, rec))
    assert got["path_odd"] == 1 and got["kept_odd"] == 0
    rec = dict(RECORD, train=0x05)
    got = bringup.read_raw(_write(tmp_path, rec))
    assert got["path_odd"] == 0 and got["kept_odd"] == 1


@pytest.mark.parametrize("change", [
    {"ctle": 8}, {"ctle": "5"}, {"trim_codes": [1, 2, 3]}, {"trim_codes": [1, 2, 3, 128]},
    {"margin_regs": [0] * 7}, {"margin_regs": [0, 1, 2, 4, 6, 8, 10, 12]}, {"cal_fail": 16},
    {"status": 256}, {"cycles": -1}, {"cycles": 1.5}, {"margin_path": 256},
    {"margin_path": None}, {"openings_even_v": [0.1] * 7},
    {"openings_odd_v": [0.1] * 7 + [-0.1]}, {"openings_even_v": [0.1] * 7 + [float("nan")]},
    {"lsb_v": -0.0025}, {"lsb_v": None}, {"phase_ui": "0.5"}, {"phase_ui": 1.0},
    {"phase_even_ui": 0.5}, {"phase_even_ui": -0.51},
    {"phase_even_ui": -0.25, "phase_odd_ui": 0.25},              # not the phase asked
    {"phase_odd_ui": -0.25},                                     # not half a UI after even
    {"phase_odd_ui": -0.5}])                                     # odd on even's phase
def test_read_raw_refuses_a_garbled_record(tmp_path, change):
    with pytest.raises(ValueError):
        bringup.read_raw(_write(tmp_path, dict(RECORD, **change)))


@pytest.mark.parametrize("key", ["train", "margin_path", "openings_odd_v", "phase_odd_ui",
                                 "phase_ui"])
def test_read_raw_refuses_a_missing_key(tmp_path, key):
    rec = dict(RECORD)
    del rec[key]
    with pytest.raises(ValueError):
        bringup.read_raw(_write(tmp_path, rec))


def test_read_raw_refuses_a_missing_file_or_json(tmp_path):
    with pytest.raises(ValueError):
        bringup.read_raw(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"ctle": 5,')
    with pytest.raises(ValueError):
        bringup.read_raw(bad)
    bad.write_text("[1, 2]")
    with pytest.raises(ValueError):
        bringup.read_raw(bad)


def _phase(phase):
    even = bringup.wrap_ui(phase)
    return dict(RECORD, phase_ui=phase, phase_even_ui=even,
                phase_odd_ui=bringup.wrap_ui(even + 0.5))


def test_read_records_in_the_order_asked(tmp_path):
    path = tmp_path / "records.jsonl"
    rows = [_phase(0.0), _phase(0.4375), _phase(-0.25)]
    path.write_text("".join(json.dumps(r) + "\n" for r in rows))
    got = bringup.read_records(path, [0.0, 0.4375, -0.25])
    assert [r["phase_ui"] for r in got] == [0.0, 0.4375, -0.25]
    assert got[1]["phase_even_ui"] == 0.4375 and got[1]["phase_odd_ui"] == -0.0625
    with pytest.raises(ValueError):
        bringup.read_records(path, [0.0, -0.25, 0.4375])
    with pytest.raises(ValueError):
        bringup.read_records(path, [0.0, 0.4375])
    with pytest.raises(ValueError):
        bringup.read_records(path, [0.0, 0.4375, -0.25, 0.5])


def test_read_records_refuses_a_garbled_line_or_a_missing_file(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps(_phase(0.0)) + "\n" + '{"phase_ui": 0.25,' + "\n")
    with pytest.raises(ValueError):
        bringup.read_records(path, [0.0, 0.25])
    path.write_text(json.dumps(_phase(0.0)) + "\n" + json.dumps(dict(_phase(0.25), ctle=9)) + "\n")
    with pytest.raises(ValueError):
        bringup.read_records(path, [0.0, 0.25])
    with pytest.raises(ValueError):
        bringup.read_records(tmp_path / "none.jsonl", [0.0])
    path.write_text("")
    with pytest.raises(ValueError):
        bringup.read_records(path, [0.0])


# ---------------------------------------------------------------------------- trace
def test_trace_reads_the_better_path(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    tr = bringup.trace(got)
    # better path: 0, 0.021 o, 0.0518 e, 0.08 o, 0.0935 e, 0.1194 e, 0.13 o, 0.109 e
    assert [r["model_better_odd"] for r in tr["codes"]] == [0, 1, 0, 1, 0, 0, 1, 0]
    assert tr["model_best"] == 6 and tr["trained"] == 5
    assert tr["shortfall_lsb"] == pytest.approx((0.13 - 0.1194) / 2 / 0.0025)
    assert tr["codes"][3]["model_half_opening_lsb"] == pytest.approx(0.08 / 2 / 0.0025)
    assert [r["rtl_margin_lsb"] for r in tr["codes"]] == got["margins"]
    assert [r["rtl_margin_odd"] for r in tr["codes"]] == got["margin_odd"]
    assert tr["kept_odd"] == 1 and tr["path_odd"] == 1 and tr["phase_ui"] == 0.5


def test_trace_the_same_with_the_paths_swapped(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    swapped = dict(got, openings_even_v=got["openings_odd_v"],
                   openings_odd_v=got["openings_even_v"])
    a, b = bringup.trace(got), bringup.trace(swapped)
    assert a["model_best"] == b["model_best"] == 6
    assert a["shortfall_lsb"] == pytest.approx(b["shortfall_lsb"])
    flipped = [1 - r["model_better_odd"] for r in a["codes"][1:]]
    assert [r["model_better_odd"] for r in b["codes"][1:]] == flipped


def test_trace_not_the_kept_path_alone(tmp_path):
    # even alone (the path kept at a tie) would give code 5 and no shortfall
    got = bringup.read_raw(_write(tmp_path, RECORD))
    alone = dict(got, openings_odd_v=[0.0] * 8)
    assert bringup.trace(alone)["model_best"] == 5 and bringup.trace(alone)["shortfall_lsb"] == 0
    assert bringup.trace(got)["shortfall_lsb"] > 2


def test_record_without_openings_gives_the_rtl_columns_alone(tmp_path):
    got = bringup.read_raw(_write(tmp_path, dict(RECORD, openings_even_v=None,
                                                 openings_odd_v=None)))
    assert got["openings_even_v"] is None and got["openings_odd_v"] is None
    tr = bringup.trace(got)
    assert tr["trained"] == 5 and "shortfall_lsb" not in tr and "model_best" not in tr
    assert [r["rtl_margin_lsb"] for r in tr["codes"]] == got["margins"]


@pytest.mark.parametrize("key", ["openings_even_v", "openings_odd_v"])
def test_record_refuses_the_openings_of_one_path(tmp_path, key):
    with pytest.raises(ValueError, match="one path"):
        bringup.read_raw(_write(tmp_path, dict(RECORD, **{key: None})))


def test_trace_a_tie_of_the_paths_reads_even(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    got["openings_odd_v"] = list(got["openings_even_v"])
    assert all(r["model_better_odd"] == 0 for r in bringup.trace(got)["codes"])


def test_trace_ties_go_to_the_smaller_code(tmp_path):
    got = bringup.read_raw(_write(tmp_path, RECORD))
    got["openings_odd_v"] = [0.0] * 8
    got["openings_even_v"] = [0.05, 0.09, 0.09, 0.08, 0.07, 0.09, 0.06, 0.05]
    assert bringup.trace(got)["model_best"] == 1
    got["openings_even_v"] = got["openings_even_v"][::-1]
    assert bringup.trace(got)["model_best"] == 2
    got["openings_odd_v"], got["openings_even_v"] = got["openings_even_v"], [0.0] * 8
    assert bringup.trace(got)["model_best"] == 2


@pytest.mark.parametrize("margins, code", [
    ([28, 34, 34, 34, 34, 34, 34, 36], 4),          # the short channel at slow, phase 0
    ([28, 34, 34, 36, 34, 34, 34, 34], 4),          # phase 0.3125 UI
    ([30, 34, 36, 34, 34, 34, 36, 34], 4),          # phase 0.25 UI
    ([28, 32, 32, 32, 32, 32, 32, 32], 4),          # a window of seven, its middle
    ([6, 14, 22, 30, 30, 24, 10, 2], 4),            # an even count rounds up
    ([24, 28, 30, 28, 30, 30, 30, 30], 4),          # codes one step below join the window
    ([10, 30, 18, 18, 30, 12, 6, 2], 3),            # a dip inside the window does not split it
    ([10, 28, 18, 18, 30, 12, 6, 2], 3),            # one step below opens a window with a dip
    ([30, 30, 30, 30, 20, 20, 20, 32], 4),          # a larger margin after a window joins it
    ([32, 20, 20, 20, 30, 30, 30, 30], 4),
    ([30, 30, 30, 30, 20, 20, 20, 36], 7),          # a larger margin after a window replaces it
    ([36, 20, 20, 20, 30, 30, 30, 30], 0),
    ([26, 26, 26, 10, 10, 10, 30, 30], 7),          # two windows: the larger wins, both orders
    ([30, 30, 10, 10, 10, 26, 26, 26], 1),
    ([28, 28, 10, 10, 10, 30, 30, 10], 3),          # two windows one step apart: one window
    ([10, 30, 30, 10, 10, 10, 28, 28], 4),
    ([-1, 2, 8, 14, 16, 20, 20, 22], 6),
    ([-1, None, 4, 4, -1, -1, -1, -1], 3),
    ([-1, 0, -1, -1, -1, -1, -1, -1], 1),           # a failed code never joins a window of 0
    ([0, -1, -1, 2, -1, -1, -1, -1], 2),
    ([62] * 8, 4),                                  # at the rail
    ([60, 62, 62, 62, 62, 62, 62, 62], 4),
    ([62, 62, 60, 58, 56, 54, 52, 50], 1),
    ([50, 52, 54, 56, 58, 60, 62, 62], 6),
    ([-1] * 8, None),                               # no code passes
    ([None] * 8, None),
    ([-1, None, -1, None, -1, None, -1, None], None)])
def test_trained_code_keeps_the_centre_of_the_codes_within_a_step(margins, code):
    assert bringup.trained_code(margins) == code
    assert bringup.trained_code(tuple(margins)) == code


@pytest.mark.parametrize("margins", [
    [30] * 7,                                       # seven codes
    [30] * 9,
    [30, 30, 30, 30, 30, 30, 30, 0x80],             # a register, not read back
    [30, 30, 30, 30, 30, 30, 30, 0xFF],
    [30, 30, 30, 31, 30, 30, 30, 30],               # odd
    [30, 30, 30, 64, 30, 30, 30, 30],               # beyond the rail
    [30, 30, 30, -2, 30, 30, 30, 30],
    [30, 30, 30, 30.0, 30, 30, 30, 30],
    [30, 30, 30, True, 30, 30, 30, 30],
    [30, 30, 30, "30", 30, 30, 30, 30],
    "30 30 30 30 30 30 30 30",
    None])
def test_trained_code_refuses_garbled_margins(margins):
    with pytest.raises(ValueError):
        bringup.trained_code(margins)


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


@pytest.mark.parametrize("phases", [[], [1.0], [0.0, -1.5], ["0.25"]])
def test_sweep_refuses_phases_it_cannot_set(tmp_path, phases):
    blocks = tmp_path / "blocks.json"
    blocks.write_text("{}")
    with pytest.raises(ValueError):
        bringup.sweep(tmp_path, blocks, "short", phases, 1)


def test_sweep_refuses_a_missing_blocks_file(tmp_path):
    with pytest.raises(ValueError):
        bringup.sweep(tmp_path, tmp_path / "none.json", "short", [0.0], 1)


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
