# ============================================================================
# params.py  Block-model parameter schema and typical defaults
# ============================================================================

import copy
import json
import math

from model import noise_defaults

CORNERS = {
    "typical": {"vdd": 1.80, "temp": 27.0},
    "slow":    {"vdd": 1.71, "temp": 125.0},
    "fast":    {"vdd": 1.89, "temp": -40.0},
}

TEMPERATURES = [-40.0, 27.0, 125.0]
FINE_CODES   = 1024
FSEL_CODES   = 256
CSEL_CODES   = 16
PHASES       = 8
TDC_FLOPS    = 14


class ParamsError(ValueError):
    """A parameter set that the model cannot use."""


# ----------------------------------------------------------------------------
# Typical figures of the last whole run
# ----------------------------------------------------------------------------

# The six-bit bank is linear in its capacitance, so each corner's bands follow
# f = A/(C0 + (63 - b) Cu) through the band and frequency at FINE 512 given
# here, with the bank spanning _SPAN from band 0 to 63. FINE is linear with a
# slight bow, as the first DCO's three-point fine runs showed. The realised
# gain is the share of a FINE step, taken once a reference period, that moves
# the frequency in the same period, and the next-cycle gain the share that
# arrives one period later; the model carries the timing share itself.
_DCO = {
    "typical": {"band": 40, "mhz_512": 724.5, "khz_step": 114.4},
    "slow":    {"band": 46, "mhz_512": 747.0, "khz_step": 85.4},
    "fast":    {"band": 34, "mhz_512": 745.4, "khz_step": 132.0},
}
_SPAN = 3.4
_BOW  = 0.04
BANDS = 64

# Frequency at fixed codes against temperature, band 13, FINE 512
# (scratch deck of the note on DCO drift over temperature)
_TEMPERATURE_RATIO = [549.0 / 720.0, 1.0, 926.0 / 720.0]

# Block-bench figures. The TDC offset is the mean of its mismatch spread, the
# divider's slow figure is its note's and the others scale it by the TDC
# step. Reference and device noise are the plan's budget until the noise
# pass gives them. The DTC offset was never measured and only moves the
# phase at which the loop settles.
_TDC_STEP_PS   = {"typical": 32.4, "slow": 42.8, "fast": 25.5}
_TDC_OFFSET_PS = {"typical": 4.3, "slow": -8.5, "fast": 6.0}
_DTC_STEP_PS   = {"typical": 1.23, "slow": 1.32, "fast": 1.08}
_DTC_INL_LSB   = {"typical": 1.31, "slow": 1.34, "fast": 0.83}
_COARSE_PS     = {"typical": 0.78, "slow": 2.41, "fast": 0.40}
_SPACING_PS    = {"typical": -1.06, "slow": -1.01, "fast": -0.97}
_CLOCK_TO_OUT  = {"typical": 195.0, "slow": 258.0, "fast": 154.0}


def _band_table(corner):
    figures = _DCO[corner]
    units = (BANDS - 1) / (_SPAN - 1)
    fine = [0, 256, 512, 768, 1023]
    bands = {}
    for band in range(BANDS):
        centre = figures["mhz_512"] * (units + BANDS - 1 - figures["band"]) / (units + BANDS - 1 - band)
        slope = figures["khz_step"] / 1e3 * centre / figures["mhz_512"]
        mhz = []
        for code in fine:
            offset = code - 512
            bow = 1.0 - _BOW * (offset / 512.0)
            mhz.append(round(centre + slope * offset * bow, 4))
        bands[str(band)] = {"fine": list(fine), "mhz": mhz}
    return bands


# The benches give only the worst INL, coarse error and spacing error, so the
# tables take an assumed shape scaled to those figures.
def _fine_table(corner):
    step = _DTC_STEP_PS[corner]
    inl = _DTC_INL_LSB[corner]
    return [round(step * (code + inl * math.sin(math.pi * code / 255.0)), 4)
            for code in range(FSEL_CODES)]


def typical_noise(params):
    """Noise keys of the noise bench's typical run in place of the plan's budget."""
    params["noise"] = copy.deepcopy(noise_defaults.NOISE)
    params["tdc"]["noise_ps"] = noise_defaults.TDC_NOISE_PS
    params["ref"]["noise_ps"] = noise_defaults.REF_NOISE_PS
    return params


def default_params(corner="typical"):
    """Parameters of one corner from the last whole run's figures."""
    if corner not in CORNERS:
        raise ParamsError(f"unknown corner {corner!r}")
    step = _TDC_STEP_PS[corner]
    offset = _TDC_OFFSET_PS[corner]
    coarse = _COARSE_PS[corner]
    spacing = _SPACING_PS[corner]
    params = {
        "corner": corner,
        "vdd":    CORNERS[corner]["vdd"],
        "temp":   CORNERS[corner]["temp"],
        "ref": {
            "mhz":      100.0,
            "noise_ps": 0.5,
        },
        "dco": {
            "bands": _band_table(corner),
            "temperature": {
                "celsius": list(TEMPERATURES),
                "ratio":   [round(value, 5) for value in _TEMPERATURE_RATIO],
            },
            "phase_error_ps": [0.0 if phase % 2 == 0 else spacing for phase in range(PHASES)],
            "realised_gain":  0.95,
            "next_gain":      0.08,
        },
        "mmd": {
            "clock_to_output_ps": _CLOCK_TO_OUT[corner],
        },
        "dtc": {
            "offset_ps":       520.0,
            "fine_ps":         _fine_table(corner),
            "coarse_error_ps": [round(coarse * math.cos(math.pi * code / 8.0), 4)
                                for code in range(CSEL_CODES)],
        },
        "tdc": {
            "thresholds_ps": [round((flop - 6.5) * step + offset, 4) for flop in range(TDC_FLOPS)],
            "noise_ps":      1.0,
        },
        "noise": {
            "white_dbc_1mhz":    -95.0,
            "flicker_corner_hz": 300e3,
            "at_mhz":            600.0,
        },
    }
    validate(params)
    return params


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

def _number(value, where, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{where} is not finite")
    if not (low <= value <= high):
        raise ParamsError(f"{where} = {value} lies outside {low} to {high}")
    return float(value)


def _numbers(values, where, length=None, low=-math.inf, high=math.inf):
    if not isinstance(values, list):
        raise ParamsError(f"{where} must be a list")
    if length is not None and len(values) != length:
        raise ParamsError(f"{where} has {len(values)} entries, not {length}")
    return [_number(value, f"{where}[{index}]", low, high) for index, value in enumerate(values)]


def _group(params, name, keys):
    if not isinstance(params, dict):
        raise ParamsError(f"{name or 'params'} must be a mapping")
    missing = [key for key in keys if key not in params]
    if missing:
        raise ParamsError(f"{name or 'params'} lacks {', '.join(missing)}")
    extra = [key for key in params if key not in keys]
    if extra:
        raise ParamsError(f"{name or 'params'} has unknown keys {', '.join(map(str, extra))}")
    return params


def _rising(values, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParamsError(f"{where} must rise strictly")


def validate(params):
    """Raise ParamsError on a missing, unknown or garbled key."""
    _group(params, "", ["corner", "vdd", "temp", "ref", "dco", "mmd", "dtc", "tdc", "noise"])
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParamsError("corner must be a name")
    _number(params["vdd"], "vdd", 1.0, 2.5)
    _number(params["temp"], "temp", -60.0, 160.0)

    ref = _group(params["ref"], "ref", ["mhz", "noise_ps"])
    _number(ref["mhz"], "ref.mhz", 1.0, 1000.0)
    _number(ref["noise_ps"], "ref.noise_ps", 0.0, 100.0)

    # DCO
    dco = _group(params["dco"], "dco", ["bands", "temperature", "phase_error_ps", "realised_gain",
                                       "next_gain"])
    bands = dco["bands"]
    if not isinstance(bands, dict) or not bands:
        raise ParamsError("dco.bands must map band numbers to tables")
    for band, table in bands.items():
        if not (isinstance(band, str) and band.isdigit() and 0 <= int(band) < BANDS):
            raise ParamsError(f"dco.bands has a band {band!r} outside 0 to {BANDS - 1}")
        where = f"dco.bands.{band}"
        _group(table, where, ["fine", "mhz"])
        fine = _numbers(table["fine"], f"{where}.fine", low=0, high=FINE_CODES - 1)
        mhz = _numbers(table["mhz"], f"{where}.mhz", len(fine), 50.0, 5000.0)
        if len(fine) < 2:
            raise ParamsError(f"{where} needs two points or more")
        if any(code != int(code) for code in fine):
            raise ParamsError(f"{where}.fine must hold whole codes")
        _rising(fine, f"{where}.fine")
        _rising(mhz, f"{where}.mhz")
    temperature = _group(dco["temperature"], "dco.temperature", ["celsius", "ratio"])
    celsius = _numbers(temperature["celsius"], "dco.temperature.celsius", low=-60.0, high=160.0)
    _numbers(temperature["ratio"], "dco.temperature.ratio", len(celsius), 0.1, 10.0)
    if len(celsius) < 2:
        raise ParamsError("dco.temperature needs two points or more")
    _rising(celsius, "dco.temperature.celsius")
    _numbers(dco["phase_error_ps"], "dco.phase_error_ps", PHASES, -200.0, 200.0)
    _number(dco["realised_gain"], "dco.realised_gain", 0.05, 5.0)
    _number(dco["next_gain"], "dco.next_gain", -1.0, 1.0)

    # Divider and DTC
    mmd = _group(params["mmd"], "mmd", ["clock_to_output_ps"])
    _number(mmd["clock_to_output_ps"], "mmd.clock_to_output_ps", 0.0, 2000.0)
    dtc = _group(params["dtc"], "dtc", ["offset_ps", "fine_ps", "coarse_error_ps"])
    _number(dtc["offset_ps"], "dtc.offset_ps", 0.0, 5000.0)
    _numbers(dtc["fine_ps"], "dtc.fine_ps", FSEL_CODES, -100.0, 2000.0)
    _numbers(dtc["coarse_error_ps"], "dtc.coarse_error_ps", CSEL_CODES, -200.0, 200.0)

    # TDC
    tdc = _group(params["tdc"], "tdc", ["thresholds_ps", "noise_ps"])
    thresholds = _numbers(tdc["thresholds_ps"], "tdc.thresholds_ps", TDC_FLOPS, -1000.0, 1000.0)
    _rising(thresholds, "tdc.thresholds_ps")
    _number(tdc["noise_ps"], "tdc.noise_ps", 0.0, 100.0)

    # DCO phase noise
    noise = params["noise"]
    if not isinstance(noise, dict):
        raise ParamsError("noise must be a mapping")
    keys = ["white_dbc_1mhz", "flicker_corner_hz", "at_mhz"]
    if "table" in noise:
        keys = keys + ["table"]
    _group(noise, "noise", keys)
    _number(noise["white_dbc_1mhz"], "noise.white_dbc_1mhz", -200.0, -20.0)
    _number(noise["flicker_corner_hz"], "noise.flicker_corner_hz", 0.0, 1e9)
    _number(noise["at_mhz"], "noise.at_mhz", 1.0, 5000.0)
    if "table" in noise:
        table = _group(noise["table"], "noise.table", ["offset_hz", "dbc"])
        offsets = _numbers(table["offset_hz"], "noise.table.offset_hz", low=1.0, high=1e10)
        _numbers(table["dbc"], "noise.table.dbc", len(offsets), -250.0, 0.0)
        if len(offsets) < 2:
            raise ParamsError("noise.table needs two points or more")
        _rising(offsets, "noise.table.offset_hz")
    return params


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def load(path):
    with open(path) as handle:
        try:
            params = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: {error}") from error
    return validate(params)


def save(params, path):
    validate(params)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)


def copied(params):
    return copy.deepcopy(params)
