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


# ---- The model bench ----------------------------------------------------------------------------

MODEL_LOG = (CASES / "crossed_model_command.log").read_text()


def test_model_log_known():
    figures = crossed.parse_log(MODEL_LOG)
    assert figures["long_worst_step_ber"] == (1.89891e-236, 1.89891e-236)
    assert figures["long_eye_width_ui"] == (0.792969, 0.792969)
    assert figures["short_worst_step_ber"] == (1e-300, 1e-300)
    assert figures["short_first_bit_error_mean"] == (0.000510187, 0.000510187)
    assert figures["short_code"] == (3.0, 3.0)
    assert figures["short_code_model"] == (7.0, 7.0)
    assert figures["delimiter"] == (6895.0, 6895.0)
    assert crossed.model_missing(figures) == []


def test_model_log_missing_figure():
    text = "\n".join(l for l in MODEL_LOG.splitlines() if not l.startswith("long_open_130ps_mv"))
    assert crossed.model_missing(crossed.parse_log(text)) == ["long_open_130ps_mv"]


def write_model_run(out, corner, log, exit_code=0, design="abcdef0123"):
    folder = out / f"model.{corner}"
    (folder / "spec" / "model" / corner).mkdir(parents=True)
    (folder / "spec" / "model" / corner / "command.log").write_text(log)
    (folder / "spec" / "table.md").write_text("| Row | Limit | Status |\n|---|---|---|\n")
    (folder / "run.json").write_text(
        '{"exit": %d, "design": "%s", "cpu_s": 40.0}' % (exit_code, design))
    return folder


def test_model_figures_from_command_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    folder = write_model_run(tmp_path, "ss_bcs", MODEL_LOG)
    (folder / "spec" / "model" / "ss_bcs" / "run.log").write_text("long_code = 99\n")
    run = crossed.read_run("model", "ss_bcs", {})
    assert run["error"] is None
    assert run["figures"]["long_code"] == (7.0, 7.0)


def test_model_run_without_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    write_model_run(tmp_path, "slow", "model: block measurements: MeasureError: ngspice: Warning: "
                    "singular matrix:  check node xctle.l1n (see /x/term/ngspice.log)\n", 1)
    run = crossed.read_run("model", "slow", {})
    assert run["error"].startswith("no figure in the log")
    assert "check node xctle.l1n" in run["error"]
    assert "/x/term" not in run["error"]


def test_model_run_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    text = "\n".join(l for l in MODEL_LOG.splitlines()
                     if not l.startswith(("delimiter", "short_code_model")))
    write_model_run(tmp_path, "tt", text)
    assert crossed.read_run("model", "tt", {})["error"] == \
        "no short_code_model, delimiter in the log"


def test_model_run_changed_design(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    write_model_run(tmp_path, "tt", MODEL_LOG, design="changed")
    assert crossed.read_run("model", "tt", {})["error"]


MODEL_ROWS = {
    "burst_long_path_ber":        ("model", "long_worst_step_ber", "", None, 1e-12, False),
    "burst_long_first_bit_worst": ("model", "long_first_bit_error_worst", "", None, 1e-9, True),
    "termination":                ("term", "rdiff_best_ohm", "", 90, 110, False),
}


def test_model_verdict_row():
    holds, limit, source = crossed.model_verdict("long_worst_step_ber", (1e-150, 1e-150),
                                                 MODEL_ROWS)
    assert holds is True and limit == "<= 1e-12" and source == "row burst_long_path_ber"
    assert crossed.model_verdict("long_worst_step_ber", (1e-11, 1e-11), MODEL_ROWS)[0] is False
    assert crossed.model_verdict("long_worst_step_ber", (1e-13, 1e-11), MODEL_ROWS)[0] is False
    assert crossed.model_verdict("long_worst_step_ber", (1e-11, 1e-13), MODEL_ROWS)[0] is False


def test_model_verdict_stretch_and_unbounded():
    assert crossed.model_verdict("long_first_bit_error_worst", (6e-4, 6e-4),
                                 MODEL_ROWS)[2].endswith("(stretch)")
    assert crossed.model_verdict("long_eye_height_mv", (90.0, 90.0), MODEL_ROWS)[0] is None


def test_model_verdict_target():
    assert crossed.model_verdict("long_eye_width_ui", (0.76, 0.76), MODEL_ROWS)[0] is True
    assert crossed.model_verdict("long_eye_width_ui", (0.73, 0.73), MODEL_ROWS)[0] is False
    assert crossed.model_verdict("long_open_130ps_mv", (57.5, 57.5), MODEL_ROWS)[0] is True
    assert crossed.model_verdict("long_open_130ps_mv", (8.5, 8.5), MODEL_ROWS)[0] is False


def test_model_rows_from_configuration():
    rows = crossed.spec_rows()
    assert rows["burst_long_path_ber"][:2] == ("model", "long_worst_step_ber")
    assert rows["burst_long_path_ber"][4] == 1e-12
    assert rows["burst_short_first_bit"][4] == 1e-4
    assert rows["burst_short_first_bit_worst"][5] is True
    assert rows["burst_short_first_bit"][5] is False


# ---- Two rows on one figure ---------------------------------------------------------------------

def test_two_rows_on_one_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    folder = tmp_path / "ctle.tt"
    (folder / "spec" / "ctle" / "tt").mkdir(parents=True)
    (folder / "spec" / "ctle" / "tt" / "run.log").write_text("out_cm_v = 0.74\n")
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Status |\n|---|---|---|\n| cm | 0.75 to 0.85 | met on the schematic |\n"
        "| cm mixes | 0.75 to 0.85 | missed on the schematic |\n")
    (folder / "run.json").write_text('{"exit": 1, "design": "abcdef0123", "cpu_s": 1.0}')
    rows = {"a": ("ctle", "out_cm_v", "cm", 0.75, 0.85, False),
            "b": ("ctle", "out_cm_v", "cm mixes", 0.75, 0.85, False)}
    run = crossed.read_run("ctle", "tt", rows)
    assert run["error"] is None
    held, limit, source = crossed.verdict("ctle", run, "out_cm_v")
    assert held is False and source == "rows a, b"
    rows = {"a": rows["b"], "b": rows["a"]}                     # the other order
    assert crossed.verdict("ctle", crossed.read_run("ctle", "tt", rows), "out_cm_v")[0] is False


# ---- A command bench's design digest ------------------------------------------------------------

HEADER = """* {name}
.lib /kit/cornerMOSlv.lib mos_{proc}
.option seed=1
.temp {temp}
.param vdd={vdd}
"""


def write_sources(root):
    for name in ["bench/model.py", "bench/blocks.py", "bench/bringup.py", "bench/logic.py",
                 "bench/logic_cocotb.py", "model/chain.py", "cells/ctle.spice",
                 "rtl/ocapick_pkg.sv", "rtl/rx_train.sv"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"{name}\n")


def write_header(folder, corner, proc, temp, vdd):
    run = folder / "spec" / "model" / corner
    run.mkdir(parents=True)
    run.joinpath("header.spice").write_text(HEADER.format(name=corner, proc=proc, temp=temp,
                                                          vdd=vdd))
    run.joinpath("cells.spice").write_text(".subckt bias vbn pd vdd vss\n.ends\n")


def test_command_digest(tmp_path):
    root = tmp_path / "root"
    write_sources(root)
    write_header(tmp_path / "a", "tt", "tt", 27, 1.2)
    write_header(tmp_path / "b", "ss_bcs", "ss", 125, 1.14)
    a = crossed.design_digest("model", "tt", tmp_path / "a", root)
    assert a == crossed.design_digest("model", "ss_bcs", tmp_path / "b", root)
    (root / "rtl" / "ocapick_pkg.sv").write_text("localparam logic [15:0] DELIM = 16'h8AAD;\n")
    assert a != crossed.design_digest("model", "tt", tmp_path / "a", root)
    assert crossed.design_digest("model", "slow", tmp_path / "a", root) == "none"


def test_command_digest_missing_source(tmp_path):
    root = tmp_path / "root"
    write_sources(root)
    (root / "cells" / "ctle.spice").unlink()
    with pytest.raises(FileNotFoundError):
        crossed.source_digest("model", root)


def test_command_digest_reads_the_bring_up(tmp_path):
    root = tmp_path / "root"
    write_sources(root)
    write_header(tmp_path / "a", "tt", "tt", 27, 1.2)
    a = crossed.design_digest("model", "tt", tmp_path / "a", root)
    (root / "rtl" / "rx_train.sv").write_text("module rx_train; endmodule\n")
    b = crossed.design_digest("model", "tt", tmp_path / "a", root)
    (root / "bench" / "bringup.py").write_text("TRAIN_MIN_BITS = 31040\n")
    assert len({a, b, crossed.design_digest("model", "tt", tmp_path / "a", root)}) == 3


# ---- Code less its comments ---------------------------------------------------------------------

PYTHON = '''"""Module docstring."""
import math


def rate(log_e):
    """A rate from its natural log."""
    return max(math.exp(log_e), 1e-300)     # floor
'''

PYTHON_COMMENTED = '''# --------------------------------------------------------------------
# model.py: another banner
# --------------------------------------------------------------------
"""Another module docstring,
over two lines."""
import math

# rates
def rate(log_e):
    """Another docstring."""

    # floor at 1e-300
    return max(math.exp(log_e),
               1e-300)
'''


def test_python_code_less_comments():
    assert crossed.python_code(PYTHON) == crossed.python_code(PYTHON_COMMENTED)


@pytest.mark.parametrize("old,new", [
    ("1e-300)", "1e-200)"),                     # a value
    ("math.exp", "math.expm1"),                 # a call
    ("import math\n", "import math\nFLOOR = 1\n"),  # a statement
    ("    return", "    x = 'text'\n    return"),     # a string that is no docstring
])
def test_python_code_sees_code(old, new):
    assert crossed.python_code(PYTHON) != crossed.python_code(PYTHON.replace(old, new, 1))


def test_python_code_bare_string_after_docstring():
    a = crossed.python_code('def f():\n    """doc"""\n    return 1\n')
    b = crossed.python_code('def f():\n    """doc"""\n    "more"\n    return 1\n')
    assert a != b


def test_code_text_unparsed_python(tmp_path):
    path = tmp_path / "broken.py"
    path.write_text("def f(:\n    # comment\n")
    assert crossed.code_text(path) == path.read_text()


SPICE = """* ===================
* ctle.spice: two-stage CTLE
* ===================
.subckt ctle inp inn outp outn vdd vss
* vbn to both stages' tails
xcwvbn  vbn  vss  cparasitic C=15f
.ends ctle
"""


def test_spice_code():
    commented = (SPICE.replace("* vbn to both stages' tails", "* another comment\n   * indented")
                 .replace("C=15f", "C=15f    ; wire estimate").replace("xcwvbn  vbn", "xcwvbn vbn"))
    assert crossed.spice_code(SPICE) == crossed.spice_code(commented)
    assert crossed.spice_code(SPICE) != crossed.spice_code(SPICE.replace("C=15f", "C=16f"))
    assert "ctle.spice" not in crossed.spice_code(SPICE)


SV = """// ==========
// ocapick_pkg.sv: constants
// ==========
package ocapick_pkg;
  localparam logic [15:0] DELIM  = 16'h1AEF;   // delimiter
  /* a block
     comment */
  localparam string NAME = "a // b";
endpackage
"""


def test_sv_code():
    commented = SV.replace("// delimiter", "// another").replace("a block", "one more") \
        .replace("DELIM  =", "DELIM =")
    assert crossed.sv_code(SV) == crossed.sv_code(commented)
    assert crossed.sv_code(SV) != crossed.sv_code(SV.replace("1AEF", "8AAD"))
    assert crossed.sv_code(SV) != crossed.sv_code(SV.replace('"a // b"', '"a // c"'))
    assert "// b" in crossed.sv_code(SV) and "delimiter" not in crossed.sv_code(SV)


def test_command_digest_ignores_comments(tmp_path):
    root = tmp_path / "root"
    write_sources(root)
    (root / "bench" / "model.py").write_text(PYTHON)
    (root / "cells" / "ctle.spice").write_text(SPICE)
    (root / "rtl" / "ocapick_pkg.sv").write_text(SV)
    write_header(tmp_path / "a", "tt", "tt", 27, 1.2)
    a = crossed.design_digest("model", "tt", tmp_path / "a", root)
    (root / "bench" / "model.py").write_text(PYTHON_COMMENTED)
    (root / "cells" / "ctle.spice").write_text(SPICE.replace("tails", "tails, 100 um of M2"))
    (root / "rtl" / "ocapick_pkg.sv").write_text(SV.replace("// delimiter", "// line order"))
    cells = tmp_path / "a" / "spec" / "model" / "tt" / "cells.spice"
    cells.write_text("* leaf netlists\n" + cells.read_text())
    assert crossed.design_digest("model", "tt", tmp_path / "a", root) == a
    (root / "bench" / "model.py").write_text(PYTHON.replace("1e-300", "1e-200"))
    assert crossed.design_digest("model", "tt", tmp_path / "a", root) != a


# ---- Corners ------------------------------------------------------------------------------------

def test_corners_of():
    assert crossed.corners_of("model")[-1] == "slow_cold"
    assert "slow_cold" not in crossed.corners_of("ctle")
    assert crossed.corners_of("ctle") == list(crossed.CROSSINGS) + list(crossed.LOCKED)


def test_model_verdict_locked_row_and_shared_limit():
    rows = {"burst_long_first_bit": ("model", "long_first_bit_error_mean", "", None, 1e-4, False,
                                     ("slow",)),
            "burst_long_first_bit_corners": ("model", "long_first_bit_error_mean", "", None, 1e-4,
                                             False, ())}
    holds, limit, source = crossed.model_verdict("long_first_bit_error_mean", (5.1e-4, 5.1e-4),
                                                 rows)
    assert holds is False and limit == "<= 0.0001"
    assert source == "row burst_long_first_bit (at slow), row burst_long_first_bit_corners"
