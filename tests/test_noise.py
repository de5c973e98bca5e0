import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import written  # noqa: E402

K_B = 1.380649e-23


def load_noise_pa(temp_c, zt=25.0):
    """Both 25 ohm loads' current noise through the transimpedance, pA/rtHz."""
    return math.sqrt(2 * 4 * K_B * (temp_c + 273.15) / 25.0) * zt / 25.0 * 1e12


def write(folder, temp_c=27.0, in_pa=20.0, src_pa=12.0, flicker=0.5, zt=25.0, f=10e6,
          load_pa=None):
    """Outputs of the noise deck: the core's noise in_pa with the loads quiet, then with them
    noisy, the transimpedance, and the b4 source's drain noise for src_pa over all 544 units,
    the flicker part of it at 10 MHz."""
    if load_pa is None:
        load_pa = load_noise_pa(temp_c, zt)
    quiet = in_pa * 1e-12 * 25.0
    loud = math.hypot(in_pa, load_pa) * 1e-12 * 25.0
    s_unit = (src_pa * 1e-12) ** 2 / 544
    sid = 8 * s_unit * (1 - flicker)
    sfl = 8 * s_unit * flicker * 10e6
    written.write_pairs(folder / "noise_quiet.txt", f, [quiet])
    written.write_pairs(folder / "noise_loud.txt", f, [loud])
    written.write_pairs(folder / "noise_zt.txt", f, [zt])
    written.write_pairs(folder / "noise_op.txt", 0.0, [sid, sfl, 1e-3])


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return written.runner(noise.main, capsys)


def fails(capsys, why):
    written.refused(noise.main, capsys, why)


def test_core_noise_and_its_parts(tmp_path, run):
    write(tmp_path)
    out = run()
    assert written.figure(out, "in_pa") == pytest.approx(20.0, abs=1e-3)
    assert written.figure(out, "in_src_pa") == pytest.approx(12.0, abs=1e-3)
    assert written.figure(out, "in_rest_pa") == pytest.approx(16.0, abs=1e-3)
    assert written.figure(out, "in_load_pa") == pytest.approx(load_noise_pa(27), abs=1e-3)
    assert written.figure(out, "in_load_expect_pa") == pytest.approx(36.4155, abs=1e-3)
    assert written.figure(out, "zt_ohm") == pytest.approx(25.0, abs=1e-4)


def test_flicker_is_taken_at_10_mhz(tmp_path, run):
    # nine tenths of the source's noise in its flicker term
    write(tmp_path, flicker=0.9)
    assert written.figure(run(), "in_src_pa") == pytest.approx(12.0, abs=1e-3)


def test_load_check_follows_the_temperature(tmp_path, run, monkeypatch):
    write(tmp_path, temp_c=125.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    out = run()
    assert written.figure(out, "in_load_expect_pa") == pytest.approx(load_noise_pa(125),
                                                                      abs=1e-3)
    assert written.figure(out, "in_pa") == pytest.approx(20.0, abs=1e-3)


def test_loads_at_another_temperature_fail(tmp_path, run, capsys):
    # the loads' noise of 125 C judged at 27 C is 15 % high
    write(tmp_path, temp_c=125.0)
    fails(capsys, "noisy=0 did not act")


def test_loads_that_stay_quiet_fail(tmp_path, run, capsys):
    write(tmp_path, load_pa=0.0)
    fails(capsys, "implausible values")


@pytest.mark.parametrize("name", ["noise_quiet.txt", "noise_loud.txt", "noise_zt.txt",
                                  "noise_op.txt"])
def test_missing_table_fails(tmp_path, run, capsys, name):
    write(tmp_path)
    (tmp_path / name).unlink()
    fails(capsys, "cannot read")


@pytest.mark.parametrize("how, why", [("two_rows", "expected one finite row"),
                                     ("nan", "expected one finite row"), ("text", "cannot read"),
                                     ("columns", "expected one finite row")])
def test_garbled_table_fails(tmp_path, run, capsys, how, why):
    write(tmp_path)
    path = tmp_path / "noise_quiet.txt"
    line = path.read_text().strip()
    text = {"two_rows": f"{line}\n{line}\n", "nan": line.split()[0] + " nan\n",
            "text": line.split()[0] + " 5e-10V\n", "columns": line + " 1\n"}[how]
    path.write_text(text)
    fails(capsys, why)


def test_wrong_frequency_fails(tmp_path, run, capsys):
    write(tmp_path, f=1e6)
    fails(capsys, "not 10000000.0 Hz")


@pytest.mark.parametrize("zt", [24.7, 12.5, 50.0])
def test_wrong_transimpedance_fails(tmp_path, run, capsys, zt):
    write(tmp_path, zt=zt)
    fails(capsys, "is not 25 ohm")


def test_missing_temperature_fails(tmp_path, run, capsys, monkeypatch):
    write(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    fails(capsys, "SIGNOFF_TEMP")


def test_source_noise_missing_fails(tmp_path, run, capsys):
    write(tmp_path, src_pa=0.0)
    fails(capsys, "implausible values")
