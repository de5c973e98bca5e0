import json
import math

import numpy as np
import pytest

from model import bench, blocks, dac, spectrum, tridemrz

N = 4096
LSB_IDEAL = 2 * 4.0e-3 / 255


def sinc(x):
    return np.sinc(x)


def with_cells(params, i_cell):
    return dac.Parameters(**{**params.__dict__, "i_cell": i_cell})


# ideal converter

@pytest.mark.parametrize("f_hz", [5e6, 99.6e6])
def test_ideal_dac_is_quantisation_limited(f_hz):
    k = dac.tone_bin(N, f_hz)
    result = dac.tone(dac.ideal(), N, k)
    # 8 bits over 0..100 MHz of 125: 6.02 x 8 + 1.76 + 10 log10(125/100) = 50.9 dB; near
    # 100 MHz the hold lowers the carrier by up to 2.4 dB and the noise by about half that
    droop = -20 * math.log10(sinc(k / N))
    assert 50.9 - droop / 2 - 1.5 < result["sndr_db"] < 50.9 + 1.5
    assert 60 < result["sfdr_db"] < 80
    assert result["image_dbc"] < -80


def test_ideal_dac_randomization_off_is_the_same():
    k = dac.tone_bin(N, 20e6)
    on = dac.tone(dac.ideal(), N, k, dem_en=True)
    off = dac.tone(dac.ideal(), N, k, dem_en=False)
    assert abs(on["sndr_db"] - off["sndr_db"]) < 0.01


def test_seven_bit_loses_six_db():
    """A factor of 2 in the step (one bit fewer) must show: 7-bit codes lose about 6 dB."""
    k = dac.tone_bin(N, 5e6)
    codes = spectrum.tone_codes(N, k)
    y8 = dac.record(dac.ideal(), codes)
    y7 = dac.record(dac.ideal(), (codes // 2) * 2)
    r8 = spectrum.analyse(y8, N, dac.M_POINTS, k)
    r7 = spectrum.analyse(y7, N, dac.M_POINTS, k)
    assert 4.5 < r8["sndr_db"] - r7["sndr_db"] < 7.5


# selection on whole arrays

@pytest.mark.parametrize("dem_en", [True, False])
def test_selections_match_the_schedule(dem_en):
    rng = np.random.default_rng(7)
    runs = [spectrum.tone_codes(N, dac.tone_bin(N, 99.6e6)), rng.integers(0, 256, 6000),
            np.tile(np.arange(256), 17)]
    for codes in runs:
        sel_a, sel_b = tridemrz.selections(codes, dem_en=dem_en)
        cycles = tridemrz.schedule([int(c) for c in codes], dem_en=dem_en)
        assert sel_a.tolist() == [c.sel_a for c in cycles]
        assert sel_b.tolist() == [c.sel_b for c in cycles]


def test_clock_states_match_the_lfsr():
    assert tridemrz.clock_states(5000).tolist() == tridemrz.lfsr_states(5000)


@pytest.mark.parametrize("codes, exc", [([1.0, 2.0], TypeError), ([True], TypeError),
                                        ([0, 256], ValueError), ([-1], ValueError),
                                        ([[1, 2]], TypeError)])
def test_selections_refuse_bad_codes(codes, exc):
    with pytest.raises(exc):
        tridemrz.selections(codes)


# channel mismatch

@pytest.mark.parametrize("f_hz", [20e6, 80e6])
def test_ab_gain_difference_gives_its_image(f_hz):
    ideal = dac.ideal()
    cells = ideal.i_cell.copy()
    cells[0] *= 1.001
    cells[1] *= 0.999
    k = dac.tone_bin(N, f_hz)
    result = dac.tone(with_cells(ideal, cells), N, k, noise=False)
    image = N // 2 - k
    expected = 20 * math.log10(0.002 / 2) + 20 * math.log10(sinc(image / N) / sinc(k / N))
    assert abs(result["image_dbc"] - expected) < 0.5


def test_image_follows_the_sign_free_size_of_the_difference():
    ideal = dac.ideal()
    k = dac.tone_bin(N, 40e6)
    levels = []
    for gain_a, gain_b in ((1.002, 0.998), (0.998, 1.002), (1.001, 0.999)):
        cells = ideal.i_cell.copy()
        cells[0] *= gain_a
        cells[1] *= gain_b
        levels.append(dac.tone(with_cells(ideal, cells), N, k, noise=False)["image_dbc"])
    # the quantisation noise in the image bin (-84 dBc or lower) moves each level by up to
    # 0.3 dB
    assert abs(levels[0] - levels[1]) < 0.6
    assert abs(levels[0] - levels[2] - 20 * math.log10(2)) < 0.6


# channel terms of sub-DAC B

def image_of_gain(gain, k):
    """(g_A - g_B) / 2 against the carrier, with the hold's response."""
    image = N // 2 - k
    return 20 * math.log10(abs(gain) / 2) + 20 * math.log10(sinc(image / N) / sinc(k / N))


def image_of_delay(delay, k):
    """pi (fs/2 - f_in) dt sinc((fs/2 - f_in)/fs) / sinc(f_in/fs) against the carrier."""
    f_image = (N // 2 - k) / (N * dac.T_CLOCK)
    return 20 * math.log10(math.pi * f_image * abs(delay) * sinc((N // 2 - k) / N)
                           / sinc(k / N))


@pytest.mark.parametrize("f_hz", [20e6, 80e6])
@pytest.mark.parametrize("gain", [0.002, -0.002])
def test_b_gain_gives_its_image(f_hz, gain):
    k = dac.tone_bin(N, f_hz)
    result = dac.tone(dac.with_channel(dac.ideal(), gain, 0.0), N, k, noise=False)
    # the quantisation in the image bin (-84 dBc or lower) moves it by up to 0.43 dB here
    assert abs(result["image_dbc"] - image_of_gain(gain, k)) < 0.5


def test_b_gain_scales_b_not_a():
    """B's gain cancels B cells made low by the same factor; on A it would double them."""
    ideal = dac.ideal()
    cells = ideal.i_cell.copy()
    cells[1] /= 1.002
    k = dac.tone_bin(N, 40e6)
    low_b = dac.Parameters(**{**ideal.__dict__, "i_cell": cells})
    assert dac.tone(low_b, N, k, noise=False)["image_dbc"] > -63
    assert dac.tone(dac.with_channel(low_b, 0.002, 0.0), N, k, noise=False)["image_dbc"] < -80


def test_delay_image_expression_at_the_tones():
    # 2 ps at 5.07 MHz (k = 83) and 99.55 MHz (k = 1631), N = 4096
    assert image_of_delay(2e-12, 83) == pytest.approx(-66.0, abs=0.05)
    assert image_of_delay(2e-12, 1631) == pytest.approx(-73.7, abs=0.05)


@pytest.mark.parametrize("k", [83, 1631])
@pytest.mark.parametrize("delay", [2e-12, -2e-12])
def test_b_delay_gives_its_image(k, delay):
    result = dac.tone(dac.with_channel(dac.ideal(), 0.0, delay), N, k, noise=False)
    # measured 0.14 dB low at 5.07 MHz (the edge charge's two points) and 0.31 dB high at
    # 99.55 MHz (quantisation of -84 dBc in the image bin)
    assert abs(result["image_dbc"] - image_of_delay(delay, k)) < 0.5


def test_b_delay_moves_only_b_edges():
    ideal = dac.ideal()
    late_b = dac.with_channel(ideal, 0.0, 5e-12)
    i_cell = ideal.i_cell[0, 0]
    for sel_a, sel_b, expected in (([0, 1], [0, 0], 0.0), ([0, 0], [0, 1], -2 * i_cell * 5e-12)):
        on = dac.bits(sel_a, sel_b)
        i_p, i_n = dac.static_levels(late_b, on)
        charges = dac.edge_charges(late_b, on, i_p, i_n, np.zeros((2, dac.NBITS)))
        # the cell rises at edge 1 and falls at edge 0
        assert charges[1] == pytest.approx(expected, abs=1e-30)
        assert charges[0] == pytest.approx(-expected, abs=1e-30)


def test_edge_charge_sits_on_its_edge():
    """Half of an edge's charge in the point before the edge and half in the point after."""
    codes = np.array([0, 255, 0, 255] * 4)
    ideal = dac.ideal()
    moved = dac.record(dac.with_channel(ideal, 0.0, 5e-12), codes, noise=False) \
        - dac.record(ideal, codes, noise=False)
    m = dac.M_POINTS
    # B holds in odd cycles and gives an exact zero in even ones; edge n moves it by
    # b_n - b_(n-1), 5 ps late
    held = dac.record(ideal, codes, noise=False)[::m]
    b = np.where(np.arange(len(codes)) % 2 == 1, held, 0.0)
    charge = -5e-12 * (b - np.roll(b, 1))
    point = dac.T_CLOCK / m
    assert np.allclose(moved[::m], 0.5 * charge / point, rtol=1e-9, atol=0)
    assert np.allclose(np.roll(moved, 1)[::m], 0.5 * charge / point, rtol=1e-9, atol=0)
    assert np.all(moved.reshape(-1, m)[:, 1:m - 1] == 0)


# static levels

def test_one_cell_high_gives_its_static_error():
    ideal = dac.ideal()
    cells = ideal.i_cell.copy()
    cells[0, 5] *= 1.01
    sel_on = tridemrz.sel_hold(200)          # u5 steered to outp
    sel_off = tridemrz.sel_hold(10)          # u5 steered to outn
    zero = tridemrz.sel_zero()
    for sel, sign in ((sel_on, 1), (sel_off, -1)):
        assert (sel >> 5) & 1 == (sign > 0)
        error = (dac.static_transfer(with_cells(ideal, cells), [sel], [zero])
                 - dac.static_transfer(ideal, [sel], [zero]))[0]
        # 1 % of 16 I_u, to one side: 0.16 I_u = 0.08 LSB of I_d
        assert error / LSB_IDEAL == pytest.approx(sign * 0.08, abs=1e-9)


def test_ideal_levels_follow_the_code():
    ideal = dac.ideal()
    cycles = tridemrz.schedule([0, 255, 128, 37])
    levels = dac.static_transfer(ideal, [c.sel_a for c in cycles], [c.sel_b for c in cycles])
    i_u = 4.0e-3 / 255
    assert np.allclose(levels / i_u, [2 * c - 256 for c in (0, 255, 128, 37)], atol=1e-9)


def test_output_conductance_lowers_the_larger_side():
    ideal = dac.ideal()
    leaky = dac.Parameters(**{**ideal.__dict__, "g_unit": 1e-6})
    i_p, _ = dac.static_levels(leaky, dac.bits([tridemrz.sel_hold(255)], [tridemrz.sel_zero()]))
    i_p0, _ = dac.static_levels(ideal, dac.bits([tridemrz.sel_hold(255)], [tridemrz.sel_zero()]))
    units = 255 + 8 + 136
    drop = ideal.r_load * i_p0[0]
    assert i_p[0] == pytest.approx(i_p0[0] - units * 1e-6 * drop, rel=2e-3)


# edge charges

def test_late_rise_takes_its_charge():
    ideal = dac.ideal()
    late = dac.Parameters(**{**ideal.__dict__, "delay_rise": 20e-12, "delay_fall": 0.0})
    on = dac.bits([0, 1], [0, 0])            # a0 to outp at edge 1, back at edge 0
    i_p, i_n = dac.static_levels(late, on)
    charges = dac.edge_charges(late, on, i_p, i_n, np.zeros((2, dac.NBITS)))
    # rise 10 ps late and fall 10 ps early against the common delay
    i_cell = ideal.i_cell[0, 0]
    assert charges[1] == pytest.approx(-2 * i_cell * 10e-12)
    assert charges[0] == pytest.approx(-2 * i_cell * 10e-12)


def test_glitch_scales_with_weight():
    ideal = dac.ideal()
    glitchy = dac.Parameters(**{**ideal.__dict__, "glitch_rise": 1e-15, "glitch_fall": 3e-15})
    on = dac.bits([0, 1 << 20], [0, 0])      # b4 (8 I_u): half a unary cell's glitch
    i_p, i_n = dac.static_levels(glitchy, on)
    charges = dac.edge_charges(glitchy, on, i_p, i_n, np.zeros((2, dac.NBITS)))
    assert charges[1] == pytest.approx(0.5e-15)
    assert charges[0] == pytest.approx(1.5e-15)


# parameter file

def good_parameters():
    ideal = dac.ideal()
    data = {key: getattr(ideal, key)
            for key in {**dac.STATIC_KEYS, **dac.EDGE_KEYS, **dac.CHANNEL_KEYS}}
    return {key: (value.tolist() if isinstance(value, np.ndarray) else value)
            for key, value in data.items()}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(good_parameters()))
    params = dac.load_parameters(str(path))
    assert params.i_unit == pytest.approx(4.0e-3 / 255)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(dac.ParameterError):
        dac.load_parameters(str(tmp_path / "none.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(good_parameters())[:-20])
    with pytest.raises(dac.ParameterError):
        dac.load_parameters(str(path))


@pytest.mark.parametrize("key, value", [("i_cell", [[1.0] * 21]), ("g_unit", "x"),
                                        ("c_unit", float("nan")), ("skew_sigma", -1e-12),
                                        ("vdd", True), ("ab_gain", -1.0),
                                        ("ab_delay", float("inf"))])
def test_bad_parameter_fails(key, value):
    data = good_parameters()
    data[key] = value
    with pytest.raises(dac.ParameterError):
        dac.parameters_from(data)


def test_missing_edge_parameter_fails_unless_static():
    data = good_parameters()
    del data["glitch_rise"]
    with pytest.raises(dac.ParameterError):
        dac.parameters_from(data)
    assert dac.parameters_from(data, static_only=True).glitch_rise == 0.0


@pytest.mark.parametrize("key", ["ab_gain", "ab_delay"])
def test_missing_channel_parameter_fails(key):
    data = good_parameters()
    del data[key]
    with pytest.raises(dac.ParameterError):
        dac.parameters_from(data)
    with pytest.raises(dac.ParameterError):
        dac.parameters_from(data, static_only=True)


# measurements of the block runs

def step_wave(t50, step, pulse_charge, t0=10e-9):
    t = np.arange(0, 20e-9, 1e-12)
    y = np.where(t < t50, 0.0, step)
    # triangular pulse 100 ps wide after the crossing
    centre = t50 + 200e-12
    y = y + pulse_charge / 100e-12 * np.clip(1 - np.abs(t - centre) / 100e-12, 0, None)
    return t, y


@pytest.mark.parametrize("rising", [True, False])
def test_edge_figures_known_answer(rising):
    t0 = 10e-9
    step = 2e-3 if rising else -2e-3
    t, y = step_wave(t0 + 600e-12, step, 3e-15)
    delay, charge, measured = blocks.edge_figures(t, y, t0, rising)
    assert delay == pytest.approx(600e-12, abs=1.5e-12)
    assert charge == pytest.approx(3e-15, rel=0.02, abs=2e-17)
    assert measured == pytest.approx(step)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_figures_coarse_steps_at_the_crossing(rising):
    # a 40 ps ramp sampled exactly, with the 50 % point 13 ps into a 20 ps interval
    t0 = 10e-9
    step = 2e-3 if rising else -2e-3
    t_ps = list(range(0, 10100, 10)) + [10100, 10107, 10127, 10140] + list(range(10150, 20000, 10))
    t = np.array(t_ps) * 1e-12
    y = np.interp(t, t0 + np.array([100e-12, 140e-12]), [0.0, step])
    delay, charge, _ = blocks.edge_figures(t, y, t0, rising)
    assert delay == pytest.approx(120e-12, abs=1e-15)
    assert abs(charge) < 1e-19


def test_edge_figures_wrong_direction_fails():
    t, y = step_wave(10.6e-9, 2e-3, 0.0)
    with pytest.raises(blocks.BlockRunError):
        blocks.edge_figures(t, y, 10e-9, rising=False)


def test_crossings_both_directions():
    t = np.linspace(0, 1, 1001)
    y = np.sin(2 * np.pi * 2 * t + 0.3)
    up = blocks.crossings(t, y, 0.0, True)
    down = blocks.crossings(t, y, 0.0, False)
    phase = 0.3 / (4 * np.pi)
    assert np.allclose(up, [0.5 - phase, 1.0 - phase], atol=1e-4)
    assert np.allclose(down, [0.25 - phase, 0.75 - phase], atol=1e-4)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        blocks.read_table(str(tmp_path / "none.txt"), 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_table(str(bad), 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_table(str(short), 2)


def test_agree_vectors_garbled(tmp_path):
    path = tmp_path / "vec.csv"
    path.write_text("# generated\nn,sel_a,sel_b\n0,1,x\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.agree_states(str(path))
    with pytest.raises(blocks.BlockRunError):
        blocks.agree_states(str(tmp_path / "none.csv"))


def test_agree_vectors_are_the_golden_selections():
    rows = blocks.agree_states("tests/cases/vec_agree.csv")
    golden = tridemrz.agree_cycles()
    assert [(r[0], r[1]) for r in rows] == [(c.sel_a, c.sel_b) for c in golden]


# worst of the tones

def test_worst_picks_in_both_orders():
    a = {"sfdr_db": 60.0, "image_dbc": -70.0}
    b = {"sfdr_db": 58.0, "image_dbc": -65.0}
    assert bench.worst([a, b], "sfdr_db")[0] == 58.0
    assert bench.worst([b, a], "sfdr_db")[0] == 58.0
    assert bench.worst([a, b], "image_dbc", lowest=False)[0] == -65.0
    assert bench.worst([b, a], "image_dbc", lowest=False)[0] == -65.0


def test_worst_refuses_nan():
    with pytest.raises(ValueError):
        bench.worst([{"sfdr_db": float("nan")}], "sfdr_db")


def test_tone_bins_are_coherent():
    bins = [dac.tone_bin(N, f) for f in bench.TONES_HZ]
    assert all(k % 2 == 1 and math.gcd(k, N) == 1 for k in bins)
    assert abs(bins[-1] / (N * dac.T_CLOCK) - 99.6e6) < 0.1e6
    assert abs(bins[0] / (N * dac.T_CLOCK) - 5e6) < 0.1e6


# budgeted channel terms and their tolerance

def nonideal():
    """Parameters with every term the model has, each of a plausible size."""
    ideal = dac.ideal()
    cells = ideal.i_cell * (1 + 0.002 * np.random.default_rng(3).standard_normal((2, dac.NBITS)))
    return dac.Parameters(**{**ideal.__dict__, "i_cell": cells, "g_unit": 2e-8,
                             "c_unit": 1e-15, "noise_density": 20e-12, "delay_rise": 660e-12,
                             "delay_fall": 650e-12, "glitch_rise": -1.8e-15,
                             "glitch_fall": 1.7e-15, "skew_sigma": 1.5e-12})


def test_channel_parts_give_the_record_at_another_gain_and_delay():
    model = nonideal()
    k = dac.tone_bin(N, 60e6)
    codes = spectrum.tone_codes(N, k)
    records = bench.channel_records(model, codes, 4, bench.BUDGET_GAIN, bench.BUDGET_DELAY)
    parts = bench.channel_parts(records, bench.BUDGET_GAIN, bench.BUDGET_DELAY)
    scale = np.max(np.abs(records[0]))
    for gain, delay in ((0.0, 0.0), (0.003, -5e-12), (-0.001, 9e-12)):
        direct = dac.record(dac.with_channel(model, gain, delay), codes, seed=4)
        assert np.max(np.abs(bench.record_at(parts, gain, delay) - direct)) < 1e-9 * scale


@pytest.mark.parametrize("b_low", [True, False])
def test_budget_is_added_in_the_worse_gain_sign(b_low):
    """B cells 0.2 % off A: the worst combination takes the budget's gain the same way, an
    image of (0.2 + 0.02) % / 2, with the delay's image in quadrature."""
    ideal = dac.ideal()
    cells = ideal.i_cell.copy()
    cells[1] *= 0.998 if b_low else 1.002
    model = dac.Parameters(**{**ideal.__dict__, "i_cell": cells})
    k = dac.tone_bin(N, 40e6)
    results, _ = bench.budgeted_tone(model, spectrum.tone_codes(N, k), k, 1)
    _, at = bench.worst(results, "sfdr_db")
    assert at["gain"] == pytest.approx(-bench.BUDGET_GAIN if b_low else bench.BUDGET_GAIN)
    expected = 10 * math.log10(10 ** (image_of_gain(0.0022, k) / 10)
                               + 10 ** (image_of_delay(bench.BUDGET_DELAY, k) / 10))
    assert abs(at["image_dbc"] - expected) < 0.5
    assert at["sfdr_db"] == pytest.approx(-at["image_dbc"], abs=0.01)


@pytest.mark.parametrize("slope", [1000.0, -1000.0])
def test_tolerated_takes_the_worse_sign(slope):
    # 60 dBc falling 1 dB a 0.1 % of one sign, rising with the other: 5 dB left at 0.5 %
    size = bench.tolerated(lambda x: 60.0 - slope * x, 0.01, steps=20)
    assert size == pytest.approx(0.005, abs=1e-7)


def test_tolerated_is_zero_below_the_limit_and_fails_at_a_holding_top():
    assert bench.tolerated(lambda x: 54.0 - abs(x), 1.0) == 0.0
    with pytest.raises(ValueError):
        bench.tolerated(lambda x: 60.0, 1.0)
    with pytest.raises(ValueError):
        bench.tolerated(lambda x: float("nan") if x else 60.0, 1.0)


def test_ideal_dac_tolerates_its_expected_skew_and_gain():
    """55 dBc falls where the image of one term alone reaches -55 dBc at its worst tone:
    skew at 4.94 MHz (image at 120 MHz), gain at 99.55 MHz (the carrier's droop)."""
    tone_parts = []
    for f in bench.TONES_HZ:
        k = dac.tone_bin(N, f)
        _, parts = bench.budgeted_tone(dac.ideal(), spectrum.tone_codes(N, k), k, 1)
        tone_parts.append((k, parts))
    skew = bench.tolerated(lambda d: bench.sfdr_at(tone_parts, 0.0, d), bench.DELAY_TOP)
    gain = bench.tolerated(lambda g: bench.sfdr_at(tone_parts, g, 0.0), bench.GAIN_TOP)
    bins = [k for k, _ in tone_parts]
    skew_expected = min(2e-12 * 10 ** ((-55 - image_of_delay(2e-12, k)) / 20) for k in bins)
    gain_expected = min(0.002 * 10 ** ((-55 - image_of_gain(0.002, k)) / 20) for k in bins)
    assert skew == pytest.approx(skew_expected, rel=0.05)
    assert gain == pytest.approx(gain_expected, rel=0.05)
