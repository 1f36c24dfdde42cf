# ---------------------------------------------------------------------------
# model.py            small-signal model of the section from block runs
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
from collections import defaultdict
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import least_squares

from pisplit.measure import BothTrims, Resonance, Trim, fit_trim, peak_and_q, trim_both
from pisplit.section import Q_REFERENCE, QCODES

FORMAT    = "pisplit-corner-2"
CODES     = 32
ARRAY_HZ  = 100e3           # arrays, R1's word, mismatch deltas and noise are given here
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# 2000 points a decade hold f0 and Q within 1e-6 for Q of 0.7 to 12
SWEEP_HZ = 1e3 * 10 ** (np.arange(8001) / 2000)

# The section's centre frequencies lie in this band at every code and corner
BAND_HZ = (50e3, 200e3)

GROUPS = ("core pair", "bias core 1x", "bias core 2x", "bias pMOS", "bias cascodes",
          "R_B", "start-up", "bias", "amp source", "OUTPB sources", "OUTPA sources",
          "OUTM sources", "tail", "vref and vret", "level resistors", "R1",
          "C1 units", "C2 units", "other")

RES_DELTAS = ("y_amp", "b", "a", "y_in", "y_r1")
CAP_DELTAS = ("c1_rel", "c2_rel")


class ModelError(RuntimeError):
    """A corner file or an input that the model cannot use."""


# ---------------------------------------------------------------------------
# Corner file
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    group:   str
    element: str
    code:    int | None
    delta:   dict


@dataclass(frozen=True)
class Corner:
    name:      str
    temp:      float
    vdd:       float
    g_source:  float
    c_source:  float
    wire_in:   float
    wire_amp:  float
    freq:      np.ndarray
    y_amp:     np.ndarray
    b:         np.ndarray
    a:         np.ndarray
    y_in:      np.ndarray
    ibias:     float
    gm_rb:     float | None
    amp_i:     np.ndarray
    amp_v:     np.ndarray
    noise_amp: float
    noise_in:  float
    noise_out: float
    y_r1:      np.ndarray
    y_c1:      np.ndarray
    y11:       np.ndarray
    y12:       np.ndarray
    y22:       np.ndarray
    mismatch:  tuple
    qword:     tuple | None
    in_v:      float
    in_dc_v:   np.ndarray | None
    in_dc_i:   np.ndarray | None


def _reject_constant(name):
    raise ModelError(f"non-finite number {name}")


def _key(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not an object")
    if key not in table:
        raise ModelError(f"missing key {where}.{key}")
    return table[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite: {value}")
    return float(value)


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise ModelError(f"{where} is not a name: {value!r}")
    return value


def _complex(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise ModelError(f"{where} is not a [re, im] pair: {value!r}")
    return complex(_number(value[0], where), _number(value[1], where))


def _series(value, length, where, pairs=True):
    if not isinstance(value, list):
        raise ModelError(f"{where} is not a list")
    if len(value) != length:
        raise ModelError(f"{where} holds {len(value)} values, not {length}")
    read = _complex if pairs else _number
    return np.array([read(item, f"{where}[{index}]") for index, item in enumerate(value)])


def _entry(item, index):
    where = f"mismatch[{index}]"
    group = _text(_key(item, "group", where), f"{where}.group")
    if group not in GROUPS:
        raise ModelError(f"{where}.group is not a known group: {group!r}")
    element = _text(_key(item, "element", where), f"{where}.element")
    code = _key(item, "code", where)
    if code is not None and (isinstance(code, bool) or not isinstance(code, int)
                             or not 0 <= code < CODES):
        raise ModelError(f"{where}.code is not null or a code 0 to {CODES - 1}: {code!r}")
    delta = _key(item, "delta", where)
    if not isinstance(delta, dict) or not delta:
        raise ModelError(f"{where}.delta is not a non-empty object")
    values = {}
    for key, value in delta.items():
        if key in RES_DELTAS:
            values[key] = _complex(value, f"{where}.delta.{key}")
        elif key in CAP_DELTAS:
            values[key] = _number(value, f"{where}.delta.{key}")
        else:
            raise ModelError(f"{where}.delta has an unknown key {key!r}")
    return Entry(group, element, code, values)


def _qword(table):
    """R1 against the Q code from its admittance Y at ARRAY_HZ, as the
    resistances Re 1/Y and the capacitances Im Y / w at codes 0 to
    QCODES - 1."""
    where = "r1.qword"
    freq = _number(_key(table, "freq_hz", where), f"{where}.freq_hz")
    if not math.isclose(freq, ARRAY_HZ, rel_tol=1e-9):
        raise ModelError(f"{where}.freq_hz is {freq:g}, not {ARRAY_HZ:g}")
    if _key(table, "codes", where) != list(range(QCODES)):
        raise ModelError(f"{where}.codes is not 0 to {QCODES - 1} in order")
    y = _series(_key(table, "y", where), QCODES, f"{where}.y")
    for code, value in enumerate(y):
        if not (value != 0 and (1 / value).real > 0):
            raise ModelError(f"{where}.y at Q code {code} gives no positive resistance")
    return tuple((1 / y).real), tuple(y.imag / (2 * np.pi * ARRAY_HZ))


def _parse(data):
    """Check a corner file's contents and return them as arrays."""
    if _key(data, "format", "corner file") != FORMAT:
        raise ModelError(f"format is {data['format']!r}, not {FORMAT!r}")
    _text(_key(data, "note", "corner file"), "note")

    # corner
    corner = _key(data, "corner", "corner file")
    name = _text(_key(corner, "name", "corner"), "corner.name")
    for key in ("process", "res", "cap"):
        _text(_key(corner, key, "corner"), f"corner.{key}")
    vdd = _number(_key(corner, "vdd", "corner"), "corner.vdd")
    temp = _number(_key(corner, "temp", "corner"), "corner.temp")

    # source and wiring
    source = _key(data, "source", "corner file")
    res_ohm = _number(_key(source, "res_ohm", "source"), "source.res_ohm")
    cap_f = _number(_key(source, "cap_f", "source"), "source.cap_f")
    if res_ohm <= 0:
        raise ModelError(f"source.res_ohm is not positive: {res_ohm}")
    wiring = _key(data, "wiring", "corner file")
    wire_in = _number(_key(wiring, "in_f", "wiring"), "wiring.in_f")
    wire_amp = _number(_key(wiring, "amp_f", "wiring"), "wiring.amp_f")

    # grid
    freq = _key(data, "freq_hz", "corner file")
    if not isinstance(freq, list) or len(freq) < 8:
        raise ModelError("freq_hz is not a list of at least 8 frequencies")
    freq = _series(freq, len(freq), "freq_hz", pairs=False)
    if (freq <= 0).any() or (np.diff(freq) <= 0).any():
        raise ModelError("freq_hz is not positive and increasing")
    in_band = np.count_nonzero((freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1]))
    if freq[0] > 10e3 or in_band < 5:
        raise ModelError(f"freq_hz must start at 10 kHz or below and hold 5 points or more "
                         f"from {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
    points = len(freq)

    # core
    core = _key(data, "core", "corner file")
    grid = {key: _series(_key(core, key, "core"), points, f"core.{key}")
            for key in ("y_amp", "b", "a", "y_in")}
    ibias = _number(_key(core, "ibias_a", "core"), "core.ibias_a")
    if ibias <= 0:
        raise ModelError(f"core.ibias_a is not positive: {ibias}")
    for key in ("in_v", "amp_v"):
        _number(_key(core, key, "core"), f"core.{key}")
    in_v = core["in_v"]
    gm_rb = _key(core, "gm_rb", "core")
    gm_rb = None if gm_rb is None else _number(gm_rb, "core.gm_rb")
    sweep = _key(core, "amp_dc", "core")
    amp_i = _key(sweep, "i_a", "core.amp_dc")
    if not isinstance(amp_i, list) or len(amp_i) < 7:
        raise ModelError("core.amp_dc.i_a is not a list of at least 7 currents")
    amp_i = _series(amp_i, len(amp_i), "core.amp_dc.i_a", pairs=False)
    amp_v = _series(_key(sweep, "v_v", "core.amp_dc"), len(amp_i), "core.amp_dc.v_v",
                    pairs=False)
    if (np.diff(amp_i) <= 0).any():
        raise ModelError("core.amp_dc.i_a is not increasing")
    noise = _key(core, "noise", "core")
    noise_amp = _number(_key(noise, "amp_a2_hz", "core.noise"), "core.noise.amp_a2_hz")
    noise_in = _number(_key(noise, "in_a2_hz", "core.noise"), "core.noise.in_a2_hz")
    noise_out = _number(_key(noise, "outpa_a2_hz", "core.noise"), "core.noise.outpa_a2_hz")
    if noise_amp < 0 or noise_in < 0 or noise_out < 0:
        raise ModelError("core.noise holds a negative density")

    in_dc_v = in_dc_i = None
    if "in_dc" in core:
        sweep = core["in_dc"]
        in_dc_v = _key(sweep, "v_v", "core.in_dc")
        if not isinstance(in_dc_v, list) or len(in_dc_v) < 7:
            raise ModelError("core.in_dc.v_v is not a list of at least 7 voltages")
        in_dc_v = _series(in_dc_v, len(in_dc_v), "core.in_dc.v_v", pairs=False)
        in_dc_i = _series(_key(sweep, "i_a", "core.in_dc"), len(in_dc_v), "core.in_dc.i_a",
                          pairs=False)
        if (np.diff(in_dc_v) <= 0).any():
            raise ModelError("core.in_dc.v_v is not increasing")

    # passives
    r1 = _key(data, "r1", "corner file")
    y_r1 = _series(_key(r1, "y", "r1"), points, "r1.y")
    qword = _qword(r1["qword"]) if "qword" in r1 else None
    arrays = {}
    for array, keys in (("c1", ("y",)), ("c2", ("y11", "y12", "y22"))):
        table = _key(data, array, "corner file")
        if _key(table, "codes", array) != list(range(CODES)):
            raise ModelError(f"{array}.codes is not 0 to {CODES - 1} in order")
        for key in keys:
            arrays[f"{array}.{key}"] = _series(_key(table, key, array), CODES,
                                               f"{array}.{key}")

    # mismatch
    mismatch = _key(data, "mismatch", "corner file")
    if not isinstance(mismatch, list):
        raise ModelError("mismatch is not a list")
    entries = tuple(_entry(item, index) for index, item in enumerate(mismatch))

    return Corner(name, temp, vdd, 1 / res_ohm, cap_f, wire_in, wire_amp,
                  freq, grid["y_amp"], grid["b"], grid["a"], grid["y_in"], ibias, gm_rb,
                  amp_i, amp_v, noise_amp, noise_in, noise_out, y_r1, arrays["c1.y"],
                  arrays["c2.y11"], arrays["c2.y12"], arrays["c2.y22"], entries, qword,
                  float(in_v), in_dc_v, in_dc_i)


def load_corner(path):
    """Read and check a corner file; ModelError on anything unreadable."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read the corner file: {error}") from None
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    try:
        _parse(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return data


# ---------------------------------------------------------------------------
# Section
# ---------------------------------------------------------------------------

# The response is built from the fitted lumped elements rather than from the
# measured admittances, so that the printed parameters are exactly the ones
# that set f0 and Q. fit_error_pct says how far the lumped core and R1 stray
# from the block runs in BAND_HZ.
@dataclass(frozen=True)
class Section:
    """The section as two nodes, in and amp, with lumped elements.

    KCL at in and at amp, for a current i_s into in and no signal at amp:

        (Ys + Y1 + Yb + sCwi + sC1 + y11) v_in + (y12 - B Ya) v_amp = i_s
        y12 v_in + (y22 + sCwa + Ya) v_amp                          = 0

        Ys  = g_source + s c_source         Y1  = 1/r1 + s c_r1
        Yb  = g_outpb + s c_in_fixed        Ya  = 1/r2 + s c_amp_fixed
        C1  = c1_offset + code c1_step      C2  = c2_offset + code c2_step
        y11 = s (C2 + c2_in)    y12 = -s C2    y22 = s (C2 + c2_amp)
        B   = b0 / (1 + jf/b_pole_hz)       A   = a0 / (1 + jf/a_pole_hz)

    The amplifier takes i_amp = Ya v_amp, and OUTPA is A i_amp. With B = 2,
    R1 = 1.75 R2, C2 = 1.75 C1 and no other element this is the plan's
    s R1 C2 / (s^2 R1 R2 C1 C2 + s D + 1).
    """
    name:          str
    temp:          float            # C
    vdd:           float            # V
    ibias:         float            # A
    gm_rb:         float | None
    g_source:      float            # S
    c_source:      float            # F
    r1:            float            # ohm
    c_r1:          float
    g_outpb:       float            # OUTPB and the sources on in
    c_in_fixed:    float
    c_wire_in:     float
    r2:            float            # core input and the amp source
    c_amp_fixed:   float
    c_wire_amp:    float
    b0:            float
    b_pole_hz:     float
    a0:            float
    a_pole_hz:     float
    c1_offset:     float
    c1_step:       float
    c2_offset:     float
    c2_step:       float
    c2_in_offset:  float            # C2 bottom plate at in, y11 + y12
    c2_in_step:    float
    c2_amp_offset: float            # C2 bottom plate at amp, y22 + y12
    c2_amp_step:   float
    fit_error_pct: float = 0.0
    qcode:         int = Q_REFERENCE
    qword:         tuple | None = None   # R1 at each Q code, see _qword
    c2_c1_step:    float = field(init=False)
    r1_over_r2:    float = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "c2_c1_step", self.c2_step / self.c1_step)
        object.__setattr__(self, "r1_over_r2", self.r1 / self.r2)

    # -----------------------------------------------------------------------
    # Elements
    # -----------------------------------------------------------------------

    def c1(self, code):
        return self.c1_offset + code * self.c1_step

    def c2(self, code):
        return self.c2_offset + code * self.c2_step

    def c2_in(self, code):
        return self.c2_in_offset + code * self.c2_in_step

    def c2_amp(self, code):
        return self.c2_amp_offset + code * self.c2_amp_step

    def b(self, freq):
        return self.b0 / (1 + 1j * np.asarray(freq) / self.b_pole_hz)

    def a(self, freq):
        return self.a0 / (1 + 1j * np.asarray(freq) / self.a_pole_hz)

    def y_amp(self, freq):
        return 1 / self.r2 + 2j * np.pi * np.asarray(freq) * self.c_amp_fixed

    def y_r1(self, freq):
        return 1 / self.r1 + 2j * np.pi * np.asarray(freq) * self.c_r1

    def y_in(self, freq):
        return self.g_outpb + 2j * np.pi * np.asarray(freq) * self.c_in_fixed

    # -----------------------------------------------------------------------
    # Nodal solution
    # -----------------------------------------------------------------------

    def amplifier_current(self, code, freq, i_in=0.0, i_amp=0.0, v_r2=0.0):
        """Current into the amplifier for currents i_in and i_amp injected
        at in and amp and a voltage v_r2 in series with R2."""
        freq = _frequencies(freq)
        _, v_amp = self.node_voltages(code, freq, i_in, i_amp, v_r2)
        return self.y_amp(freq) * v_amp - v_r2 / self.r2

    def node_voltages(self, code, freq, i_in=0.0, i_amp=0.0, v_r2=0.0):
        """v(in) and v(amp) for the same drives as amplifier_current."""
        code = _code(code)
        freq = _frequencies(freq)
        s = 2j * np.pi * freq
        ya = self.y_amp(freq)
        g2 = 1 / self.r2
        b = self.b(freq)

        y11 = s * (self.c2(code) + self.c2_in(code))
        y12 = -s * self.c2(code)
        y22 = s * (self.c2(code) + self.c2_amp(code))
        y_in_node = (self.g_source + s * self.c_source + self.y_r1(freq) + self.y_in(freq)
                     + s * self.c_wire_in + s * self.c1(code) + y11)
        y_amp_node = y22 + s * self.c_wire_amp + ya

        # The amplifier takes ya v_amp less g2 v_r2, and OUTPB returns B times that
        matrix = np.empty(freq.shape + (2, 2), dtype=complex)
        matrix[:, 0, 0] = y_in_node
        matrix[:, 0, 1] = y12 - b * ya
        matrix[:, 1, 0] = y12
        matrix[:, 1, 1] = y_amp_node
        currents = np.empty(freq.shape + (2, 1), dtype=complex)
        currents[:, 0, 0] = i_in - b * g2 * v_r2
        currents[:, 1, 0] = i_amp + g2 * v_r2
        voltages = np.linalg.solve(matrix, currents)[:, :, 0]
        return voltages[:, 0], voltages[:, 1]

    def response(self, code, freq):
        """OUTPA over the source's short-circuit current."""
        return self.a(freq) * self.amplifier_current(code, freq, i_in=1.0)

    def natural_frequencies(self, code):
        """Roots of the nodal determinant in hertz (s / 2 pi)."""
        code = _code(code)
        w = 2 * np.pi * ARRAY_HZ
        g2 = 1 / self.r2

        # admittances over g2, in z = s / w
        def branch(conductance, capacitance):
            return Polynomial([conductance / g2, w * capacitance / g2])

        c2 = self.c2(code)
        y_in_node = branch(self.g_source + 1 / self.r1 + self.g_outpb,
                           self.c_source + self.c_r1 + self.c_in_fixed + self.c_wire_in
                           + self.c1(code) + c2 + self.c2_in(code))
        y_amp_node = branch(g2, c2 + self.c2_amp(code) + self.c_wire_amp + self.c_amp_fixed)
        y12 = branch(0.0, -c2)
        ya = branch(g2, self.c_amp_fixed)
        lag = Polynomial([1.0, w / (2 * np.pi * self.b_pole_hz)])
        determinant = lag * (y_in_node * y_amp_node - y12 * y12) + self.b0 * y12 * ya
        return determinant.trim().roots() * w / (2 * np.pi)

    def centre(self, code) -> Resonance:
        """f0, Q and peak of the OUTPA response at one code."""
        roots = self.natural_frequencies(code)
        growing = roots[roots.real > 0]
        if growing.size:
            raise ModelError(f"{self.name}: the section is unstable at code {code} "
                             f"(natural frequency {growing[0]:.4g} Hz)")
        try:
            return peak_and_q(SWEEP_HZ, np.abs(self.response(code, SWEEP_HZ)))
        except ValueError as error:
            raise ModelError(f"{self.name}, code {code}: {error}") from None


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code < CODES:
        raise ModelError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    return int(code)


def _frequencies(freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.ndim != 1 or not np.isfinite(freq).all() or (freq <= 0).any():
        raise ModelError("frequencies must be positive and finite")
    return freq


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _capacitance(freq, admittance):
    """Least-squares C of Im(y) = w C."""
    w = 2 * np.pi * freq
    return float(np.sum(w * admittance.imag) / np.sum(w * w))


def _single_pole(freq, gain):
    """gain0 and pole of gain0 / (1 + jf/pole) by least squares.

    The time constant is held at zero or above, because a phase lead would
    put a pole in the right half plane and show a false instability.
    """
    top = freq[-1]

    def residual(parameters):
        value, lag = parameters
        error = value / (1 + 1j * lag * freq / top) - gain
        return np.concatenate([error.real, error.imag])

    start_lag = max(-gain[-1].imag / gain[-1].real, 0.0)
    result = least_squares(residual, [gain[0].real, start_lag],
                           bounds=([-np.inf, 0.0], [np.inf, np.inf]), x_scale="jac")
    if not result.success:
        raise ModelError(f"single-pole fit failed: {result.message}")
    value, lag = result.x
    return float(value), (top / lag if lag > 0 else math.inf)


def _line(codes, values):
    step, offset = np.polyfit(codes, values, 1)
    return float(offset), float(step)


def fit(corner):
    """Fit the lumped section to one corner's block runs.

    Resistances come from the lowest frequency. Capacitances and the gains'
    poles are fitted in BAND_HZ, because B drifts by about 0.1% over the grid
    in a way that one pole does not follow, and Q moves 14 times as much.
    """
    data = _parse(corner)
    w_array = 2 * np.pi * ARRAY_HZ
    codes = np.arange(CODES)
    band = (data.freq >= BAND_HZ[0]) & (data.freq <= BAND_HZ[1])
    freq = data.freq[band]

    # core
    r2 = float(1 / data.y_amp[0].real)
    c_amp_fixed = _capacitance(freq, data.y_amp[band])
    b0, b_pole_hz = _single_pole(freq, data.b[band])
    a0, a_pole_hz = _single_pole(freq, data.a[band])
    g_outpb = float(data.y_in[0].real)
    c_in_fixed = _capacitance(freq, data.y_in[band])

    # R1 and the arrays
    r1 = float((1 / data.y_r1[0]).real)
    c_r1 = _capacitance(freq, data.y_r1[band])
    c1_offset, c1_step = _line(codes, data.y_c1.imag / w_array)
    c2_offset, c2_step = _line(codes, -data.y12.imag / w_array)
    c2_in_offset, c2_in_step = _line(codes, (data.y11 + data.y12).imag / w_array)
    c2_amp_offset, c2_amp_step = _line(codes, (data.y22 + data.y12).imag / w_array)

    checks = {"R2": r2, "R1": r1, "B0": b0, "A0": a0, "the C1 step": c1_step,
              "the C2 step": c2_step, "C1 at code 0": c1_offset, "C2 at code 0": c2_offset}
    for label, value in checks.items():
        if not value > 0:
            raise ModelError(f"{data.name}: {label} fits to {value:.4g}, not a positive value")

    section = Section(
        name=data.name, temp=data.temp, vdd=data.vdd, ibias=data.ibias, gm_rb=data.gm_rb,
        g_source=data.g_source, c_source=data.c_source, r1=r1, c_r1=c_r1,
        g_outpb=g_outpb, c_in_fixed=c_in_fixed, c_wire_in=data.wire_in,
        r2=r2, c_amp_fixed=c_amp_fixed, c_wire_amp=data.wire_amp,
        b0=b0, b_pole_hz=b_pole_hz, a0=a0, a_pole_hz=a_pole_hz,
        c1_offset=c1_offset, c1_step=c1_step, c2_offset=c2_offset, c2_step=c2_step,
        c2_in_offset=c2_in_offset, c2_in_step=c2_in_step,
        c2_amp_offset=c2_amp_offset, c2_amp_step=c2_amp_step, qword=data.qword)

    # lumped elements against the block runs
    node_in = data.y_in[band] + data.y_r1[band]
    errors = [np.abs(section.y_amp(freq) / data.y_amp[band] - 1),
              np.abs(section.b(freq) / data.b[band] - 1),
              np.abs(section.a(freq) / data.a[band] - 1),
              np.abs((section.y_in(freq) + section.y_r1(freq)) / node_in - 1)]
    worst = 100 * max(float(np.max(error)) for error in errors)
    return dataclasses.replace(section, fit_error_pct=worst)


# ---------------------------------------------------------------------------
# Prediction and trim
# ---------------------------------------------------------------------------

def predict(section, codes=range(CODES)):
    """f0 and Q at each code, as two arrays."""
    centres = [section.centre(code) for code in codes]
    return (np.array([centre.f0 for centre in centres]),
            np.array([centre.q for centre in centres]))


def production_trim(section, probe_codes=(8, 24), target_hz=100e3) -> Trim:
    """The production trim on the model: f0 at two codes, then fit_trim."""
    code_a, code_b = (_code(code) for code in probe_codes)
    f0_a = section.centre(code_a).f0
    f0_b = section.centre(code_b).f0
    try:
        return fit_trim(code_a, f0_a, code_b, f0_b, target_hz=target_hz, codes=CODES)
    except ValueError as error:
        raise ModelError(f"{section.name}: {error}") from None


def at_qcode(section, qcode):
    """The section with its Q word at qcode.

    The word steps R1 alone. With R(q) and C(q) the corner file's R1 at Q
    code q (see _qword) and q0 the section's own Q code:

        r1   -> r1 R(qcode) / R(q0)
        c_r1 -> c_r1 + C(qcode) - C(q0)
    """
    if isinstance(qcode, bool) or not isinstance(qcode, (int, np.integer)) \
            or not 0 <= qcode < QCODES:
        raise ModelError(f"qcode must be an integer from 0 to {QCODES - 1}, not {qcode!r}")
    if section.qword is None:
        raise ModelError(f"{section.name}: the corner file gives no R1 against the Q code "
                         "(r1.qword), so the model cannot trim Q")
    resistance, capacitance = section.qword
    return dataclasses.replace(
        section, qcode=int(qcode),
        r1=section.r1 * resistance[qcode] / resistance[section.qcode],
        c_r1=section.c_r1 + capacitance[qcode] - capacitance[section.qcode])


def production_trims(section, f0_codes=(8, 24), q_codes=(8, 24), target_hz=100e3,
                     target_q=4.0) -> BothTrims:
    """Both production trims on the model, by the procedure that the trim
    bench runs on transistors (pisplit.measure.trim_both)."""
    def centre(code, qcode):
        return at_qcode(section, qcode).centre(code)

    try:
        return trim_both(centre, f0_codes=f0_codes, q_codes=q_codes,
                         reference_qcode=Q_REFERENCE, target_hz=target_hz,
                         target_q=target_q, codes=CODES, qcodes=QCODES)
    except ValueError as error:
        raise ModelError(f"{section.name}: {error}") from None


def q_per_b(section, code, step=1e-3):
    """Relative change of Q over the relative change of B at one code, so
    the % of Q that 1% of B moves."""
    nominal = section.centre(code).q
    up = dataclasses.replace(section, b0=section.b0 * (1 + step)).centre(code).q
    down = dataclasses.replace(section, b0=section.b0 * (1 - step)).centre(code).q
    return (up - down) / (2 * step) / nominal


def nearest_code(f0_by_code, target_hz):
    """Code whose f0 lies nearest target_hz; a tie goes to the higher code."""
    pairs = _by_code(f0_by_code, "f0")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise ModelError(f"target_hz must be positive and finite, not {target_hz}")
    return min(pairs, key=lambda pair: (abs(pair[1] - target_hz), -pair[0]))[0]


def worst_q(q_by_code, low, high):
    """Code whose Q lies least inside low to high; a tie goes to the lower code."""
    pairs = _by_code(q_by_code, "Q")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ModelError(f"the window {low} to {high} is not a range")
    return min(pairs, key=lambda pair: (min(pair[1] - low, high - pair[1]), pair[0]))[0]


def _by_code(values, what):
    """(code, value) pairs from a mapping or a sequence indexed by code."""
    if isinstance(values, Mapping):
        pairs = list(values.items())
    else:
        try:
            pairs = list(enumerate(values))
        except TypeError:
            raise ModelError(f"{what} by code is neither a mapping nor a sequence") from None
    if not pairs:
        raise ModelError(f"no {what} values given")
    checked = []
    for code, value in pairs:
        code = _code(code)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise ModelError(f"{what} at code {code} is not a finite number: {value!r}")
        checked.append((code, float(value)))
    return checked


# ---------------------------------------------------------------------------
# Q budget under mismatch
# ---------------------------------------------------------------------------

def _same_corner(section, data):
    if section.name != data.name:
        raise ModelError(f"the section was fitted at {section.name}, "
                         f"the corner file is {data.name}")


def _pole_shift(gain, pole_hz, delta, freq=ARRAY_HZ):
    """gain0 and pole after an absolute change delta at freq, solved exactly.

    A negative time constant is clamped to zero for the reason given in
    _single_pole.
    """
    w = 2 * np.pi * freq
    lag = w / (2 * np.pi * pole_hz)
    value = gain / (1 + 1j * lag)
    inverse = (1 + 1j * lag) / (1 + delta / value)
    if not inverse.real > 0:
        raise ModelError(f"a change of {delta} leaves no positive gain")
    new_lag = inverse.imag / inverse.real
    return gain / inverse.real, (w / (2 * np.pi * new_lag) if new_lag > 0 else math.inf)


def _shifted(section, delta, code, entry_code):
    """The section with one mismatch entry's change applied."""
    w = 2 * np.pi * ARRAY_HZ
    changes = {}
    if "y_amp" in delta:
        changes["r2"] = 1 / (1 / section.r2 + delta["y_amp"].real)
        changes["c_amp_fixed"] = section.c_amp_fixed + delta["y_amp"].imag / w
    if "y_in" in delta:
        changes["g_outpb"] = section.g_outpb + delta["y_in"].real
        changes["c_in_fixed"] = section.c_in_fixed + delta["y_in"].imag / w
    if "y_r1" in delta:
        changes["r1"] = 1 / (1 / section.r1 + delta["y_r1"].real)
        changes["c_r1"] = section.c_r1 + delta["y_r1"].imag / w
    if "b" in delta:
        changes["b0"], changes["b_pole_hz"] = _pole_shift(section.b0, section.b_pole_hz,
                                                          delta["b"])
    if "a" in delta:
        changes["a0"], changes["a_pole_hz"] = _pole_shift(section.a0, section.a_pole_hz,
                                                          delta["a"])

    # An array's relative sigma goes as one over the square root of its units,
    # so an entry given at another code is scaled by the capacitance ratio.
    for key, array, names in (("c1_rel", section.c1, ("c1_offset", "c1_step")),
                              ("c2_rel", section.c2, ("c2_offset", "c2_step"))):
        if key in delta:
            given = code if entry_code is None else entry_code
            relative = delta[key] * math.sqrt(array(given) / array(code))
            for name in names:
                changes[name] = getattr(section, name) * (1 + relative)

    for name in ("r1", "r2"):
        if name in changes and not changes[name] > 0:
            raise ModelError(f"a mismatch entry leaves {name} at {changes[name]:.4g}")
    return dataclasses.replace(section, **changes)


def _entries_at(entries, code):
    """Entries that apply at code, each with the code it was given at.

    Entries without a code apply everywhere. Of the entries of one element
    given at codes, the one nearest to code is taken.
    """
    chosen = [(entry, None) for entry in entries if entry.code is None]
    coded = defaultdict(list)
    for entry in entries:
        if entry.code is not None:
            coded[(entry.group, entry.element)].append(entry)
    for group in coded.values():
        entry = min(group, key=lambda item: (abs(item.code - code), item.code))
        chosen.append((entry, entry.code))
    return chosen


def q_budget(section, corner, code):
    """Sigma of Q in % of Q by group, and their "total", at one code."""
    data = _parse(corner)
    _same_corner(section, data)
    code = _code(code)
    entries = _entries_at(data.mismatch, code)
    if not entries:
        raise ModelError(f"{data.name}: the corner file has no mismatch entries")

    nominal = section.centre(code).q
    squares = defaultdict(float)
    for entry, entry_code in entries:
        shifted = _shifted(section, entry.delta, code, entry_code)
        squares[entry.group] += (100 * (shifted.centre(code).q / nominal - 1)) ** 2

    budget = {group: math.sqrt(squares[group]) for group in GROUPS if group in squares}
    budget["total"] = math.sqrt(sum(squares.values()))
    return budget


def q_spread_3sigma_pct(section, corner, codes=(0, 31)):
    """Three times the larger total sigma of Q over codes, in %."""
    if not codes:
        raise ModelError("no codes given for the Q spread")
    return 3 * max(q_budget(section, corner, code)["total"] for code in codes)


def drawn(section, entries, code, normals):
    """The section under one mismatch draw: every entry's one-sigma change
    times its standard normal, the changes added. Array entries are taken
    at code."""
    total = {}
    for (entry, entry_code), normal in zip(entries, normals, strict=True):
        for key, value in entry.delta.items():
            if key in CAP_DELTAS:
                array = section.c1 if key == "c1_rel" else section.c2
                given = code if entry_code is None else entry_code
                value = value * math.sqrt(array(given) / array(code))
            total[key] = total.get(key, 0) + normal * value
    return _shifted(section, total, code, None)


def q_spread_trimmed(section, corner, draws=200, seed=1, **trims):
    """Q after both trims over fixed-seed mismatch draws of the model.

    Each draw adds every mismatch entry's change times a standard normal
    and then runs both trims on the drawn section. The arrays' entries are
    taken at the nominal section's trimmed code: they move C2/C1 by about
    0.1%, and a code or two either way changes that by a few per cent of
    itself. Returns the Q of each draw.
    """
    data = _parse(corner)
    _same_corner(section, data)
    if not (isinstance(draws, int) and draws >= 2):
        raise ModelError(f"draws must be an integer of at least 2, not {draws!r}")
    code = production_trims(section, **trims).code
    entries = _entries_at(data.mismatch, code)
    if not entries:
        raise ModelError(f"{data.name}: the corner file has no mismatch entries")

    generator = np.random.default_rng(seed)
    values = []
    for _ in range(draws):
        normals = generator.standard_normal(len(entries))
        values.append(production_trims(drawn(section, entries, code, normals),
                                       **trims).final.q)
    return np.array(values)


def q_spread_trimmed_3sigma_pct(section, corner, draws=200, seed=1, **trims):
    """Three sigma of Q over its mean after both trims, in %."""
    values = q_spread_trimmed(section, corner, draws=draws, seed=seed, **trims)
    return 300 * float(np.std(values, ddof=1) / np.mean(values))


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def _cubic(x, y, swing, what):
    """Second and third order coefficients of a cubic through the points
    of a DC curve within ±swing of x = 0."""
    if x[0] > -swing or x[-1] < swing:
        raise ModelError(f"{what} spans {x[0]:.4g} to {x[-1]:.4g}, short of the swing "
                         f"of ±{swing:.4g}")
    inside = np.abs(x) <= swing * (1 + 1e-9)
    if np.count_nonzero(inside) < 7:
        raise ModelError(f"{what} holds fewer than 7 points within ±{swing:.4g}")
    k3, k2, _, _ = np.polyfit(x[inside], y[inside], 3)
    return k2, k3


def thd_pct(section, corner, code, peak_a, parts=("amp", "in")):
    """OUTPA THD in % at f0 for an OUTPA peak current of peak_a.

    Each part is a DC curve of the held core, fitted by a cubic over the
    signal's own swing at f0:

    - "amp": v(amp) against the current into amp, with both outputs held.
      It holds the pair's input curve and the compliance of the amp source
      and of the tail. Its terms are voltages in series with R2.
    - "in": the current that OUTPB and its source give into in against
      v(in), OUTPA held. It holds M2B's drain and the OUTPB source's
      compliance. Its terms are currents into in.

    The second and third order terms at 2 f0 and 3 f0 (k2 X^2/2 and
    k3 X^3/4 of the fundamental's phasor X) are carried to OUTPA by the
    nodal equations and added as phasors (first order, no re-injection).
    OUTPA's and OUTM's own swings, their sources and the array switches are
    not modelled.
    """
    data = _parse(corner)
    _same_corner(section, data)
    code = _code(code)
    if not (math.isfinite(peak_a) and peak_a > 0):
        raise ModelError(f"peak_a must be positive and finite, not {peak_a}")
    if not parts or set(parts) - {"amp", "in"}:
        raise ModelError(f"parts must be taken from amp and in, not {parts!r}")
    if "in" in parts and data.in_dc_v is None:
        raise ModelError(f"{data.name}: the corner file has no core.in_dc curve, so the "
                         "model's THD cannot include the swing at in")

    # fundamental
    f0 = section.centre(code).f0
    i_amp = section.amplifier_current(code, f0, i_in=1.0)[0]
    drive = peak_a / abs(complex(section.a(f0)) * i_amp)
    i_amp = drive * i_amp
    v_in = drive * section.node_voltages(code, f0, i_in=1.0)[0][0]

    # harmonic sources
    voltages = {2: 0j, 3: 0j}
    currents = {2: 0j, 3: 0j}
    if "amp" in parts:
        k2, k3 = _cubic(data.amp_i, data.amp_v, abs(i_amp), f"{data.name}: core.amp_dc")
        voltages = {2: k2 * i_amp ** 2 / 2, 3: k3 * i_amp ** 3 / 4}
    if "in" in parts:
        k2, k3 = _cubic(data.in_dc_v - data.in_v, data.in_dc_i, abs(v_in),
                        f"{data.name}: core.in_dc around core.in_v")
        currents = {2: k2 * v_in ** 2 / 2, 3: k3 * v_in ** 3 / 4}

    # OUTPA
    power = 0.0
    for order in (2, 3):
        freq = order * f0
        current = section.amplifier_current(code, freq, i_in=currents[order],
                                            v_r2=voltages[order])[0]
        power += abs(complex(section.a(freq)) * current) ** 2
    return 100 * math.sqrt(power) / peak_a


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def input_noise_a_rthz(section, corner, code, freq_hz=ARRAY_HZ):
    """Input-referred noise current density in A/rtHz.

    R1, the source and the core's equivalent current at in share the
    signal's path. The core's current at amp is referred through the ratio
    of the two transfers, and OUTPA's own source noise through the whole
    gain to OUTPA.
    """
    data = _parse(corner)
    _same_corner(section, data)
    code = _code(code)
    if not math.isclose(freq_hz, ARRAY_HZ, rel_tol=1e-9):
        raise ModelError(f"the corner file gives noise at {ARRAY_HZ:g} Hz only, "
                         f"not at {freq_hz:g} Hz")

    four_kt = 4 * BOLTZMANN * (section.temp + KELVIN)
    at_in = four_kt * (section.g_source + 1 / section.r1) + data.noise_in
    signal = section.amplifier_current(code, freq_hz, i_in=1.0)[0]
    from_amp = section.amplifier_current(code, freq_hz, i_amp=1.0)[0]
    gain = abs(complex(section.a(freq_hz)) * signal)
    return math.sqrt(at_in + data.noise_amp * abs(from_amp / signal) ** 2
                     + data.noise_out / gain ** 2)


# ---------------------------------------------------------------------------
# Res against cap
# ---------------------------------------------------------------------------

def crossing(res_corner, cap_corner):
    """A corner file from the core and R1 of one corner and the arrays of
    another, at the same process, supply and temperature."""
    if isinstance(res_corner, (str, Path)):
        res_corner = load_corner(res_corner)
    if isinstance(cap_corner, (str, Path)):
        cap_corner = load_corner(cap_corner)
    res, cap = _parse(res_corner), _parse(cap_corner)
    for key in ("process", "vdd", "temp"):
        if res_corner["corner"][key] != cap_corner["corner"][key]:
            raise ModelError(f"the corners differ in {key}: {res_corner['corner'][key]} "
                             f"and {cap_corner['corner'][key]}")
    for key in ("source", "wiring", "freq_hz"):
        if res_corner[key] != cap_corner[key]:
            raise ModelError(f"the corners differ in {key}")

    # each entry's changes from the side that owns them
    mismatch = []
    for side, keys in ((res_corner, RES_DELTAS), (cap_corner, CAP_DELTAS)):
        for item in side["mismatch"]:
            delta = {key: value for key, value in item["delta"].items() if key in keys}
            if delta:
                mismatch.append(dict(item, delta=delta))

    combined = {
        "format": FORMAT,
        "note":   f"crossing of {res.name} (core, r1) and {cap.name} (c1, c2), made by "
                  "pisplit.model.crossing",
        "corner": dict(res_corner["corner"], name=f"{res.name} res, {cap.name} cap",
                       cap=cap_corner["corner"]["cap"]),
        "source": res_corner["source"],
        "wiring": res_corner["wiring"],
        "freq_hz": res_corner["freq_hz"],
        "core":   res_corner["core"],
        "r1":     res_corner["r1"],
        "c1":     cap_corner["c1"],
        "c2":     cap_corner["c2"],
        "mismatch": mismatch,
    }
    _parse(combined)
    return combined
