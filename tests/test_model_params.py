# ============================================================================
# test_model_params.py  Parameter schema and its validator
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from model import params as schema
from model.params import ParamsError


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_defaults_pass(corner):
    params = schema.default_params(corner)
    assert params["corner"] == corner
    assert len(params["dtc"]["fine_ps"]) == 256
    assert len(params["tdc"]["thresholds_ps"]) == 14


def test_unknown_corner_fails():
    with pytest.raises(ParamsError):
        schema.default_params("nokit")


def test_defaults_reach_the_output_range():
    params = schema.default_params("typical")
    lowest = min(table["mhz"][0] for table in params["dco"]["bands"].values())
    highest = max(table["mhz"][-1] for table in params["dco"]["bands"].values())
    assert lowest < 600.0 and highest > 800.0


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_default_bands_follow_the_bank_law(corner):
    bands = schema.default_params(corner)["dco"]["bands"]
    assert sorted(int(band) for band in bands) == list(range(64))
    middle = [bands[str(band)]["mhz"][2] for band in range(64)]
    # the period falls by the same amount at every band step, and the
    # steps stay under 4% with the set spanning 3.4 to 1
    assert np.allclose(np.diff(1 / np.array(middle)), (1 / middle[1] - 1 / middle[0]), rtol=1e-3)
    assert middle[-1] / middle[0] == pytest.approx(3.4, rel=1e-3)
    assert max(np.array(middle[1:]) / middle[:-1]) < 1.04


@pytest.mark.parametrize("path", [
    ("tdc", "noise_ps"), ("dco", "realised_gain"), ("dtc", "fine_ps"), ("noise",), ("corner",),
])
def test_missing_key_fails(path):
    params = schema.default_params("typical")
    holder = params
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(ParamsError):
        schema.validate(params)


@pytest.mark.parametrize("change", [
    lambda p: p["tdc"].__setitem__("noise_ps", "1.0"),
    lambda p: p["tdc"].__setitem__("noise_ps", float("nan")),
    lambda p: p["tdc"]["thresholds_ps"].reverse(),
    lambda p: p["dtc"]["fine_ps"].pop(),
    lambda p: p["dco"]["bands"]["13"]["mhz"].reverse(),
    lambda p: p["dco"]["bands"].__setitem__("64", p["dco"]["bands"]["63"]),
    lambda p: p["dco"]["temperature"]["ratio"].pop(),
    lambda p: p["mmd"].__setitem__("clock_to_output_ps", True),
    lambda p: p.__setitem__("extra", 1),
])
def test_garbled_key_fails(change):
    params = schema.default_params("typical")
    change(params)
    with pytest.raises(ParamsError):
        schema.validate(params)


def test_round_trip(tmp_path):
    params = schema.default_params("slow")
    path = tmp_path / "params.json"
    schema.save(params, path)
    assert schema.load(path) == json.loads(json.dumps(params))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "typical",')
    with pytest.raises(ParamsError):
        schema.load(path)


def test_typical_noise_comes_from_the_generated_defaults():
    from model import noise_defaults
    path = Path(noise_defaults.__file__)
    assert "generated from the noise bench" in path.read_text().splitlines()[1]
    params = schema.typical_noise(schema.default_params("slow"))
    assert params["noise"] == noise_defaults.NOISE
    assert params["tdc"]["noise_ps"] == noise_defaults.TDC_NOISE_PS
    assert params["ref"]["noise_ps"] == noise_defaults.REF_NOISE_PS
    schema.validate(params)
