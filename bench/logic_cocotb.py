# ------------------------------------------------------------------------------------------------
# logic_cocotb.py: rx_logic's trim and training loops around the model
# ------------------------------------------------------------------------------------------------
import functools
import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, First, Timer

import bringup
from model import rtl
from model.bitlane import BitLane
from model.chain import ChannelModel
from model.frontend import FrontEnd, load
from model.link import SPU
from model.prbs import PERIOD, prbs7

# ================================================================================================
# Interface (doc/registers.rst, sections 2 and 6)
# ================================================================================================

CONTROL, STATUS, ERROR, CAL_FAIL, CTLE = 0x00, 0x01, 0x02, 0x03, 0x05
TRIM0, TIMEOUT, TRAIN, MARGIN0         = 0x06, 0x0C, 0x0F, 0x10
MARGIN_PATH                            = 0x18
TRIM_START, TRAIN_START                = 0x01, 0x02

# STATUS bits
CAL_BUSY, TRAIN_BUSY, LOCKED, PATH_ODD = 0, 1, 2, 3
CAL_DONE, TRAIN_DONE, TRAIN_FAIL       = 4, 5, 6

# TRAIN bits
NO_DELIMITER, BURST_ENDED, NO_CODE = 4, 5, 6

RUNMAX        = 32               # register reset value
CTLE_RESET    = 3                # register reset value
TIMEOUT_STEPS = 64               # register reset value: 4096 cycles
TIMEOUT_UNIT  = 64
TRIM_TAIL     = 48               # cycles past the time-out: the flush and the sign wait
IDLE, ZERO    = 0, -1            # TX symbols: electrical idle, steady logic 0

OUTPUTS = ["rdata", "tc", "cb", "tr", "word", "word_valid", "ck125", "locked", "path_odd",
           "matched", "early", "late", "cal_busy", "cal_fail", "train_busy", "train_fail"]

# ================================================================================================
# Bench figures
# ================================================================================================

CLOCK_NS        = 4              # ck250
RESET_CYCLES    = 4
RESIDUAL_MAX_V  = 10e-3          # the residual-offset limit after trim
PASS_STEP_LSB   = 2              # one scan step of the training

# Sampler offset spread: the sampler bench's 30 mismatch samples at slow_cold (120 trim codes,
# standard deviation 4.45 codes) times the LSB there (2.65 mV, bench/blocks.py at slow_cold).
SIGMA_OFFSET_V  = 11.8e-3
STUCK_OFFSET_V  = 0.30           # beyond the trim's reach of 63 LSB (about 0.17 V)
STUCK_SAMPLER   = 1

# Noise once the training burst is picked, for train_no_code: every 256-bit window at k = 0
# sees errors (several per cent of bits at the short channel's best code), while the other
# path's zero runs stay far below the 16 that end a training burst.
NO_CODE_NOISE_V = 50e-3

TRAIN_PHASE_UI  = 0.0            # even samples at the eye centre of the model's code
SHORT_BURST     = 8000           # payload bits of a burst that ends mid-training
REGISTER_CB     = 6              # CTLE register code of the failing trainings
BURST_END       = 64             # cycles for a training burst's end on steady 0, with margin

# Even on the crossings, so that only odd matches and the picker keeps it.
ODD_KEPT_CHANNEL  = "short"
ODD_KEPT_PHASE_UI = 0.5

# Phases at which the rule of one path, with the picker's tie keeping even, trained the short
# channel to too little boost on the model at tt (doc/notes/logic-training-phase.md).
MISLED_PHASES_UI = (0.35, 0.40, 0.45)
FIRST_BIT_MAX    = 1e-4          # the locked first-bit row, model

SEEDS = {
    "trim_offsets":       (31, 32, 33, 34),
    "cal_stuck":          41,
    "cal_data":           42,
    "idle_after_trim":    43,
    "train_long":         51,
    "train_short":        52,
    "train_odd_kept":     53,
    "train_phase_misled": 54,
    "train_no_delimiter": 61,
    "train_burst_ends":   62,
    "train_no_code":      63,
}


class Failure(AssertionError):
    """A check of the logic that failed: the case's FAIL line."""


# ================================================================================================
# Configuration and models
# ================================================================================================

_config, _models = {}, {}


def config():
    if not _config:
        path = os.environ.get(bringup.CONFIG_VAR)
        if not path:
            raise RuntimeError(f"{bringup.CONFIG_VAR} is not set")
        _config.update(json.loads(Path(path).read_text()))
    return _config


def channel_model(channel):
    """(ChannelModel, the model's own code) for a channel, built once a simulation."""
    if channel not in _models:
        cfg = config()
        if "fe" not in _models:
            _models["fe"] = FrontEnd(load(cfg["blocks"]))
        fe = _models["fe"]
        tc = cfg.get("tc")
        cm = ChannelModel(fe, channel, tc=fe.best_tc if tc is None else tc)
        # A caller that has already chosen the model's code gives it, which saves the eight eyes
        # of the choice; the lane's phase counts from that code's eye centre either way.
        code = cfg.get("centre_code")
        if code is None:
            code, _ = cm.choose_code()
        # the caller's fine centre of that code's eye, found on the same blocks and channel
        if cfg.get("centre_q") is not None:
            cm.eye(code).keep_centre(cfg["centre_q"])
        _models[channel] = (cm, int(code))
    return _models[channel]


def make_lane(channel, phase_ui, seed, offsets_v=(0, 0, 0, 0)):
    cm, code = channel_model(channel)
    return BitLane(cm, channel, phase_ui, seed, offsets_v=offsets_v, centre_code=code)


def eye_centre(cm):
    """Grid phase of the eye centre that a lane's phase counts from (the model's own code)."""
    own, code = channel_model(cm.channel)
    if own is not cm:
        raise RuntimeError("a lane on a channel model this simulation did not build")
    return own.eye(code).centre(fine=True)


def phase_seed(seed, k):
    """The noise seed of the lane at a sweep's k-th phase, its own stream from the run's seed."""
    return int(np.random.SeedSequence([int(seed), k]).generate_state(1)[0])


_scans, _openings = {}, {}


def openings(cm, q, noise_v):
    """bringup.model_openings, kept for the simulation: a sweep's odd phases are often other
    phases' even ones."""
    key = (cm.channel, q, noise_v)
    if key not in _openings:
        _openings[key] = bringup.model_openings(cm, q, noise_v)
    return _openings[key]


def first_bit_mean(channel, code):
    """The model's first-payload-bit error mean at a CTLE code, over the burst scan's steps."""
    if (channel, code) not in _scans:
        cm, _ = channel_model(channel)
        _scans[(channel, code)] = cm.burst(rtl.delimiter(), code=code)[1].summary()[
            "first_bit_error_mean"]
    return _scans[(channel, code)]


# ================================================================================================
# Line, bus and the lane loop
# ================================================================================================

def symbols(bits):
    return 2 * np.asarray(bits, dtype=int) - 1


def training_burst(payload_bits, zeros=RUNMAX):
    """Steady 0, the delimiter, PRBS7 from seed 7Fh (doc/registers.rst, section 6)."""
    word = rtl.delimiter()
    delim = [(word >> i) & 1 for i in range(16)]
    return np.concatenate([np.full(zeros, ZERO), symbols(delim), symbols(prbs7(payload_bits))])


class Line:
    """TX symbols queued for the lane; the fill once the queue runs dry."""

    def __init__(self):
        self.queue = np.zeros(0, dtype=int)
        self.fill = IDLE

    def send(self, syms):
        self.queue = np.concatenate([self.queue, np.asarray(syms, dtype=int)])

    def clear(self):
        self.queue = np.zeros(0, dtype=int)

    def take(self):
        out, self.queue = self.queue[:8], self.queue[8:]
        if out.size < 8:
            out = np.concatenate([out, np.full(8 - out.size, self.fill)])
        return out


class Bench:
    """rx_logic with its clock, bus and the lane on d: at each falling edge the lane takes 8 TX
    symbols with the cb and tr now on the pins and drives d."""

    def __init__(self, dut):
        self.dut = dut
        self.pins = {name: getattr(dut, name) for name in OUTPUTS}
        self.inner = {name: getattr(dut, name) for name in ("match_e", "match_o", "pick",
                                                             "armed_e", "armed_o", "train_wait")}
        self.line = Line()
        self.lane = None
        self.n = 0
        self.unknown = 0
        self.driver = None
        self.codes = None              # cb and tr as last read
        self.moved = True              # cb or tr changed since

    def pin(self, name):
        v = (self.pins[name] if name in self.pins else self.inner[name]).value
        if not v.is_resolvable:
            raise Failure(f"{name} is unknown at cycle {self.n}")
        return int(v)

    async def edge(self, count=1):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    # The codes are read again only after they change, because reading a bus is the costliest
    # part of a cycle in cocotb and they change about once in 44 cycles.
    async def _watch(self, sig):
        while True:
            await sig.value_change
            self.moved = True

    # d is written at once rather than in the time step's ReadWrite phase, which spares a
    # callback a cycle: only the capture flops read d, on the rising edge.
    async def _drive(self):
        cb, tr, d = self.pins["cb"], self.pins["tr"], self.dut.d
        falling = FallingEdge(self.dut.clk)
        while True:
            await falling
            if self.moved:
                self.moved = False
                c, t = cb.value, tr.value
                if not (c.is_resolvable and t.is_resolvable):
                    raise RuntimeError(f"cb or tr unknown at cycle {self.n}")
                self.codes = (int(c), int(t))
            d.value = Immediate(self.lane.cycle(self.line.take(), *self.codes))
            self.n += 1

    async def reset(self, lane):
        """A new lane with the line in electrical idle, and a reset."""
        dut = self.dut
        self.lane = lane
        self.line.clear()
        self.line.fill = IDLE
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        if self.driver is None:
            dut.d.value = 0
            # the simulator's own clock: cocotb's Python clock costs two writes a cycle
            Clock(dut.clk, CLOCK_NS, unit="ns", impl="gpi").start()
            for name in ("cb", "tr"):
                cocotb.start_soon(self._watch(self.pins[name]))
            self.driver = cocotb.start_soon(self._drive())
        await self.edge(RESET_CYCLES)
        dut.rst_n.value = 1
        await self.edge()
        self.unknown += sum(not self.pins[p].value.is_resolvable for p in OUTPUTS)

    async def write(self, addr, value):
        dut = self.dut
        await self.edge()
        dut.addr.value, dut.wdata.value, dut.we.value = addr, value, 1
        await self.edge()
        dut.we.value = 0

    async def read(self, addr):
        self.dut.addr.value = addr
        await self.edge()
        v = self.pins["rdata"].value
        if not v.is_resolvable:
            raise Failure(f"register {addr:02X}h reads unknown")
        return int(v)

    async def until(self, cond, limit, what):
        for _ in range(limit):
            if cond():
                return
            await self.edge()
        raise Failure(f"{what} not within {limit} cycles")


# ================================================================================================
# Sequences
# ================================================================================================

async def trim(b, timeout_cycles=TIMEOUT_STEPS * TIMEOUT_UNIT):
    """TRIM_START with the line as it is; the cycles from the write until CAL_BUSY falls."""
    await b.write(CONTROL, TRIM_START)
    t0 = b.n - 1
    if not b.pin("cal_busy"):
        raise Failure("CAL_BUSY low after TRIM_START")
    await b.until(lambda: not b.pin("cal_busy"), timeout_cycles + TRIM_TAIL, "the trim's end")
    return b.n - t0


async def start_training(b):
    """Steady 0 for RUNMAX + 16 UI, then TRAIN_START."""
    b.line.fill = ZERO
    await b.edge((RUNMAX + 16) // 8)
    await b.write(CONTROL, TRAIN_START)
    if not b.pin("train_busy"):
        raise Failure("TRAIN_BUSY low after TRAIN_START")


async def finish_training(b, limit, on_pick=None):
    """Wait for TRAIN_BUSY to fall; the cycles from the pick (None when none came). The wait
    takes the edges of the training's state, not every cycle, to spare the simulation."""
    end = b.n + limit
    wait, busy = b.inner["train_wait"], b.pins["train_busy"]

    async def until_edge(sig):
        if b.n < end:
            await First(sig.falling_edge, Timer(CLOCK_NS * (end - b.n), unit="ns"))
        await b.edge()

    picked = None
    if b.pin("train_busy") and b.pin("train_wait"):
        await until_edge(wait)
    if b.pin("train_busy") and not b.pin("train_wait"):
        picked = b.n
        if on_pick:
            on_pick()
        await until_edge(busy)
    if b.pin("train_busy"):
        raise Failure(f"training not over within {limit} cycles")
    return None if picked is None else b.n - picked


async def readback(b):
    """Every register the bring-up needs, checked against the pins."""
    regs = {"status": await b.read(STATUS), "error": await b.read(ERROR),
            "cal_fail": await b.read(CAL_FAIL), "ctle": await b.read(CTLE),
            "trim": [await b.read(TRIM0 + i) for i in range(4)], "train": await b.read(TRAIN),
            "margin": [await b.read(MARGIN0 + n) for n in range(bringup.CODES)],
            "margin_path": await b.read(MARGIN_PATH)}
    why = []
    if regs["error"]:
        why.append(f"ERROR reads {regs['error']:02X}h")
    if regs["ctle"] != b.pin("cb"):
        why.append(f"CTLE {regs['ctle']} but cb {b.pin('cb')}")
    tr = b.pin("tr")
    for i, code in enumerate(regs["trim"]):
        if code != (tr >> (7 * i)) & 0x7F:
            why.append(f"TRIM{i} {code:02X}h but tr {(tr >> (7 * i)) & 0x7F:02X}h")
    if regs["cal_fail"] != b.pin("cal_fail"):
        why.append(f"CAL_FAIL {regs['cal_fail']:X} but cal_fail {b.pin('cal_fail'):X}")
    for bit, name in ((CAL_BUSY, "cal_busy"), (TRAIN_BUSY, "train_busy"), (LOCKED, "locked"),
                      (PATH_ODD, "path_odd"), (TRAIN_FAIL, "train_fail")):
        if (regs["status"] >> bit) & 1 != b.pin(name):
            why.append(f"STATUS bit {bit} disagrees with {name}")
    if why:
        raise Failure("read-back: " + "; ".join(why))
    return regs


async def train_once(b, payload_bits=bringup.TRAIN_MIN_BITS):
    """Steady 0, TRAIN_START, a training burst, read-back. Returns (registers, training cycles
    after the pick, 0 when no burst was picked)."""
    await start_training(b)
    b.line.send(training_burst(payload_bits))
    t_train = await finish_training(b, TIMEOUT_STEPS * TIMEOUT_UNIT + payload_bits // 8 + 256)
    regs = await readback(b)
    expect_done(regs, TRAIN_DONE)
    return regs, t_train or 0


async def bring_up(b, payload_bits=bringup.TRAIN_MIN_BITS):
    """Trim in electrical idle, steady 0, training on a training burst, read-back.
    Returns (registers, trim cycles, training cycles after the pick)."""
    b.line.fill = IDLE
    t_trim = await trim(b)
    regs, t_train = await train_once(b, payload_bits)
    expect_done(regs, CAL_DONE)
    return regs, t_trim, t_train


async def next_phase(b, lane):
    """A new lane with the line at steady 0, once the burst under way has ended on its zero
    run, and CTLE back at its reset code, as after a power-up at the new phase."""
    b.line.clear()
    b.line.fill = ZERO
    b.lane = lane
    await b.until(lambda: not b.pin("locked"), BURST_END, "the last burst's end")
    await b.write(CTLE, CTLE_RESET)


def expect_done(regs, *bits):
    missing = [bit for bit in bits if not (regs["status"] >> bit) & 1]
    if missing:
        raise Failure(f"STATUS {regs['status']:02X}h lacks bit {missing}")


def record_of(regs, lane, phase_ui, cycles, with_openings=True):
    """The bring-up record of a phase: registers, the training's cycles, and the model's
    opening at each code at both paths' phases, each wrapped into the UI around the eye centre
    that the lane's phase counts from (doc/notes/logic-training-phase.md); without openings,
    None in their place."""
    cm = lane.model
    q_centre = eye_centre(lane.model)
    q_even = bringup.wrap_q(lane.q_even, q_centre)
    q_odd = bringup.wrap_q(lane.q_odd, q_centre)
    return {"phase_ui": float(phase_ui), "ctle": regs["ctle"], "trim_codes": regs["trim"],
            "cal_fail": regs["cal_fail"], "status": regs["status"], "train": regs["train"],
            "margin_regs": regs["margin"], "margin_path": regs["margin_path"], "cycles": cycles,
            "openings_even_v": openings(cm, q_even, lane.noise_v) if with_openings else None,
            "openings_odd_v": openings(cm, q_odd, lane.noise_v) if with_openings else None,
            "phase_even_ui": (q_even - q_centre) / SPU, "phase_odd_ui": (q_odd - q_centre) / SPU,
            "lsb_v": cm.fe.lsb}


def residuals(lane, codes):
    """Each sampler's threshold at its trimmed code less the CTLE's output in idle, V."""
    fe = lane.fe
    idle = float(fe.compress(0.0))
    return [fe.threshold(bringup.code_bits(c), off) - idle for c, off in zip(codes, lane.offsets)]


def trimmed(regs):
    return [bringup.signed_code(c) for c in regs["trim"]]


def expect_restored(regs, codes, cb, cause_bit):
    """A failed training: TRAIN_FAIL with its cause alone, the register code and the trims."""
    expect_done(regs, TRAIN_DONE)
    why = []
    if not (regs["status"] >> TRAIN_FAIL) & 1:
        why.append("TRAIN_FAIL clear")
    causes = (regs["train"] >> NO_DELIMITER) & 7
    if causes != 1 << (cause_bit - NO_DELIMITER):
        why.append(f"TRAIN reads {regs['train']:02X}h")
    if regs["ctle"] != cb:
        why.append(f"CTLE {regs['ctle']} not the register's {cb}")
    if trimmed(regs) != codes:
        why.append(f"trims {trimmed(regs)} not the trimmed {codes}")
    if why:
        raise Failure("; ".join(why))


# ================================================================================================
# Cases
# ================================================================================================

def case(func):
    """A cocotb test that writes its case line to the records file; a check that fails is a
    FAIL line and a failed test, anything else a test that errors with no line."""
    @functools.wraps(func)
    async def run(dut):
        b = Bench(dut)
        name = func.__name__.removeprefix("case_")
        try:
            detail, ok = await func(b), True
        except Failure as err:
            detail, ok = str(err), False
        rec = {"case": name, "pass": ok, "detail": " ".join(str(detail).split()),
               "unknown": b.unknown, "cycles": b.n}
        with open(config()["records"], "a") as f:
            f.write(json.dumps(rec) + "\n")
        if not ok:
            raise Failure(detail)
    return cocotb.test(run)


@case
async def case_trim_offsets(b):
    worst, codes_all = [], []
    for seed in SEEDS["trim_offsets"]:
        offsets = np.random.default_rng(seed).normal(0.0, SIGMA_OFFSET_V, 4)
        await b.reset(make_lane("short", TRAIN_PHASE_UI, seed, offsets))
        cycles = await trim(b)
        regs = await readback(b)
        expect_done(regs, CAL_DONE)
        codes = trimmed(regs)
        res = residuals(b.lane, codes)
        codes_all.append(codes)
        worst.append(max(abs(r) for r in res))
        if regs["cal_fail"]:
            raise Failure(f"seed {seed}: CAL_FAIL {regs['cal_fail']:X} with offsets "
                          f"{np.round(offsets * 1e3, 1).tolist()} mV")
        if worst[-1] > RESIDUAL_MAX_V:
            raise Failure(f"seed {seed}: residuals {np.round(np.array(res) * 1e3, 2).tolist()} mV")
    return f"worst_residual_mv={np.round(np.array(worst) * 1e3, 2).tolist()} codes={codes_all} " \
           f"cycles={cycles}"


@case
async def case_cal_stuck(b):
    seed = SEEDS["cal_stuck"]
    offsets = np.random.default_rng(seed).normal(0.0, SIGMA_OFFSET_V, 4)
    offsets[STUCK_SAMPLER] = STUCK_OFFSET_V
    await b.reset(make_lane("short", TRAIN_PHASE_UI, seed, offsets))
    cycles = await trim(b)
    regs = await readback(b)
    expect_done(regs, CAL_DONE)
    codes = trimmed(regs)
    res = residuals(b.lane, codes)
    others = [abs(r) for i, r in enumerate(res) if i != STUCK_SAMPLER]
    if regs["cal_fail"] != 1 << STUCK_SAMPLER:
        raise Failure(f"CAL_FAIL {regs['cal_fail']:X}, expected {1 << STUCK_SAMPLER:X}")
    if codes[STUCK_SAMPLER] != 0 or regs["trim"][STUCK_SAMPLER] != 0:
        raise Failure(f"stuck sampler's code {regs['trim'][STUCK_SAMPLER]:02X}h, not 00h")
    if max(others) > RESIDUAL_MAX_V:
        raise Failure(f"residuals {np.round(np.array(res) * 1e3, 2).tolist()} mV")
    return f"cal_fail={regs['cal_fail']:X} codes={codes} worst_other_residual_mv=" \
           f"{max(others) * 1e3:.2f} cycles={cycles}"


@case
async def case_cal_data(b):
    seed = SEEDS["cal_data"]
    await b.reset(make_lane("short", TRAIN_PHASE_UI, seed))
    n = TIMEOUT_STEPS * TIMEOUT_UNIT * 8 + 512
    b.line.send(symbols(np.resize(prbs7(PERIOD), n)))
    cycles = await trim(b)
    regs = await readback(b)
    expect_done(regs, CAL_DONE)
    if regs["cal_fail"] != 0xF or any(regs["trim"]):
        raise Failure(f"CAL_FAIL {regs['cal_fail']:X}, trims {regs['trim']} with data on the line")
    return f"cal_fail={regs['cal_fail']:X} codes={trimmed(regs)} cycles={cycles}"


@case
async def case_idle_after_trim(b):
    # L3: TRAIN_START as soon as the trim ends, idle for the rest of the time-out, so a burst
    # found in the trimmed samplers' noise would be taken as the training burst.
    seed = SEEDS["idle_after_trim"]
    await b.reset(make_lane("short", TRAIN_PHASE_UI, seed))
    t0 = b.n + 1
    await trim(b)
    await b.write(CONTROL, TRAIN_START)
    seen = {"match_e": 0, "match_o": 0, "pick": 0, "locked": 0, "armed_e": 0, "armed_o": 0}
    idle = 0
    while b.n - t0 < TIMEOUT_STEPS * TIMEOUT_UNIT:
        for k in seen:
            seen[k] += b.pin(k)
        idle += 1
        await b.edge()
    if seen["match_e"] or seen["match_o"] or seen["pick"] or seen["locked"]:
        raise Failure(f"in idle after the trim: {seen}")
    b.line.fill = ZERO
    await b.edge((RUNMAX + 16) // 8)
    t_delim = b.n + RUNMAX // 8
    b.line.send(training_burst(bringup.TRAIN_MIN_BITS))
    picked = {}
    t_train = await finish_training(b, TIMEOUT_STEPS * TIMEOUT_UNIT + bringup.TRAIN_MIN_BITS // 8,
                                    on_pick=lambda: picked.setdefault("at", b.n))
    regs = await readback(b)
    if t_train is None or picked["at"] < t_delim:
        raise Failure(f"training burst not taken after the delimiter (pick {picked})")
    if (regs["status"] >> TRAIN_FAIL) & 1:
        raise Failure(f"training failed, TRAIN {regs['train']:02X}h")
    return f"idle_cycles={idle} armed_cycles_even={seen['armed_e']} odd={seen['armed_o']} " \
           f"pick_after_delimiter={picked['at'] - t_delim} cb={regs['ctle']}"


def check_trace(got, regs, b):
    """The training's read-back and trace against the rule and the model: the reasons it fails,
    the trace, and a line of figures."""
    tr = bringup.trace(got)
    rtl_m = got["margins"]
    half = [r["model_half_opening_lsb"] for r in tr["codes"]]
    table = " ".join(f"{c}:{rtl_m[c]}{'o' if got['margin_odd'][c] else 'e'}/{half[c]:.1f}"
                     for c in range(bringup.CODES))
    detail = (f"phase_ui={got['phase_ui']:g} cb={got['cb']} model_best={tr['model_best']} "
              f"kept_odd={got['kept_odd']} path_odd={got['path_odd']} "
              f"shortfall_lsb={tr['shortfall_lsb']:.2f} cal_fail={got['cal_fail']:X} "
              f"train_cycles={got['cycles']} code:rtl/model_lsb {table}")
    why = []
    if got["cal_fail"] or got["train_fail"]:
        why.append(f"cal_fail {got['cal_fail']:X}, train_fail {got['train_fail']}")
    if None in rtl_m:
        why.append("a code not measured")
    elif got["cb"] != bringup.trained_code(rtl_m):
        why.append(f"the code chosen is not the centre of the codes within a step of the "
                   f"largest margin ({bringup.trained_code(rtl_m)})")
    if (regs["train"] & 7) != got["cb"] or got["path_odd"] != got["margin_odd"][got["cb"]]:
        why.append(f"TRAIN {regs['train']:02X}h disagrees with CTLE or MARGIN_PATH")
    if got["kept_odd"] != b.pin("path_odd"):
        why.append("STATUS disagrees with path_odd")
    if any(p and (m is None or m < 0) for m, p in zip(rtl_m, got["margin_odd"])):
        why.append(f"MARGIN_PATH {regs['margin_path']:02X}h marks a code without a margin")
    if half[tr["model_best"]] <= 0:
        why.append("the model's openings are all shut: the shortfall check tests nothing")
    if tr["shortfall_lsb"] > PASS_STEP_LSB:
        why.append(f"model opening at code {got['cb']} is {tr['shortfall_lsb']:.2f} LSB short "
                   f"of code {tr['model_best']}'s")
    return why, tr, detail


async def train_case(b, name, channel, phase_ui, seed):
    """Bring-up at a phase; the record as training_NAME.json and its trace checked."""
    await b.reset(make_lane(channel, phase_ui, seed))
    regs, _, t_train = await bring_up(b)
    path = Path(config()["out"]) / f"training_{name}.json"
    path.write_text(json.dumps(record_of(regs, b.lane, phase_ui, t_train), indent=1) + "\n")
    got = bringup.read_raw(path)
    why, tr, detail = check_trace(got, regs, b)
    return got, tr, why, detail


@case
async def case_train_long(b):
    _, _, why, detail = await train_case(b, "long", "long", TRAIN_PHASE_UI, SEEDS["train_long"])
    if why:
        raise Failure("; ".join(why) + " | " + detail)
    return detail


@case
async def case_train_short(b):
    _, _, why, detail = await train_case(b, "short", "short", TRAIN_PHASE_UI,
                                         SEEDS["train_short"])
    if why:
        raise Failure("; ".join(why) + " | " + detail)
    return detail


@case
async def case_train_odd_kept(b):
    # With odd kept at the pick, the trace reads the model at both paths' phases wrapped into
    # the UI, so its shortfall check reads open eyes (doc/notes/logic-training-phase.md).
    got, _, why, detail = await train_case(b, "odd_kept", ODD_KEPT_CHANNEL, ODD_KEPT_PHASE_UI,
                                           SEEDS["train_odd_kept"])
    if not got["kept_odd"]:
        why.append("the picker kept even: the case does not test an odd pick")
    if max(got["openings_odd_v"]) <= 0:
        why.append("the odd path's openings are all shut")
    if why:
        raise Failure("; ".join(why) + " | " + detail)
    return detail


@case
async def case_train_phase_misled(b):
    # At these phases the picker's tie keeps the path near the crossings, where the least boost
    # gives the most margin. Every phase's code must hold the first payload bit.
    await b.reset(make_lane("short", MISLED_PHASES_UI[0], SEEDS["train_phase_misled"]))
    b.line.fill = IDLE
    await trim(b)
    why, lines = [], []
    for k, phase in enumerate(MISLED_PHASES_UI):
        await next_phase(b, make_lane("short", phase, phase_seed(SEEDS["train_phase_misled"], k)))
        regs, t_train = await train_once(b)
        got = bringup.parse_record(record_of(regs, b.lane, phase, t_train))
        failed, _, detail = check_trace(got, regs, b)
        first_bit = first_bit_mean("short", got["cb"])
        if first_bit > FIRST_BIT_MAX:
            failed.append(f"first-bit mean {first_bit:.2g} at code {got['cb']}")
        why += [f"phase {phase:g}: {w}" for w in failed]
        lines.append(f"[{detail} first_bit_mean={first_bit:.2g}]")
    if why:
        raise Failure("; ".join(why) + " | " + " ".join(lines))
    return " ".join(lines)


async def trimmed_with_register_code(b, name):
    """Reset, trim in idle, and CTLE written to REGISTER_CB; the trimmed codes."""
    await b.reset(make_lane("short", TRAIN_PHASE_UI, SEEDS[name]))
    await trim(b)
    await b.write(CTLE, REGISTER_CB)
    return trimmed(await readback(b))


@case
async def case_train_no_delimiter(b):
    codes = await trimmed_with_register_code(b, "train_no_delimiter")
    await b.write(TIMEOUT, 8)
    await start_training(b)
    t = await finish_training(b, 8 * TIMEOUT_UNIT + 64)
    regs = await readback(b)
    if t is not None:
        raise Failure("a burst was picked on a steady 0")
    expect_restored(regs, codes, REGISTER_CB, NO_DELIMITER)
    return f"train={regs['train']:02X}h cb={regs['ctle']} trims={codes} cycles={b.n}"


@case
async def case_train_burst_ends(b):
    codes = await trimmed_with_register_code(b, "train_burst_ends")
    await start_training(b)
    b.line.send(training_burst(SHORT_BURST))
    t = await finish_training(b, TIMEOUT_STEPS * TIMEOUT_UNIT + SHORT_BURST // 8 + 256)
    regs = await readback(b)
    if t is None:
        raise Failure("the short burst was never picked")
    expect_restored(regs, codes, REGISTER_CB, BURST_ENDED)
    return f"train={regs['train']:02X}h cb={regs['ctle']} trims={codes} cycles_after_pick={t}"


@case
async def case_train_no_code(b):
    codes = await trimmed_with_register_code(b, "train_no_code")
    await start_training(b)
    b.line.send(training_burst(bringup.TRAIN_MIN_BITS))
    lane = b.lane

    def noisy():
        lane.noise_v = NO_CODE_NOISE_V

    t = await finish_training(b, TIMEOUT_STEPS * TIMEOUT_UNIT + bringup.TRAIN_MIN_BITS // 8,
                              on_pick=noisy)
    regs = await readback(b)
    if t is None:
        raise Failure("the burst was never picked")
    expect_restored(regs, codes, REGISTER_CB, NO_CODE)
    if any(m != bringup.MARGIN_FAIL for m in regs["margin"]):
        raise Failure(f"margins {[f'{m:02X}h' for m in regs['margin']]}, expected 80h each")
    return f"train={regs['train']:02X}h cb={regs['ctle']} trims={codes} cycles_after_pick={t}"


# ================================================================================================
# The lane's bring-up
# ================================================================================================

@cocotb.test()
async def lane_sweep(dut):
    # A training burst that is never picked (an eye shut at the register code) ends in the
    # RTL's time-out with train_fail and the register code: a result, not a failed bring-up.
    cfg = config()
    b = Bench(dut)
    channel, seed, phases = cfg["channel"], cfg["seed"], cfg["phases_ui"]
    await b.reset(make_lane(channel, phases[0], seed))
    b.line.fill = IDLE
    await trim(b)
    records = Path(cfg["records"])
    records.write_text("")
    for k, phase in enumerate(phases):
        await next_phase(b, make_lane(channel, phase, phase_seed(seed, k)))
        regs, t_train = await train_once(b)
        with records.open("a") as f:
            f.write(json.dumps(record_of(regs, b.lane, phase, t_train,
                                         cfg.get("openings", True))) + "\n")
