"""Command benches `model` and `agree` (python3 -m model.bench model|agree)."""

import argparse
import os
import sys

import numpy as np

from . import blocks, dac

N_RECORD = 4096
TONES_HZ = (5e6, 20e6, 40e6, 60e6, 80e6, 99.6e6)
AGREE_VECTORS = "tests/cases/vec_agree.csv"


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


def run_model():
    env = blocks.corner_env()
    params, _ = blocks.static_run(env)
    params.update(blocks.transient_run(env))
    path = os.path.join(env["DIR"], "parameters.json")
    blocks.write_params(path, params)
    model = dac.load_parameters(path)
    seed = sample_seed()

    on, off = [], []
    for f in TONES_HZ:
        k = dac.tone_bin(N_RECORD, f)
        on.append(dac.tone(model, N_RECORD, k, dem_en=True, seed=seed))
        off.append(dac.tone(model, N_RECORD, k, dem_en=False, seed=seed))
        print(f"tone {on[-1]['carrier_hz'] / 1e6:.2f} MHz: sfdr {on[-1]['sfdr_db']:.2f} dBc, "
              f"sndr {on[-1]['sndr_db']:.2f} dB, image {on[-1]['image_dbc']:.2f} dBc, "
              f"off {off[-1]['sfdr_db']:.2f} dBc")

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


def run_agree():
    env = blocks.corner_env()
    params, levels = blocks.static_run(env, AGREE_VECTORS)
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
    except (blocks.BlockRunError, dac.ParameterError) as err:
        print(f"model.bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
