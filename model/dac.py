"""Behavioural model of Rolid's output current, with its parameters from block runs.

The output is written as held levels and one charge at every clock edge:

    i_d(t) = sum_n [ y_n box(t - n T) + e_n delta(t - n T) ]

y_n is the static differential current of cycle n's selection (cell currents with their
output conductance into the 25 ohm loads) plus output noise; e_n collects what the edge adds
to an ideal step: the timing of each switching cell against the common delay (rise or fall,
and its own random skew), its glitch charge, and the charge of its tail capacitance moving
between the two output levels.

Sub-DAC B differs from A by two channel terms beyond its cells' own values: every B cell
carries (1 + ab_gain) times its current, and every edge of a B cell comes ab_delay later than
the same edge of an A cell.
"""

import json
import math
from dataclasses import dataclass, replace

import numpy as np

from . import spectrum, tridemrz

NBITS = tridemrz.NBITS
WEIGHTS = np.array(tridemrz.WEIGHTS, dtype=float)
T_CLOCK = spectrum.T_CLOCK
M_POINTS = 8                     # points a period of the continuous record

STATIC_KEYS = {"vdd": float, "r_load": float, "i_cell": list, "v_cell": list,
               "g_unit": float, "c_unit": float, "noise_density": float}
EDGE_KEYS = {"delay_rise": float, "delay_fall": float, "glitch_rise": float,
             "glitch_fall": float, "skew_sigma": float}
CHANNEL_KEYS = {"ab_gain": float, "ab_delay": float}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vdd: float                   # supply at the load tops, V
    r_load: float                # each output's load, ohm
    i_cell: np.ndarray           # (2, 21) cell currents alone on outp, A
    v_cell: np.ndarray           # (2, 21) outp level at which each was taken, V
    g_unit: float                # output conductance per I_u steered to an output, S
    c_unit: float                # capacitance per I_u steered to an output, F
    noise_density: float         # I_d noise, A/rtHz
    delay_rise: float            # clock edge to a unary cell's current reaching outp, s
    delay_fall: float            # the same, leaving outp, s
    glitch_rise: float           # a unary cell's charge beyond an ideal step, C
    glitch_fall: float
    skew_sigma: float            # random driver-to-driver delay, s
    ab_gain: float               # B's cell currents over A's, less 1
    ab_delay: float              # B's edges after A's, s

    @property
    def g_cell(self):
        return self.g_unit * WEIGHTS[np.newaxis, :] * np.ones((2, 1))

    @property
    def i_unit(self):
        return float(self.i_cell.sum() / WEIGHTS.sum() / 2)


def parameters_from(data, static_only=False):
    """Parameters from a dict as the block runs write it; a missing or garbled entry fails.
    With static_only the edge terms are zero (static levels do not use them); the channel
    terms are always read."""
    if not isinstance(data, dict):
        raise ParameterError("parameters must be a mapping")
    keys = {**STATIC_KEYS, **CHANNEL_KEYS}
    if static_only:
        values = {key: 0.0 for key in EDGE_KEYS}
    else:
        values = {}
        keys.update(EDGE_KEYS)
    for key, kind in keys.items():
        if key not in data:
            raise ParameterError(f"parameter {key} is missing")
        value = data[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ParameterError(f"parameter {key} is not a finite number: {value!r}")
            values[key] = float(value)
        else:
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"parameter {key} is not a table of numbers") from None
            if array.shape != (2, NBITS) or not np.all(np.isfinite(array)):
                raise ParameterError(f"parameter {key} must be 2 x {NBITS} finite numbers")
            values[key] = array
    if values["r_load"] <= 0 or values["vdd"] <= 0 or np.any(values["i_cell"] <= 0):
        raise ParameterError("load, supply and cell currents must be positive")
    if values["noise_density"] < 0 or values["skew_sigma"] < 0:
        raise ParameterError("noise density and skew sigma must not be negative")
    if values["ab_gain"] <= -1:
        raise ParameterError("B's channel gain must leave its cells a positive current")
    return Parameters(**values)


def load_parameters(path, static_only=False):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as err:
        raise ParameterError(f"cannot read {path}: {err}") from None
    except json.JSONDecodeError as err:
        raise ParameterError(f"{path} is not JSON: {err}") from None
    return parameters_from(data, static_only)


def ideal(i_unit=4.0e-3 / 255, vdd=2.5, r_load=25.0):
    """Parameters of an ideal DAC: exact weights, no conductance, timing, glitch, noise or
    channel terms."""
    return Parameters(vdd=vdd, r_load=r_load,
                      i_cell=np.tile(WEIGHTS * i_unit, (2, 1)),
                      v_cell=np.full((2, NBITS), vdd), g_unit=0.0, c_unit=0.0,
                      noise_density=0.0, delay_rise=0.0, delay_fall=0.0,
                      glitch_rise=0.0, glitch_fall=0.0, skew_sigma=0.0,
                      ab_gain=0.0, ab_delay=0.0)


def with_channel(params, ab_gain, ab_delay):
    """The same parameters with other channel terms."""
    return replace(params, ab_gain=float(ab_gain), ab_delay=float(ab_delay))


def bits(sel_a, sel_b):
    """(cycles, 2, 21) array of 0/1: cell on outp."""
    words = np.stack([np.asarray(sel_a, dtype=np.int64), np.asarray(sel_b, dtype=np.int64)],
                     axis=-1)
    return ((words[..., np.newaxis] >> np.arange(NBITS)) & 1).astype(float)


def channel_currents(params):
    """Cell currents with B's channel gain: i_A, (1 + ab_gain) i_B."""
    return params.i_cell * np.array([[1.0], [1.0 + params.ab_gain]])


def channel_delays(params):
    """Delay of each sub-DAC's edges beyond its cells' own: 0 in A, ab_delay in B."""
    return np.array([[0.0], [params.ab_delay]])


def static_levels(params, on):
    """Output currents I_p, I_n of selections `on` (cycles, 2, 21), each side solved with its
    load: I = (sum i_j + sum g_j (vdd - v_j)) / (1 + R sum g_j)."""
    g = params.g_cell
    i_cell = channel_currents(params)
    levels = []
    for side in (on, 1.0 - on):
        i_sum = np.sum(side * (i_cell + g * (params.vdd - params.v_cell)), axis=(-2, -1))
        g_sum = np.sum(side * g, axis=(-2, -1))
        levels.append(i_sum / (1.0 + params.r_load * g_sum))
    return levels[0], levels[1]


def cell_skews(params, seed):
    """Random delay of each cell's driver, seeded by the mismatch sample."""
    rng = np.random.default_rng([seed, 1])
    return params.skew_sigma * rng.standard_normal((2, NBITS))


def edge_charges(params, on, i_p, i_n, skews):
    """Charge of edge n (into cycle n) beyond an ideal step at the edge, for n = 0..N-1 of a
    periodic record (edge 0 comes from cycle N-1)."""
    before = np.roll(on, 1, axis=0)
    rise = np.clip(on - before, 0, None)
    fall = np.clip(before - on, 0, None)
    common = 0.5 * (params.delay_rise + params.delay_fall)

    # timing: a cell moving 2 i_j of I_d late by its delay less the common one, its own skew
    # and its sub-DAC's delay
    late = skews + channel_delays(params)
    late_rise = params.delay_rise - common + late
    late_fall = params.delay_fall - common + late
    timing = -np.sum(2 * channel_currents(params) * (rise * late_rise - fall * late_fall),
                     axis=(-2, -1))

    # glitch charge, scaled from the unary cell by weight
    scale = WEIGHTS / 16.0
    glitch = np.sum((rise * params.glitch_rise + fall * params.glitch_fall) * scale,
                    axis=(-2, -1))

    # tail capacitance moved between the output levels, averaged over the edge
    dv = -params.r_load * 0.5 * ((i_p - i_n) + np.roll(i_p - i_n, 1))
    moved = np.sum((rise + fall) * WEIGHTS, axis=(-2, -1))
    tail = params.c_unit * moved * dv
    return timing + glitch + tail


def record(params, codes, dem_en=True, seed=1, noise=True):
    """Continuous record of I_d (M_POINTS a period) for a periodic run of codes."""
    on = bits(*tridemrz.selections(codes, dem_en=dem_en))
    i_p, i_n = static_levels(params, on)
    held = i_p - i_n
    if noise and params.noise_density > 0:
        rng = np.random.default_rng([seed, 2, len(codes)])
        sigma = params.noise_density * math.sqrt(0.5 / T_CLOCK)
        held = held + sigma * rng.standard_normal(len(held))
    charges = edge_charges(params, on, i_p, i_n, cell_skews(params, seed))
    y = np.repeat(held, M_POINTS)
    # Half of each edge's charge goes into the point after the edge and half into the point
    # before, so that it sits on the edge as the delta does. All in the point after put it
    # T / 2 M late, which turned the B delay's image 11 degrees at 120 MHz.
    point = T_CLOCK / M_POINTS
    y[::M_POINTS] += 0.5 * charges / point
    y[M_POINTS - 1::M_POINTS] += 0.5 * np.roll(charges, -1) / point
    return y


def tone_bin(n_samples, f_hz):
    """Odd bin coprime with N nearest f (the test tone's coherence)."""
    k = int(round(f_hz * n_samples * T_CLOCK))
    for step in range(n_samples):
        for cand in (k - step, k + step):
            if cand > 0 and cand % 2 == 1 and math.gcd(cand, n_samples) == 1 \
                    and 2 * cand < n_samples:
                return cand
    raise ValueError(f"no coherent bin near {f_hz} Hz")


def tone(params, n_samples, k, dem_en=True, seed=1, noise=True):
    """SFDR, SNDR and the image of one full-scale test tone."""
    codes = spectrum.tone_codes(n_samples, k)
    return measure(record(params, codes, dem_en=dem_en, seed=seed, noise=noise), n_samples, k)


def measure(y, n_samples, k):
    """SFDR, SNDR and the image at fs/2 - f_in of a tone's record."""
    result = spectrum.analyse(y, n_samples, M_POINTS, k)
    power = 2.0 * np.abs(np.fft.rfft(y) / (n_samples * M_POINTS)) ** 2
    image = n_samples // 2 - k
    result["image_dbc"] = float(10 * np.log10(power[image] / power[k]))
    return result


def static_transfer(params, sel_a, sel_b):
    """I_d of each selection (the agreement's levels)."""
    i_p, i_n = static_levels(params, bits(sel_a, sel_b))
    return i_p - i_n
