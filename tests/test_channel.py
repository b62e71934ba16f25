# ------------------------------------------------------------------------------------------------
# test_channel.py: the channel model and its ngspice form
# ------------------------------------------------------------------------------------------------
import importlib.util
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import channel as ch  # noqa: E402

# bench/channel.py under its own name, apart from model.channel
_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "bench" / "channel.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def two_port(f, s21):
    """A reciprocal, matched two-port with the given S21 at frequencies f."""
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s)


# --- loss_db ---

def test_loss_db_known_networks():
    net = two_port([1e9, 2e9], [0.5, 0.25])
    assert ch.loss_db(net, 1e9) == pytest.approx(6.0206, abs=1e-4)
    assert ch.loss_db(net, 2e9) == pytest.approx(12.0412, abs=1e-4)
    assert ch.loss_db(net, 1.5e9) == pytest.approx(9.0309, abs=1e-4)      # linear in dB
    rising = two_port([1e9, 2e9], [0.25, 0.5])                              # the other order
    assert ch.loss_db(rising, 1e9) == pytest.approx(12.0412, abs=1e-4)
    assert ch.loss_db(two_port([1e9, 2e9], [1.0, 1.0]), 1e9) == pytest.approx(0.0, abs=1e-12)


def test_loss_db_garbled():
    net = two_port([1e9, 2e9], [0.5, 0.25])
    for f in (0.5e9, 3e9, float("nan")):
        with pytest.raises(ValueError):
            ch.loss_db(net, f)
    with pytest.raises(ValueError):
        ch.loss_db(None, 1e9)
    with pytest.raises(ValueError):
        ch.loss_db(skrf.Network(frequency=net.frequency, s=np.full((2, 1, 1), 0.1)), 1e9)
    with pytest.raises(ValueError):
        ch.loss_db(two_port([1e9, 2e9], [0.0, 0.5]), 1e9)


# --- the two channels ---

@pytest.mark.parametrize("name,db", [("short", 4.0), ("long", 14.0)])
def test_channel_loss_at_1ghz(name, db):
    net = ch.channel(name)
    assert ch.loss_db(net, 1e9) == pytest.approx(db, abs=0.01)
    assert ch.loss_db(net, 2e9) > ch.loss_db(net, 1e9) > ch.loss_db(net, 0.5e9)
    assert np.allclose(net.s[:, 0, 1], net.s[:, 1, 0])                   # reciprocal


def test_channel_constants():
    long, short = ch.line("long"), ch.line("short")
    assert 1.5e-9 <= long.flight <= 2.0e-9
    assert short.flight < long.flight
    for ln in (long, short):
        assert np.sqrt(ln.l_ext / ln.c) == pytest.approx(50.0, rel=1e-12)
        c = ln.c_complex(1e9)
        assert c.real == pytest.approx(ln.c, rel=1e-9)                     # C at 1 GHz
        assert -c.imag / c.real == pytest.approx(ln.tan_d, rel=1e-9)        # tan_d at 1 GHz
        # G = w C tan_d over the band, to within the Debye form's slow drift
        for f in (1e8, 1e10):
            y = ln.y_shunt(f)
            assert y.real / (2 * np.pi * f * ln.c * ln.tan_d) == pytest.approx(1.0, abs=0.08)
        z = ln.z_series(1e9) - ln.r_dc - 2j * np.pi * 1e9 * ln.l_ext
        assert z.real == pytest.approx(ln.r_s * np.sqrt(1e9)) and z.imag == pytest.approx(z.real)
    with pytest.raises(ValueError):
        ch.line("medium")


def test_link_includes_pads():
    for name in ("short", "long"):
        assert ch.loss_db(ch.link(name)) > ch.loss_db(ch.channel(name))


# --- transfer and pulse response ---

@pytest.mark.parametrize("name", ["short", "long"])
def test_transfer_equals_skrf_link(name):
    f = np.array([50e6, 1e9, 3.33e9, 10e9])
    freq = skrf.Frequency.from_f(f, unit="Hz")
    ln = ch.line(name)
    assert np.allclose(2 * ch.transfer(ln, f), ch.link(name, freq).s[:, 1, 0], rtol=1e-9)
    assert np.allclose(2 * ch.transfer(ln, f, c_pad=0), ch.channel(name, freq).s[:, 1, 0], rtol=1e-9)


def test_transfer_dc():
    ln = ch.line("long")
    assert ch.transfer(ln, [0.0])[0] == pytest.approx(50 / (100 + ln.r_dc * ln.length))


def lossless():
    return replace(ch.line("long"), r_dc=0.0, r_s=0.0, tan_d=0.0)


def test_pulse_response_lossless_line():
    # matched, no pads: the receiver sees half the EMF (the swing, 0.8 V) one flight time later
    ln = lossless()
    t, v = ch.pulse_response(ln, c_pad=0, t_stop=16e-9, f_max=500e9)
    want = ch.trapezoid(t, 0.5e-9 + ln.flight, ch.UI, ch.EDGE, ch.SWING)
    assert np.max(np.abs(v - want)) < 0.01 * ch.SWING
    assert v.max() == pytest.approx(0.8, abs=0.005)
    assert t[np.argmax(v > 0.4)] == pytest.approx(0.5e-9 + ln.flight + ch.EDGE / 2, abs=2e-12)


def test_step_response_settles_to_dc_divider():
    ln = ch.line("long")
    t, v = ch.step_response(ln, t_stop=128e-9)
    dc = 2 * ch.SWING * 50 / (100 + ln.r_dc * ln.length)
    assert v[np.searchsorted(t, 100e-9)] == pytest.approx(dc, rel=0.01)
    assert v[np.searchsorted(t, 0.5e-9 + ln.flight - 50e-12)] == pytest.approx(0.0, abs=1e-3)


def test_long_pulse_is_smaller_and_later_than_short():
    ts, vs = ch.pulse_response("short")
    tl, vl = ch.pulse_response("long")
    assert vl.max() < 0.6 * vs.max()
    assert tl[np.argmax(vl)] - ts[np.argmax(vs)] == pytest.approx(
        ch.line("long").flight - ch.line("short").flight, abs=0.15e-9)


# --- the written channel ---

@pytest.mark.parametrize("name", ["short", "long"])
def test_written_channel_follows_the_model(name):
    f = np.array([10e6, 100e6, 1e9, 2e9, 5e9])
    ln = ch.line(name)
    h = ch.transfer(ln, f)
    err_db = 20 * np.log10(np.abs(ch.ladder_transfer(name, f) / h))
    loss = -20 * np.log10(np.abs(2 * h))
    # lumped loss sections (at most 0.6 dB each at 1 GHz): within 0.1 dB to 1 GHz; the error
    # grows about as f^2, to 2.5 % of the loss at 2 GHz and 12 % at 5 GHz (the long line's 36 dB,
    # where little of the pulse is left; bench/channel.py prints the pulse's difference)
    assert np.all(np.abs(err_db) < [0.1, 0.1, 0.1, 0.025 * loss[3], 0.12 * loss[4]])
    lad = ch.ladder(name)
    assert lad["skin_fit_err"] < 0.05 and lad["diel_fit_err"] < 0.05
    # T lines carry L and C_inf: total flight equals the model's within a segment's loss part
    assert lad["t_t"] * lad["segments"] == pytest.approx(np.sqrt(ln.l_ext * lad["c_inf"]) * ln.length)


def test_write_spice(tmp_path):
    path = ch.write_spice("short", tmp_path / "chan_short.spice", generator="tests")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* Generated by tests")
    assert "\n.subckt chan_short inp inn outp outn\n" in path.read_text()
    assert lines[-1] == ".ends chan_short"
    elements = [ln for ln in lines if ln and ln[0] in "RLCT"]
    segments, per_leg = ch.ladder_elements("short")
    assert len(elements) == 2 * per_leg
    tl = [ln for ln in elements if ln.startswith("T")]
    assert len(tl) == 2 * (segments + 1) and all("rel=10" in ln for ln in tl)
    # both legs end on their own ports, and no element joins the legs
    assert any(ln.split()[3] == "outp" for ln in tl) and any(ln.split()[3] == "outn" for ln in tl)
    for ln in elements:
        nodes = ln.split()[1:3] if ln[0] != "T" else ln.split()[1:5:2]
        legs = {n[0] for n in nodes if n not in ("0",)} - {"i", "o"}
        ports = {n for n in nodes if n in ("inp", "inn", "outp", "outn")}
        assert len(legs | {p[-1] for p in ports}) <= 1


# --- the bench's deck and its readers ---

# Two-ports with a known |S21| in 50 ohm a leg: 1 kohm in series (S21 = 100 / 1100, 20.828 dB;
# with the 200 fF pads left in the ac run it reads 20.859 dB), and a matched 10 dB pi attenuator,
# which reads 10 dB only between 50 ohm ends.
KNOWN = """* known two-ports for tests/test_channel.py
.subckt chan_series inp inn outp outn
R1 inp outp 1000
R2 inn outn 1000
.ends chan_series
.subckt chan_pi inp inn outp outn
R1 inp 0 96.2475
R2 inp outp 71.1512
R3 outp 0 96.2475
R4 inn 0 96.2475
R5 inn outn 71.1512
R6 outn 0 96.2475
.ends chan_pi
"""


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.mark.parametrize("name,s21", [("series", 100 / 1100), ("pi", 10 ** (-10 / 20))])
def test_deck_reads_known_two_ports(tmp_path, name, s21):
    need_ngspice()
    subckt = tmp_path / "known.spice"
    subckt.write_text(KNOWN)
    t, v, loss = bench.simulate(name, subckt, tmp_path, 3e-9)
    assert loss == pytest.approx(-20 * np.log10(s21), abs=2e-3)
    # pulse: 2 x 0.8 V of differential EMF, so 0.8 V x S21 on the load, positive, in its UI
    on = (t > bench.T0 + ch.EDGE + 0.1e-9) & (t < bench.T0 + ch.UI - 0.1e-9)
    assert v[on] == pytest.approx(ch.SWING * s21, rel=1e-3)
    assert np.max(np.abs(v[t < bench.T0])) < 1e-6
    assert np.max(np.abs(v[t > bench.T0 + ch.UI + ch.EDGE + 0.2e-9])) < 1e-3 * ch.SWING * s21


def test_deck_fails_without_the_channel(tmp_path):
    need_ngspice()
    subckt = tmp_path / "known.spice"
    subckt.write_text(KNOWN)
    with pytest.raises(RuntimeError):
        bench.simulate("long", subckt, tmp_path, 3e-9)              # no chan_long in the file
    with pytest.raises(RuntimeError):
        bench.simulate("pi", tmp_path / "missing.spice", tmp_path, 3e-9)


def test_read_loss():
    assert bench.read_loss("x\nspice_loss = 1.400000e+01\n") == pytest.approx(14.0)
    assert bench.read_loss("spice_loss = 4.02\n") == pytest.approx(4.02)
    for log in ("", "loss = 14\n", "spice_loss = nan\n", "spice_loss = inf\n",
                "spice_loss = abc\n", "spice_loss =\n"):
        with pytest.raises(RuntimeError):
            bench.read_loss(log)


def test_read_wave(tmp_path):
    t = np.arange(200) * 1e-12
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([t, np.sin(t * 1e10)]), header="time v", comments="")
    tw, vw = bench.read_wave(good)
    assert len(tw) == 200 and vw[100] == pytest.approx(np.sin(1e-10 * 1e10))
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([t[:50], t[:50]]), header="time v", comments="")
    bad = tmp_path / "bad.txt"
    np.savetxt(bad, np.column_stack([t, np.where(t > 1e-10, np.nan, 0.0)]), header="time v",
               comments="")
    text = tmp_path / "text.txt"
    text.write_text("time v\nerror: no data\n")
    for path in (tmp_path / "missing.txt", short, bad, text):
        with pytest.raises(RuntimeError):
            bench.read_wave(path)
