# ============================================================================
# test_noise_bench.py  Code search of the noise bench on a made-up DCO
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def made_up_dco(centre, band_ratio, fine_range):
    def frequency(env, band, fine):
        return centre * band_ratio ** (band - 32) * (1 + fine_range * (fine - 512) / 1024)
    return frequency


@pytest.mark.parametrize("centre, band_ratio, fine_range", [
    (560.0e6, 1.025, 0.12),
    (640.0e6, 1.030, 0.10),
    (900.0e6, 1.020, 0.14),
    (1300e6, 1.040, 0.12),
    (420e6, 1.017, 0.10),
])
def test_codes_land_near_600_mhz(monkeypatch, centre, band_ratio, fine_range):
    bench = load_bench()
    dco = made_up_dco(centre, band_ratio, fine_range)
    monkeypatch.setattr(bench.noise, "ring_frequency", dco)
    band, fine = bench.codes_near({})
    assert 0 <= band <= 63 and 0 <= fine <= 1023
    # a made-up DCO with a steeper or flatter band set still lands within 1%
    assert dco(None, band, fine) == pytest.approx(600e6, rel=0.01)


def test_codes_stay_in_range(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench.noise, "ring_frequency", made_up_dco(3000e6, 1.02, 0.12))
    band, fine = bench.codes_near({})
    assert band == 0 and fine == 0


def test_unreachable_target_ends_at_the_top(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench.noise, "ring_frequency", made_up_dco(150e6, 1.02, 0.12))
    assert bench.codes_near({}) == (63, 1023)
