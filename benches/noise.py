# ============================================================================
# noise.py  DCO phase noise and TDC jitter at one corner
# ============================================================================

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.budget import budget, inputs_from_run  # noqa: E402

# Search for the codes nearest 600 MHz, from the band that held it at the
# typical corner, with the DCO's band step and FINE range
TARGET_HZ   = 600e6
START_BAND  = 40
BAND_RATIO  = 1.02
FINE_RANGE  = 0.13
FINE_CODES  = 1024
BANDS       = 64

# Figures that this bench does not measure: TDC step and FINE step from the
# block benches at each corner. The DTC residue is the plan's 4 ps peak
# periodic error after LMS taken as a sine, 2.8 ps rms on every edge.
TDC_STEP_PS    = {"typical": 32.4, "slow": 42.8, "fast": 25.5}
FINE_STEP_HZ   = {"typical": 114.4e3, "slow": 85.4e3, "fast": 132.0e3}
DTC_RESIDUE_PS = 2.8


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def plain(value):
    if isinstance(value, np.ndarray):
        return [float(item) for item in value]
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (np.floating, np.integer)):
        return float(value)
    return value


def codes_near(env, target=TARGET_HZ, tries=6):
    """Band and FINE code of the DCO nearest target, from a few short runs.

    A FINE code that falls outside its range moves the search by the bands
    that the frequency ratio asks for, with the band ratio taken from the last
    two runs once there are two.
    """
    middle = FINE_CODES // 2
    band = START_BAND
    ratio = BAND_RATIO
    previous = None
    for _ in range(tries):
        frequency = noise.ring_frequency(env, band, middle)
        if previous is not None and previous[0] != band:
            ratio = (frequency / previous[1]) ** (1 / (band - previous[0]))
        fine = middle + round((target / frequency - 1) / (FINE_RANGE / FINE_CODES))
        if 0 <= fine < FINE_CODES or ratio <= 1:
            break
        step = round(math.log(target / frequency) / math.log(ratio))
        if step == 0:
            step = 1 if fine >= FINE_CODES else -1
        following = min(max(band + step, 0), BANDS - 1)
        if following == band:
            break
        previous = (band, frequency)
        band = following
    return band, min(max(fine, 0), FINE_CODES - 1)


def main():
    env = noise.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "typical")

    tdc_keys, tdc = noise.tdc_noise(env)
    band, fine = codes_near(env)
    dco_keys, dco = noise.dco_phase_noise(env, band, fine)

    scale = 20 * math.log10(TARGET_HZ / dco["carrier_hz"])
    record = {
        "run":    f"signoff sim noise at the {corner} corner, commit {commit()}",
        "corner": corner,
        "keys":   {**dco_keys, **tdc_keys},
        "dco": {
            "band": band, "fine": fine,
            "carrier_hz":        dco["carrier_hz"],
            "offset_hz":         dco["offset_hz"],
            "ring_dbc":          dco["ring_dbc"],
            "bias_dbc":          dco["bias_dbc"],
            "total_dbc":         dco["total_dbc"],
            "l_1mhz_dbc":        dco["l_1mhz_dbc"],
            "l_1mhz_600_dbc":    dco["l_1mhz_dbc"] + scale,
            "ring_1mhz_dbc":     dco["ring_1mhz_dbc"],
            "bias_1mhz_dbc":     dco["bias_1mhz_dbc"],
            "bias_margin_db":    dco["bias_margin_db"],
            "white_dbc_1mhz":    dco_keys["noise"]["white_dbc_1mhz"],
            "flicker_corner_hz": dco_keys["noise"]["flicker_corner_hz"],
            "df_dvbp_hz_v":      dco["df_dvbp_hz_v"],
            "df_dvbn_hz_v":      dco["df_dvbn_hz_v"],
            "isf_s_per_c":       dco["isf"],
            "device_share_pct":  {name: 100 * value / sum(dco["device_share_1mhz"].values())
                                  for name, value in dco["device_share_1mhz"].items()},
        },
        "tdc":            {key: value for key, value in tdc.items() if key != "node_ps"},
        "tdc_step_ps":    TDC_STEP_PS.get(corner, TDC_STEP_PS["typical"]),
        "fine_step_hz":   FINE_STEP_HZ.get(corner, FINE_STEP_HZ["typical"]),
        "dtc_residue_ps": DTC_RESIDUE_PS,
    }
    result = budget(inputs_from_run(record))
    record["budget_ps"] = {name: value * 1e12 for name, value in result["rms"].items()}
    record["budget_total_ps"] = result["total"] * 1e12
    record["cpu_s"] = env["cpu_s"]
    (env["dir"] / "noise.json").write_text(json.dumps(plain(record), indent=1))

    figures = {
        "dco_carrier_mhz":     dco["carrier_hz"] / 1e6,
        "dco_l_1mhz_dbc":      dco["l_1mhz_dbc"],
        "dco_l_1mhz_600_dbc":  dco["l_1mhz_dbc"] + scale,
        "dco_ring_1mhz_dbc":   dco["ring_1mhz_dbc"],
        "dco_bias_1mhz_dbc":   dco["bias_1mhz_dbc"],
        "dco_bias_margin_db":  dco["bias_margin_db"],
        "tdc_noise_ps":        tdc["tdc_ps"],
        "ref_noise_ps":        tdc["reference_ps"],
        "budget_dco_ps":       result["rms"]["DCO phase noise"] * 1e12,
        "budget_total_ps":     result["total"] * 1e12,
    }
    figures["noise_cpu_s"] = sum(env["cpu_s"].values())
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (noise.NoiseError, noise.MeasureError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
