# ============================================================================
# test_model_run.py  Block models and runner around the logic
# ============================================================================

import numpy as np
import pytest

from model import params as schema
from model import run
from model.params import ParamsError
from model.run import ScenarioError
from ustix.cosim import unpack_band_fine


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def settled(workdir):
    params = schema.default_params("typical")
    scenario = {"fcw": 7.3, "start": "closure", "start_error_ps": 200.0, "cycles": 300}
    return run.simulate(params, scenario, 1, workdir)


def first_steady(result):
    return result["first"]


def test_closure_starts_at_the_error(settled):
    start = settled["error"][first_steady(settled)]
    assert 150e-12 < start < 250e-12


def test_closure_settles_and_locks(settled):
    assert settled["summary"]["failures"] == 0
    assert settled["summary"]["lock_ns"] > 0
    assert settled["summary"]["lock_drops"] == 0
    # without dither the loop may rest anywhere in the mid code's bin
    assert abs(np.mean(settled["error"][-100:])) < 20e-12
    assert np.all(np.abs(settled["code"][-100:] - 7) <= 2)


def test_modulus_stays_in_range(settled):
    steady = settled["m"][first_steady(settled):]
    assert steady.min() >= 5 and steady.max() <= 10
    assert abs(np.mean(steady[-200:]) - 7.3) < 0.05


def test_feedback_runs_at_the_reference_rate(settled):
    intervals = np.diff(settled["fb"][-100:])
    assert abs(np.mean(intervals) - 10e-9) < 5e-12


def test_reference_step_moves_feedback_the_right_way(workdir):
    params = schema.default_params("typical")
    scenario = {"fcw": 7.3, "start": "closure", "cycles": 400,
                "reference_step": {"cycle": 250, "ps": 150.0}}
    result = run.simulate(params, scenario, 2, workdir)
    start = first_steady(result)
    after = result["fb"][start + 252:start + 400] - result["ref"][start + 252:start + 400]
    shift = np.diff(result["fb"][start + 240:start + 400])
    # the error jumps negative (REF late) and the loop then delays FB
    assert result["error"][start + 249] > -30e-12
    assert result["error"][start + 250] < -100e-12
    assert abs(np.mean(after[-50:])) < 25e-12
    assert np.sum(shift - 10e-9) > 100e-12


def test_same_seed_same_run(workdir):
    params = schema.default_params("typical")
    scenario = {"fcw": 6.7, "start": "closure", "cycles": 150, "noise": True, "dither": True}
    first = run.simulate(params, scenario, 5, workdir)
    second = run.simulate(params, scenario, 5, workdir)
    other = run.simulate(params, scenario, 6, workdir)
    assert np.array_equal(first["fb"], second["fb"])
    assert not np.array_equal(first["fb"], other["fb"])


def test_cold_start_locks_and_reads_back(workdir):
    params = schema.default_params("typical")
    scenario = {"fcw": 7.3, "start": "cold", "stop_us": 32.0, "dither": True, "lms": True,
                "reads": [{"time_us": 31.0, "addr": 0x08}, {"time_us": 31.2, "addr": 0x12}]}
    result = run.simulate(params, scenario, 3, workdir)
    assert result["summary"]["failures"] == 0
    assert 0 < result["summary"]["lock_ns"] < 31000
    status = int(result["reads"][0][2])
    assert result["reads"][0][1] == 0x08 and status & 1
    band, _ = unpack_band_fine(int(result["reads"][1][2]))
    assert band == result["band"][-1]
    assert abs(np.mean(result["error"][-200:])) < 32e-12


@pytest.mark.parametrize("scenario", [
    {"fcw": 7.0, "cycles": 10, "presets": {"band": 3, "slope": 1}},
    {"fcw": 7.0, "cycles": 10, "reads": [{"time_us": 0.5, "addr": 40}]},
    {"start": "closure", "cycles": 10},
    {"fcw": 8.5, "cycles": 10},
    {"fcw": 7.0, "cycles": 10, "stop_us": 1.0},
    {"fcw": 7.0, "cycles": 10, "start": "warm"},
    {"fcw": 7.0, "cycles": 10, "sweep": True},
])
def test_garbled_scenario_fails(scenario, workdir):
    with pytest.raises(ScenarioError):
        run.simulate(schema.default_params("typical"), scenario, 1, workdir)


def test_noise_drawn_for_a_longer_span_matches_the_longer_run(workdir):
    params = schema.default_params("typical")
    scenario = {"fcw": 6.7, "start": "closure", "noise": True, "dither": True}
    longer = run.simulate(params, dict(scenario, stop_us=4.0), 5, workdir)
    shorter = run.simulate(params, dict(scenario, stop_us=3.0, noise_us=4.0), 5, workdir)
    plain = run.simulate(params, dict(scenario, stop_us=3.0), 5, workdir)
    common = shorter["fb"].size - 2
    assert common > 250
    assert np.array_equal(shorter["fb"][:common], longer["fb"][:common])
    assert not np.array_equal(plain["fb"][:common], longer["fb"][:common])


@pytest.mark.parametrize("scenario", [
    {"fcw": 7.0, "stop_us": 2.0, "noise_us": 1.5},
    {"fcw": 7.0, "cycles": 10, "noise_us": 3.0},
])
def test_noise_span_shorter_than_the_run_fails(scenario, workdir):
    with pytest.raises(ScenarioError):
        run.simulate(schema.default_params("typical"), scenario, 1, workdir)


def test_garbled_params_fail(workdir):
    params = schema.default_params("typical")
    del params["tdc"]["thresholds_ps"]
    with pytest.raises(ParamsError):
        run.simulate(params, {"fcw": 7.0, "cycles": 10}, 1, workdir)


def test_unmeasured_bands_follow_the_bank_law():
    params = schema.default_params("typical")
    full = run.band_curves(params)
    # three measured bands are enough for the law to give back all 64
    params["dco"]["bands"] = {band: params["dco"]["bands"][band] for band in ("38", "40", "43")}
    curves = run.band_curves(params)
    assert curves.shape == (64, 1024)
    assert np.allclose(curves, full, rtol=2e-3)
    assert curves[0, 512] < 0.35 * curves[63, 512]
    params["dco"]["bands"] = {"40": params["dco"]["bands"]["40"]}
    with pytest.raises(ScenarioError):
        run.band_curves(params)


def test_word_covers_the_range():
    assert run.fcw_word(8.0) == 8 << 20
    assert run.fcw_word(6.0) == 6 << 20
    assert run.word_value(run.fcw_word(7.3)) == pytest.approx(7.3, abs=1e-6)


def test_shaped_sequence_has_its_psd():
    generator = np.random.default_rng(3)
    rate, count = 1e9, 1 << 16
    level = 4e-30
    sequence = shaped_sequence_mean(lambda f: np.full_like(f, level), count, rate, generator)
    assert sequence == pytest.approx(level * rate / 2, rel=0.05)


def shaped_sequence_mean(psd, count, rate, generator):
    return float(np.var(run.shaped_sequence(psd, count, rate, generator)))


def test_next_cycle_gain_moves_the_later_period(workdir):
    from ustix.loop import fitted_loop

    fits = []
    for realised, later in ((1.0, 0.0), (0.6, 0.4)):
        params = schema.default_params("typical")
        params["dco"]["realised_gain"] = realised
        params["dco"]["next_gain"] = later
        scenario = {"fcw": 7.3, "start": "closure", "cycles": 120,
                    "reference_step": {"cycle": 60, "ps": 150.0}}
        result = run.simulate(params, scenario, 2, workdir)
        start = first_steady(result) + 40
        errors = np.asarray(result["error"], dtype=float)[start:-1]
        codes = np.asarray(result["code"], dtype=float)[start:-1]
        fine = np.asarray(result["fine"], dtype=float)[start + 1:]
        fits.append(fitted_loop(errors, codes, fine, 1.0, 0.1, steps=[20]))
    # the same total gain, of which 0.4 now reaches the period after
    assert fits[1]["dco_step"] == pytest.approx(fits[0]["dco_step"], rel=0.05)
    assert 0.2 < fits[0]["same_cycle_share"] - fits[1]["same_cycle_share"] < 0.4
