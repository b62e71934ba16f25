# ------------------------------------------------------------------------------------------------
# model/channel.py: the channels as RLGC lines, and their ngspice form
# ------------------------------------------------------------------------------------------------
# One leg of the differential pair is a 50 ohm line (the odd mode of a 100 ohm pair). The legs are
# identical and uncoupled, so the differential response is one leg's. Per unit length:
#
#     Z(f)            = R_dc + R_s sqrt(f) (1 + j) + j w L                  w = 2 pi f
#     Y(f)            = G(f) + j w C(f),   G(f) = w C(f) tan_d(f)
#     C(f) - j C''(f) = C_inf + dC ln((F2 + j f)/(F1 + j f)) / ln(F2/F1),   tan_d(f) = C''/C
#     L               = Z0 sqrt(eps_eff) / c0,   C = sqrt(eps_eff) / (Z0 c0)   at 1 GHz
#
# A conductor's surface impedance has equal real and imaginary parts, so the skin term carries its
# internal reactance beside its loss. A loss tangent flat at all frequencies with a constant C is
# not causal (the pulse response starts before the pulse), so the dielectric is the wideband Debye
# form (Djordjevic and Sarkar), whose tan_d is flat between F1 = DEBYE_F1 and F2 = DEBYE_F2. C_inf
# and dC are set so that C(f) = C and tan_d(f) = tan_d at 1 GHz. R_s is solved so that the line's
# |S21| between 50 ohm ports is target_db at 1 GHz.
#
# channel() is the line alone. The terminated link of transfer() and the pulse helpers adds a
# 50 ohm source per leg (the TX), C_PAD to ground at each end and a 50 ohm termination per leg. In
# the lane, the bench adds the TX end's C_PAD and the receiver's pad node carries the other.

from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

C0 = 299_792_458.0          # m/s
Z_REF = 50.0                # ohm, port, TX source and termination per leg
C_PAD = 200e-15             # F, pad + ESD at each end, per leg
UI = 500e-12                # s, 2 Gb/s NRZ
EDGE = 50e-12               # s, the bench TX's 0-100 % edge
SWING = 0.8                 # V, TX differential swing into a matched 100 ohm load
F_LOSS = 1e9                # Hz, where the channels' loss is stated
DEBYE_F1, DEBYE_F2 = 1e4, 1e12   # Hz, the wideband Debye dielectric's corners (tan_d flat between)


@dataclass(frozen=True)
class Line:
    """One leg's RLGC line. Units: m, ohm/m, ohm/(m sqrt(Hz)), S/m, F/m, H/m."""
    name: str
    length: float           # m
    eps_eff: float          # effective permittivity: sets C, L and the flight time
    r_dc: float             # ohm/m
    tan_d: float            # dielectric loss tangent
    target_db: float        # |S21| in 50 ohm at F_LOSS that r_s is solved for
    r_s: float = 0.0        # ohm/(m sqrt(Hz)), skin coefficient (solved)
    z0: float = Z_REF       # ohm, lossless characteristic impedance

    @property
    def l_ext(self):
        return self.z0 * np.sqrt(self.eps_eff) / C0

    @property
    def c(self):
        return np.sqrt(self.eps_eff) / (self.z0 * C0)

    @property
    def flight(self):
        """Lossless time of flight, s."""
        return self.length * np.sqrt(self.eps_eff) / C0

    def z_series(self, f):
        f = np.asarray(f, dtype=float)
        w = 2 * np.pi * f
        return self.r_dc + self.r_s * np.sqrt(f) * (1 + 1j) + 1j * w * self.l_ext

    def c_complex(self, f):
        """C(f) - j C''(f), F/m: the wideband Debye dielectric (equations at the top)."""
        f = np.asarray(f, dtype=float)
        u = lambda x: np.log((DEBYE_F2 + 1j * x) / (DEBYE_F1 + 1j * x)) / np.log(DEBYE_F2 / DEBYE_F1)
        d_c = -self.c * self.tan_d / u(F_LOSS).imag          # so that C''/C' = tan_d at F_LOSS
        c_inf = self.c - d_c * u(F_LOSS).real                 # so that C' = C at F_LOSS
        return c_inf + d_c * u(f)

    def y_shunt(self, f):
        """G + j w C' = j w (C' - j C''), so G = w C' tan_d(f)."""
        return 2j * np.pi * np.asarray(f, dtype=float) * self.c_complex(f)

    def gamma_zc(self, f):
        """Propagation constant (1/m) and characteristic impedance (ohm), f > 0."""
        z, y = self.z_series(f), self.y_shunt(f)
        return np.sqrt(z * y), np.sqrt(z / y)


# Constants other than r_s, which is solved for the stated loss. They are effective values, not a
# stack-up: the long channel folds a board trace, its vias and a connector into 0.25 m, so that its
# flight time stays about 1.7 ns for the transistor lane, and its skin term is then several times
# a plain copper trace's.
CHANNELS = {
    # package + trace: build-up dielectric, thin package trace (r_s solves to 0.02664)
    "short": Line("short", length=0.06, eps_eff=3.6, r_dc=40.0, tan_d=0.015, target_db=4.0),
    # board trace + vias + connector as one effective line, FR-4-like (r_s solves to 0.02138)
    "long": Line("long", length=0.25, eps_eff=4.2, r_dc=10.0, tan_d=0.02, target_db=14.0),
}


def frequency(f_stop=20e9, df=10e6):
    """The model's frequency grid: df to f_stop in steps of df (no DC point)."""
    n = int(round(f_stop / df))
    return skrf.Frequency(df, n * df, n, unit="Hz")


def _network(ln, freq):
    gamma, zc = ln.gamma_zc(freq.f)
    media = skrf.media.DefinedGammaZ0(frequency=freq, z0_port=Z_REF, z0=zc, gamma=gamma)
    net = media.line(ln.length, unit="m")
    net.name = f"chan_{ln.name}"
    return net


def _line_loss_db(ln, f_hz):
    freq = skrf.Frequency(f_hz, f_hz, 1, unit="Hz")
    return -20 * np.log10(abs(_network(ln, freq).s[0, 1, 0]))


@lru_cache(maxsize=None)
def line(name):
    """The named channel's Line with r_s solved: |S21|(F_LOSS) in 50 ohm = target_db."""
    if not isinstance(name, str) or name not in CHANNELS:
        raise ValueError(f"unknown channel {name!r}; channels: {sorted(CHANNELS)}")
    spec = CHANNELS[name]
    r_s = brentq(lambda rs: _line_loss_db(replace(spec, r_s=rs), F_LOSS) - spec.target_db,
                 0.0, 1.0, xtol=1e-12)
    return replace(spec, r_s=r_s)


def channel(name, freq=None):
    """The named channel's line (one leg, no pads) as a 50 ohm two-port skrf.Network."""
    return _network(line(name), freq or frequency())


def link(name, freq=None, c_pad=C_PAD):
    """Pad cap, line, pad cap as a 50 ohm two-port: S21 = 2 x transfer() with 50 ohm ends."""
    freq = freq or frequency()
    pad = skrf.media.DefinedGammaZ0(frequency=freq, z0_port=Z_REF, z0=Z_REF).shunt_capacitor(c_pad)
    net = pad ** channel(name, freq) ** pad
    net.name = f"link_{name}"
    return net


def loss_db(net, f_hz=F_LOSS):
    """Insertion loss -20 log10 |S21| of a two-port network at f_hz (dB, positive for a loss),
    interpolated linearly in dB between the network's frequency points."""
    if not isinstance(net, skrf.Network) or net.nports != 2:
        raise ValueError("loss_db needs a two-port skrf.Network")
    f = np.asarray(net.f, dtype=float)
    if not (np.isfinite(f_hz) and f[0] <= f_hz <= f[-1]):
        raise ValueError(f"{f_hz} Hz lies outside the network's {f[0]}..{f[-1]} Hz")
    s21 = np.abs(net.s[:, 1, 0])
    if not np.all(np.isfinite(s21)) or np.any(s21 <= 0):
        raise ValueError("the network's S21 is not finite and non-zero")
    return float(np.interp(f_hz, f, -20 * np.log10(s21)))


def transfer(ln, f, z_src=Z_REF, z_load=Z_REF, c_pad=C_PAD):
    """V(receiver pad) / V(TX source EMF) for one leg (= differential / differential).

    Source z_src, c_pad to ground at both ends, the line, load z_load. With the source seen as
    its Thevenin equivalent (V_th, Z_th) behind the TX pad and Z_le = z_load || pad at the far end,
    Gamma_s,l = (Z - Zc)/(Z + Zc):

        H = V_th/V_s (1 - Gamma_s)(1 + Gamma_l)/2 e^(-gamma l) / (1 - Gamma_s Gamma_l e^(-2 gamma l))

    At f = 0 the line is its DC resistance.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    h = np.empty(f.shape, dtype=complex)
    dc = f == 0
    h[dc] = z_load / (z_src + ln.r_dc * ln.length + z_load)
    fp = f[~dc]
    k_th, z_th, z_le = 1.0, z_src, z_load
    if c_pad > 0:
        zcap = 1 / (2j * np.pi * fp * c_pad)
        k_th, z_th = zcap / (z_src + zcap), z_src * zcap / (z_src + zcap)
        z_le = z_load * zcap / (z_load + zcap)
    gamma, zc = ln.gamma_zc(fp)
    g_s, g_l = (z_th - zc) / (z_th + zc), (z_le - zc) / (z_le + zc)
    e1 = np.exp(-gamma * ln.length)
    h[~dc] = k_th * (1 - g_s) * (1 + g_l) / 2 * e1 / (1 - g_s * g_l * e1 * e1)
    return h


def trapezoid(t, t0, width=UI, edge=EDGE, amplitude=1.0):
    """A pulse from t0: linear rise over `edge`, 50 % width `width`, linear fall over `edge`
    (ngspice PULSE(0 amplitude t0 edge edge width-edge))."""
    t = np.asarray(t, dtype=float)
    rise = np.clip((t - t0) / edge, 0, 1)
    fall = np.clip((t - t0 - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def _through(name_or_line, x, dt, f_max, c_pad):
    """The receiver pad's waveform for the TX EMF samples x (grid dt), by FFT of transfer()."""
    ln = name_or_line if isinstance(name_or_line, Line) else line(name_or_line)
    f = np.fft.rfftfreq(len(x), dt)
    h = transfer(ln, f, c_pad=c_pad)
    h[f > f_max] = 0
    return np.fft.irfft(np.fft.rfft(x) * h, len(x))


def pulse_response(name_or_line, width=UI, edge=EDGE, swing=SWING, t0=0.5e-9, t_stop=64e-9,
                   dt=1e-12, f_max=40e9, c_pad=C_PAD):
    """Differential voltage at the receiver pad for one TX pulse, by FFT of transfer().

    The TX drives its EMF 2 x swing (differential) from a 50 ohm source per leg, so that it puts
    `swing` on a matched 100 ohm load: a pulse of 50 % width `width` with linear edges `edge`
    starting at t0 (see trapezoid()). Pads of c_pad at both ends, 50 ohm termination per leg.
    Returns (t, v) on a grid of dt up to t_stop. The window t_stop must hold the response's tail
    (it wraps around); the spectrum above f_max is dropped.
    """
    t = np.arange(int(round(t_stop / dt))) * dt
    return t, _through(name_or_line, trapezoid(t, t0, width, edge, 2 * swing), dt, f_max, c_pad)


def step_response(name_or_line, edge=EDGE, swing=SWING, t0=0.5e-9, t_stop=64e-9, dt=1e-12,
                  f_max=40e9, c_pad=C_PAD):
    """As pulse_response() for a TX step from 0 to `swing` (differential, on a matched load).

    It is the running integral of the response to the edge's slope (a pulse of height
    2 swing / edge lasting one edge), so only that response's tail wraps, not the step."""
    t = np.arange(int(round(t_stop / dt))) * dt
    slope = (2 * swing / edge) * ((t >= t0) & (t < t0 + edge))
    return t, np.cumsum(_through(name_or_line, slope, dt, f_max, c_pad)) * dt


# --- The ngspice channel --------------------------------------------------------------------------
#
# LTRA stalls in ngspice, and TXL and CPL have no valid ac, so the line is written as a ladder.
# One leg is cut into n segments. Each is a lossless T line (ngspice T, rel=10) that carries L and
# the dielectric's high-frequency capacitance C_inf, and at its middle a lumped loss section:
# series R_dc dx and the skin branches (R_k dx || L_k dx), then shunt the dielectric branches
# (1/(g_k dx) in series with g_k dx / (2 pi p_k)). The branches are fitted here, over FIT_BAND, to
# R_s sqrt(f)(1 + j) and to Y(f) - j w C_inf. The lossless parts cost ngspice one element a
# segment: the long channel runs in about 1/18 of the CPU time of a plain RLGC ladder with 10 ps
# sections (both timed; see doc/notes/model-channel-ladder-cost.md). A segment carries at most
# SEG_LOSS_DB at 1 GHz, and there are at least SEG_MIN of them. The rows channel_*_pulse hold the
# written channel's pulse to the model's, and channel_*_loss its ac loss to the specification's.

FIT_BAND = (10e6, 20e9)                 # Hz: the 50 ps pulse's energy lies within 20 GHz
SKIN_POLES = np.geomspace(3e6, 100e9, 8)  # Hz, R-L branch corners, 4.4 a decade
DIEL_POLES = np.geomspace(3e6, 100e9, 8)  # Hz, R-C branch corners
SEG_LOSS_DB = 0.6                       # dB at 1 GHz, most loss lumped into one segment
SEG_MIN = 16                            # segments at least (the short line: 24 ps each)


def _fit_branches(f, target, poles, scale_re, scale_im):
    """Non-negative weights a_k of branches a_k (j f/p_k)/(1 + j f/p_k) that fit `target`: real
    parts relative to scale_re, imaginary parts relative to scale_im (so that a small loss term
    beside a large reactance is fitted in its own right). Returns (a, worst relative error)."""
    x = 1j * f[:, None] / poles[None, :]
    basis = x / (1 + x)
    w_re, w_im = 1 / np.abs(scale_re), 1 / np.abs(scale_im)
    a_mat = np.vstack([basis.real * w_re[:, None], basis.imag * w_im[:, None]])
    b = np.concatenate([target.real * w_re, target.imag * w_im])
    a, _ = nnls(a_mat, b)
    fit = basis @ a
    err = max(np.max(np.abs(fit.real - target.real) * w_re),
              np.max(np.abs(fit.imag - target.imag) * w_im))
    return a, err


@lru_cache(maxsize=None)
def ladder(name):
    """The written channel's values for one leg (per unit length unless said) and its fit errors.

    Shunt: Y(f) = j w C_inf + sum g_k (j f/p_k)/(1 + j f/p_k), C_inf fitted as a branch with a
    corner far above the band; the T lines carry C_inf and L, so Z_T = sqrt(L/C_inf) and
    t_T = sqrt(L C_inf) dx. Series: R_dc + sum r_k (j f/p_k)/(1 + j f/p_k) beside j w L.
    """
    ln = line(name)
    f = np.geomspace(*FIT_BAND, 200)
    skin = ln.r_s * np.sqrt(f) * (1 + 1j)
    r_skin, skin_err = _fit_branches(f, skin, SKIN_POLES, ln.r_dc + skin, ln.r_dc + skin)
    y = ln.y_shunt(f)
    g, diel_err = _fit_branches(f, y, np.append(DIEL_POLES, 1e18), y.real, y.imag)
    c_inf, g = g[-1] / (2 * np.pi * 1e18), g[:-1]
    n = max(SEG_MIN, int(np.ceil(ln.target_db / SEG_LOSS_DB - 1e-9)))
    dx = ln.length / n
    return {
        "line": ln, "segments": n, "dx": dx, "r_dc": ln.r_dc,
        "skin_r": r_skin[r_skin > 0], "skin_p": SKIN_POLES[r_skin > 0],
        "diel_g": g[g > 0], "diel_p": DIEL_POLES[g > 0], "c_inf": c_inf,
        "z_t": np.sqrt(ln.l_ext / c_inf), "t_t": np.sqrt(ln.l_ext * c_inf) * dx,
        "skin_fit_err": skin_err, "diel_fit_err": diel_err,
    }


def _loss_zy(lad, f):
    """Series and shunt admittance of one lumped loss section (ohm, S), f > 0."""
    jf, dx = 1j * np.asarray(f, dtype=float), lad["dx"]
    z = lad["r_dc"] + sum(r * (jf / p) / (1 + jf / p) for r, p in zip(lad["skin_r"], lad["skin_p"]))
    y = sum(g * (jf / p) / (1 + jf / p) for g, p in zip(lad["diel_g"], lad["diel_p"]))
    return z * dx, y * dx


def ladder_transfer(name, f, z_src=Z_REF, z_load=Z_REF, c_pad=C_PAD):
    """As transfer(), for the written channel (the exact ABCD of its segments), f > 0."""
    lad = ladder(name)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    z, y = _loss_zy(lad, f)
    one, zero = np.ones_like(z), np.zeros_like(z)
    mat = lambda a, b, c, d: np.moveaxis(np.array([[a, b], [c, d]]), -1, 0)
    tline = lambda th: mat(np.cos(th) + zero, 1j * lad["z_t"] * np.sin(th),
                           1j * np.sin(th) / lad["z_t"], np.cos(th) + zero)
    loss = mat(one, z, zero, one) @ mat(one, zero, y, one)
    th = w * lad["t_t"]
    m = mat(one, z_src + zero, zero, one) @ mat(one, zero, 1j * w * c_pad, one) @ tline(th / 2)
    m = m @ np.linalg.matrix_power(loss @ tline(th), lad["segments"] - 1) @ loss @ tline(th / 2)
    m = m @ mat(one, zero, 1j * w * c_pad + 1 / z_load, one)
    return 1 / m[:, 0, 0]


def ladder_elements(name):
    """(segments, elements per leg) of the written channel."""
    lad = ladder(name)
    per_segment = 2 + 2 * len(lad["skin_r"]) + 2 * len(lad["diel_g"])
    return lad["segments"], lad["segments"] * per_segment + 1


def write_spice(name, path, generator="model/channel.py"):
    """Write the named channel as `.subckt chan_<name> inp inn outp outn` (two identical uncoupled
    legs to ground) to `path`. Its first line says that it is generated and by what."""
    lad = ladder(name)
    ln, n, dx = lad["line"], lad["segments"], lad["dx"]
    ks, kd = len(lad["skin_r"]), len(lad["diel_g"])
    out = [
        f"* Generated by {generator} from model/channel.py (write_spice); do not edit.",
        f"* Channel '{name}', one leg: {ln.length * 1e3:g} mm RLGC line, Z0 {ln.z0:g} ohm, "
        f"eps_eff {ln.eps_eff:g}, flight {ln.flight * 1e12:.1f} ps,",
        f"* R_dc {ln.r_dc:g} ohm/m, R_s {ln.r_s:.6g} ohm/(m sqrt(Hz)), tan_d {ln.tan_d:g} at 1 GHz; "
        f"|S21| in 50 ohm at 1 GHz = {ln.target_db:g} dB.",
        f"* {n} segments of {dx * 1e3:.4g} mm a leg: lossless T (Z {lad['z_t']:.4g} ohm, "
        f"{lad['t_t'] * 1e12:.4g} ps), loss section in the middle",
        f"* (series R_dc + {ks} skin R||L branches, shunt {kd} dielectric R-C branches), fitted over "
        f"{FIT_BAND[0] / 1e6:g} MHz..{FIT_BAND[1] / 1e9:g} GHz",
        f"* to {100 * lad['skin_fit_err']:.1f} % (skin) and {100 * lad['diel_fit_err']:.1f} % "
        f"(shunt). {ladder_elements(name)[1]} elements a leg.",
        f".subckt chan_{name} inp inn outp outn",
    ]
    z_t, t_t = lad["z_t"], lad["t_t"]
    for leg, a, b in (("p", "inp", "outp"), ("n", "inn", "outn")):
        out.append(f"T{leg}0 {a} 0 {leg}0_a 0 z0={z_t:.6g} td={t_t / 2:.6g} rel=10")
        for i in range(n):
            nd = f"{leg}{i}_a"
            out.append(f"R{leg}{i}_0 {nd} {leg}{i}_s0 {lad['r_dc'] * dx:.6g}")
            prev = f"{leg}{i}_s0"
            for k, (r, p) in enumerate(zip(lad["skin_r"], lad["skin_p"]), 1):
                nxt = f"{leg}{i}_s{k}"
                out.append(f"R{leg}{i}_{k} {prev} {nxt} {r * dx:.6g}")
                out.append(f"L{leg}{i}_{k} {prev} {nxt} {r * dx / (2 * np.pi * p):.6g}")
                prev = nxt
            for k, (g, p) in enumerate(zip(lad["diel_g"], lad["diel_p"]), 1):
                out.append(f"R{leg}{i}_d{k} {prev} {leg}{i}_d{k} {1 / (g * dx):.6g}")
                out.append(f"C{leg}{i}_d{k} {leg}{i}_d{k} 0 {g * dx / (2 * np.pi * p):.6g}")
            last = i == n - 1
            out.append(f"T{leg}{i + 1} {prev} 0 {b if last else f'{leg}{i + 1}_a'} 0 z0={z_t:.6g} "
                       f"td={t_t / 2 if last else t_t:.6g} rel=10")
    out.append(f".ends chan_{name}")
    with open(path, "w") as fh:
        fh.write("\n".join(out) + "\n")
    return path
