"""Command benches `model` and `agree` (python3 -m model.bench model|agree)."""

import argparse
import os
import sys

import numpy as np

from . import blocks, dac, spectrum

N_RECORD = 4096
TONES_HZ = (5e6, 20e6, 40e6, 60e6, 80e6, 99.6e6)
AGREE_VECTORS = "tests/cases/vec_agree.csv"

# systematic A/B budget (architecture, Budgets, A/B systematic)
BUDGET_GAIN = 0.0002
BUDGET_DELAY = 2e-12
SFDR_LIMIT = 55.0
SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
# tolerance search: bisection over 0..top, steps by count
SEARCH_STEPS = 12
GAIN_TOP = 0.01
DELAY_TOP = 25e-12

# One extraction stands for both arrays and one ck node feeds every driver, so the block runs
# give no systematic difference between A and B; the channel terms are written as zero.
CHANNEL_NONE = {"ab_gain": 0.0, "ab_delay": 0.0}


def sample_seed():
    """The mismatch sample's seed (0 at the nominal draw), which also seeds the model's own
    random draws."""
    text = os.environ.get("SIGNOFF_SEED", "")
    try:
        return int(text) if text else 0
    except ValueError:
        raise blocks.BlockRunError(f"SIGNOFF_SEED is not an integer: {text!r}") from None


def worst(results, key, lowest=True):
    """Worst of the tones' figures: the lowest (SFDR, SNDR) or the highest (image)."""
    values = [r[key] for r in results]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"no finite {key} over the tones")
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return values[index], results[index]


def channel_records(model, codes, seed, gain, delay):
    """Records of one tone with the channel terms at (+-gain, +-delay), in the order of SIGNS."""
    return [dac.record(dac.with_channel(model, sg * gain, sd * delay), codes, seed=seed)
            for sg, sd in SIGNS]


def channel_parts(records, gain, delay):
    """Parts of the record in y = y0 + g y_g + d y_d + g d y_gd, from the four records at
    (+-gain, +-delay). The model's record is affine in each channel term (B's currents scale
    its levels and timing charges, B's delay adds to the timing charges), so these parts give
    the record at any gain and delay."""
    pp, pm, mp, mm = records
    return ((pp + pm + mp + mm) / 4, (pp + pm - mp - mm) / (4 * gain),
            (pp - pm + mp - mm) / (4 * delay), (pp - pm - mp + mm) / (4 * gain * delay))


def budgeted_tone(model, codes, k, seed):
    """Results of one tone with the budget in each of the four sign combinations, and the
    tone's channel parts."""
    records = channel_records(model, codes, seed, BUDGET_GAIN, BUDGET_DELAY)
    results = []
    for (sg, sd), y in zip(SIGNS, records):
        result = dac.measure(y, N_RECORD, k)
        result.update(gain=sg * BUDGET_GAIN, delay=sd * BUDGET_DELAY)
        results.append(result)
    return results, channel_parts(records, BUDGET_GAIN, BUDGET_DELAY)


def record_at(parts, gain, delay):
    y0, y_g, y_d, y_gd = parts
    return y0 + gain * y_g + delay * y_d + gain * delay * y_gd


def sfdr_at(tone_parts, gain, delay):
    """Worst SFDR over the tones, each given as (k, parts), at one gain and delay."""
    return min(spectrum.analyse(record_at(parts, gain, delay), N_RECORD, dac.M_POINTS,
                                k)["sfdr_db"] for k, parts in tone_parts)


def tolerated(sfdr_of, top, steps=SEARCH_STEPS, limit=SFDR_LIMIT):
    """Largest size x in 0..top, to top / 2^steps, whose both signs keep sfdr_of(x) at the
    limit or above: a bisection by count, the larger of the two signs' images growing with
    x. Zero when the sample misses the limit without it; a top that holds fails."""
    def holds(x):
        for size in (x, -x):
            value = sfdr_of(size)
            if not np.isfinite(value):
                raise ValueError(f"SFDR is not finite at {size!r}")
            if value < limit:
                return False
        return True

    if not holds(0.0):
        return 0.0
    if holds(top):
        raise ValueError(f"SFDR holds {limit} dBc at the top of the search, {top!r}")
    low, high = 0.0, top
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def run_model():
    env = blocks.corner_env()
    params, _ = blocks.static_run(env)
    params.update(blocks.transient_run(env))
    params.update(CHANNEL_NONE)
    path = os.path.join(env["DIR"], "parameters.json")
    blocks.write_params(path, params)
    model = dac.load_parameters(path)
    seed = sample_seed()

    on, off, budgeted, tone_parts = [], [], [], []
    for f in TONES_HZ:
        k = dac.tone_bin(N_RECORD, f)
        codes = spectrum.tone_codes(N_RECORD, k)
        on.append(dac.measure(dac.record(model, codes, seed=seed), N_RECORD, k))
        off.append(dac.measure(dac.record(model, codes, dem_en=False, seed=seed), N_RECORD, k))
        results, parts = budgeted_tone(model, codes, k, seed)
        budgeted += results
        tone_parts.append((k, parts))
        print(f"tone {on[-1]['carrier_hz'] / 1e6:.2f} MHz: sfdr {on[-1]['sfdr_db']:.2f} dBc, "
              f"sndr {on[-1]['sndr_db']:.2f} dB, image {on[-1]['image_dbc']:.2f} dBc, "
              f"off {off[-1]['sfdr_db']:.2f} dBc, "
              f"budgeted {min(r['sfdr_db'] for r in budgeted[-4:]):.2f} dBc")

    sfdr, at = worst(on, "sfdr_db")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sfdr_tone_mhz = {at['carrier_hz'] / 1e6:.3f}")
    print(f"sndr_db = {worst(on, 'sndr_db')[0]:.3f}")
    print(f"sfdr_off_db = {worst(off, 'sfdr_db')[0]:.3f}")
    print(f"image_dbc = {worst(on, 'image_dbc', lowest=False)[0]:.3f}")
    print(f"i_unit_ua = {model.i_unit * 1e6:.4f}")
    print(f"skew_sigma_ps = {model.skew_sigma * 1e12:.4f}")
    print(f"delay_rise_ps = {model.delay_rise * 1e12:.2f}")
    print(f"delay_fall_ps = {model.delay_fall * 1e12:.2f}")
    print(f"glitch_rise_fc = {model.glitch_rise * 1e15:.4f}")
    print(f"glitch_fall_fc = {model.glitch_fall * 1e15:.4f}")
    print(f"noise_pa = {model.noise_density * 1e12:.3f}")

    # budget added in the signs of A/B gain and ck arrival that lower SFDR most: worst of the
    # four sign combinations and the tones
    sfdr, at = worst(budgeted, "sfdr_db")
    print(f"sfdr_budgeted_db = {sfdr:.3f}")
    print(f"sfdr_budgeted_tone_mhz = {at['carrier_hz'] / 1e6:.3f}")
    print(f"sfdr_budgeted_gain_pct = {at['gain'] * 100:.3f}")
    print(f"sfdr_budgeted_skew_ps = {at['delay'] * 1e12:.2f}")

    # each term alone, in its worse sign, until the worst tone reaches the limit
    skew = tolerated(lambda d: sfdr_at(tone_parts, 0.0, d), DELAY_TOP)
    gain = tolerated(lambda g: sfdr_at(tone_parts, g, 0.0), GAIN_TOP)
    print(f"ab_skew_tolerated_ps = {skew * 1e12:.3f}")
    print(f"ab_gain_tolerated_pct = {gain * 100:.4f}")


def run_agree():
    env = blocks.corner_env()
    params, levels = blocks.static_run(env, AGREE_VECTORS)
    params.update(CHANNEL_NONE)
    path = os.path.join(env["DIR"], "parameters.json")
    blocks.write_params(path, params)
    model = dac.load_parameters(path, static_only=True)
    selections = blocks.agree_states(AGREE_VECTORS)
    predicted = dac.static_transfer(model, [s[0] for s in selections], [s[1] for s in selections])
    error = (predicted - np.asarray(levels)) / (2 * model.i_unit)
    print(f"rms_lsb = {np.sqrt(np.mean(error ** 2)):.5f}")
    print(f"max_lsb = {np.max(np.abs(error)):.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("bench", choices=("model", "agree"))
    args = parser.parse_args(argv)
    try:
        run_model() if args.bench == "model" else run_agree()
    except (blocks.BlockRunError, dac.ParameterError, ValueError) as err:
        print(f"model.bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
