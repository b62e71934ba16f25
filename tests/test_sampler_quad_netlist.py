# ------------------------------------------------------------------------------------------------
# test_sampler_quad_netlist.py: the extracted quad's finger merge
# ------------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("quad_netlist", ROOT / "cells" / "sampler_quad_netlist.py")
quad_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quad_netlist)


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    target = tmp_path_factory.mktemp("quad") / "sim.spice"
    quad_netlist.main(str(CASES / "quad_flat_fingers.spice"), str(target))
    return target.read_text().splitlines()


def params(line):
    return dict(x.split("=") for x in line.split() if "=" in x)


def test_fingers_merge_into_m(lines):
    mos = [l for l in lines if "sg13_lv_nmos" in l]
    assert len(mos) == 1
    p = params(mos[0])
    assert p["m"] == "3" and p["w"] == "1.5u" and p["pre_layout"] == "0"


def test_reversed_finger_keeps_its_areas_on_their_nets(lines):
    # a_10_20 takes 0.285, 0.285 and 0.51 um2 from the three fingers, the second one's from its
    # source, since that finger is drawn the other way round; vss takes the rest
    p = params(next(l for l in lines if "sg13_lv_nmos" in l))
    assert quad_netlist.number(p["ad"]) == pytest.approx((0.285 + 0.285 + 0.51) / 3 * 1e-12)
    assert quad_netlist.number(p["as"]) == pytest.approx((0.51 + 0.51 + 0.285) / 3 * 1e-12)


def test_names_plain_values_kept_subckt_named(lines):
    assert lines[1].split()[:2] == [".subckt", "sampler_quad"]
    assert any(l.startswith("C3 sampler_0_m1_n5_7 a_10_20 2.1e-17") for l in lines)
    assert not any("#" in l or "/" in l for l in lines[1:])


def test_tiny_capacitors_dropped_and_floating_pieces_tied(lines):
    assert not any(l.startswith("C1 ") for l in lines)
    assert "Rfloat0 a_n99_9 vss 1e15" in lines
    assert lines[-1] == ".ends"
