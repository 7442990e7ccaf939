# ============================================================================
# test_budget.py  Known answers for the loop and the jitter budget
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import budget
from model.budget import BudgetError

CASES = Path(__file__).resolve().parent / "cases" / "budget"


def dco_table(level_1mhz=-100.0, carrier=600e6):
    offsets = np.logspace(3, 8, 21)
    return {"offset_hz": list(offsets), "dbc": list(level_1mhz - 20 * np.log10(offsets / 1e6)),
            "carrier_hz": carrier}


def inputs(**changes):
    values = {"dco": dco_table(), "tdc_step_s": 30e-12, "tdc_noise_s": 1e-12,
              "dtc_residue_s": 1.5e-12, "fine_step_hz": 114e3, "ref_noise_s": 0.5e-12}
    values.update(changes)
    return values


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_nominal_loop_response():
    # normalised Kp 0.17 and Ki 0.008, integral a cycle behind: 4.59 MHz,
    # 1.79 dB, 7.09 MHz (4.82 MHz and 1.66 dB with the integral in step)
    assert budget.bandwidth_3db() == pytest.approx(4.59e6, rel=0.005)
    assert budget.noise_bandwidth() == pytest.approx(7.09e6, rel=0.01)
    frequency = np.logspace(4, math.log10(50e6), 4000)
    closed, error = budget.transfers(frequency)
    assert 10 * math.log10(closed.max()) == pytest.approx(1.79, abs=0.03)
    assert closed[0] == pytest.approx(1.0, abs=1e-3)
    assert error[0] < 1e-3
    # the two transfers are not swapped: the error one rises with frequency
    assert error[-1] > error[len(error) // 2] > error[0]


def test_gain_moves_bandwidth():
    low = budget.bandwidth_3db(gain=0.79)
    high = budget.bandwidth_3db(gain=1.30)
    assert low < budget.bandwidth_3db() < high
    assert low == pytest.approx(3.52e6, rel=0.02)
    assert high == pytest.approx(6.49e6, rel=0.02)
    assert budget.bandwidth_3db(gain=2.0) > 1.5 * budget.bandwidth_3db(gain=1.0)


# ----------------------------------------------------------------------------
# Integration and sources
# ----------------------------------------------------------------------------

def test_integration_of_known_psd():
    frequency = np.logspace(3, 9, 400)
    flat = np.full(frequency.size, 1e-30)
    assert budget.integrate_rms(frequency, flat) == pytest.approx(math.sqrt(1e-30 * (50e6 - 10e3)), rel=1e-3)
    falling = 1e-20 / frequency ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 50e6))
    assert budget.integrate_rms(frequency, falling) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(BudgetError):
        budget.integrate_rms(frequency[200:], flat[200:])
    with pytest.raises(BudgetError):
        budget.integrate_rms(frequency, -flat)


def test_dco_table_to_time():
    # -100 dBc/Hz is 2e-10 rad^2/Hz, over (2 pi 600 MHz)^2
    table = dco_table()
    psd = budget.dco_time_psd(np.array([1e6, 2e6]), table["offset_hz"], table["dbc"], 600e6)
    assert psd[0] == pytest.approx(2e-10 / (2 * math.pi * 600e6) ** 2, rel=1e-6)
    assert psd[1] == pytest.approx(psd[0] / 4, rel=1e-3)
    assert budget.time_to_dbc(psd[:1], 600e6)[0] == pytest.approx(-100.0, abs=1e-6)
    with pytest.raises(BudgetError):
        budget.dco_time_psd(np.array([1e6]), table["offset_hz"][::-1], table["dbc"], 600e6)
    with pytest.raises(BudgetError):
        budget.dco_time_psd(np.array([1e6]), table["offset_hz"], table["dbc"][:-1], 600e6)


def test_plan_budget_rows():
    result = budget.budget(inputs())
    rms = {name: value * 1e12 for name, value in result["rms"].items()}
    # 30 ps step under subtractive dither through 7.09 MHz of noise bandwidth
    assert rms["TDC quantization"] == pytest.approx(3.2, abs=0.1)
    assert rms["DTC residue"] == pytest.approx(1.5 * math.sqrt(2 * 7.09 / 100), rel=0.03)
    assert rms["FINE quantization"] == pytest.approx(0.5, abs=0.1)
    assert result["total"] ** 2 == pytest.approx(sum(value ** 2 for value in result["rms"].values()))
    # 6 dB more DCO noise doubles its share
    louder = budget.budget(inputs(dco=dco_table(-94.0)))
    assert louder["rms"]["DCO phase noise"] == pytest.approx(2 * result["rms"]["DCO phase noise"], rel=0.01)


def test_budget_refuses_garbled_input():
    with pytest.raises(BudgetError):
        budget.budget({key: value for key, value in inputs().items() if key != "tdc_noise_s"})
    with pytest.raises(BudgetError):
        budget.budget(inputs(tdc_step_s=-1e-12))
    with pytest.raises(BudgetError):
        budget.budget(inputs(ref_noise_s="0.5 ps"))
    with pytest.raises(BudgetError):
        budget.inputs_from_run({"dco": {}})


def test_run_record_to_results():
    CASES.mkdir(parents=True, exist_ok=True)
    table = dco_table()
    record = {
        "run": "a made-up run",
        "dco": {"band": 10, "fine": 300, "carrier_hz": 600e6, "offset_hz": table["offset_hz"],
                "total_dbc": table["dbc"], "l_1mhz_dbc": -100.0, "l_1mhz_600_dbc": -100.0,
                "ring_1mhz_dbc": -101.0, "bias_1mhz_dbc": -107.0, "bias_margin_db": 6.0,
                "white_dbc_1mhz": -100.0, "flicker_corner_hz": 1e5},
        "tdc": {"tdc_ps": 0.2, "reference_ps": 0.1, "ref_receiver_ps": 0.05, "ref_source_ps": 0.05},
        "tdc_step_ps": 30.0, "fine_step_hz": 114e3, "dtc_residue_ps": 1.5,
    }
    path = CASES / "noise.json"
    path.write_text(json.dumps(record))
    results = CASES / "results.md"
    assert budget.main([str(path), "--results", str(results)]) == 0
    text = results.read_text()
    assert "a made-up run" in text
    assert "| TDC quantization | 3.2" in text
    path.write_text("{not json")
    with pytest.raises(SystemExit):
        budget.main([str(path)])


def noise_record():
    table = dco_table()
    return {
        "run": "a made-up run",
        "keys": {
            "noise": {"white_dbc_1mhz": -97.5, "flicker_corner_hz": 2.5e6, "at_mhz": 600.1,
                      "table": {"offset_hz": list(table["offset_hz"]), "dbc": list(table["dbc"])}},
            "tdc": {"noise_ps": 0.21},
            "ref": {"noise_ps": 0.07},
        },
    }


def test_noise_defaults_module_from_a_record():
    text = budget.defaults_text(noise_record())
    lines = text.splitlines()
    assert lines[1].startswith("# noise_defaults.py") and "generated" in lines[1]
    assert lines[4].startswith("# Generated by model/budget.py")
    module = {}
    exec(text, module)
    assert module["RUN"] == "a made-up run"
    assert module["NOISE"]["white_dbc_1mhz"] == -97.5
    assert module["NOISE"]["flicker_corner_hz"] == 2.5e6
    assert module["NOISE"]["table"]["dbc"] == list(dco_table()["dbc"])
    assert (module["TDC_NOISE_PS"], module["REF_NOISE_PS"]) == (0.21, 0.07)


@pytest.mark.parametrize("change", [
    lambda record: record["keys"].pop("tdc"),
    lambda record: record["keys"]["noise"].pop("table"),
    lambda record: record["keys"]["noise"]["table"]["dbc"].pop(),
    lambda record: record["keys"]["noise"].__setitem__("white_dbc_1mhz", float("nan")),
    lambda record: record["keys"]["ref"].__setitem__("noise_ps", "0.07 ps"),
    lambda record: record.pop("run"),
])
def test_noise_defaults_refuse_a_garbled_record(change):
    record = noise_record()
    change(record)
    with pytest.raises(BudgetError):
        budget.defaults_text(record)
