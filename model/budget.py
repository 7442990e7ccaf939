# ============================================================================
# budget.py  Output jitter split by source through the loop
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

REFERENCE_HZ = 100e6
KP_NORMALISED = 0.17
KI_NORMALISED = 0.008
BAND = (10e3, 50e6)
POINTS = 2000


class BudgetError(ValueError):
    """Budget inputs that cannot give a figure."""


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def open_loop(frequency, gain=1.0, kp=KP_NORMALISED, ki=KI_NORMALISED, reference=REFERENCE_HZ):
    """L(z) = g (Kp z^-2 + Ki z^-3/(1 - z^-1)) / (1 - z^-1), normalised gains."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / reference)
    accumulate = 1 / (1 - z_inverse)
    return gain * (kp * z_inverse ** 2 + ki * z_inverse ** 3 * accumulate) * accumulate


def transfers(frequency, gain=1.0, kp=KP_NORMALISED, ki=KI_NORMALISED, reference=REFERENCE_HZ):
    """|L/(1+L)|^2 for noise at the TDC input, |1/(1+L)|^2 for noise at the DCO."""
    loop = open_loop(frequency, gain, kp, ki, reference)
    return np.abs(loop / (1 + loop)) ** 2, np.abs(1 / (1 + loop)) ** 2


def bandwidth_3db(gain=1.0, kp=KP_NORMALISED, ki=KI_NORMALISED, reference=REFERENCE_HZ):
    frequency = np.logspace(4, np.log10(reference / 2), 4000)
    closed, _ = transfers(frequency, gain, kp, ki, reference)
    below = np.nonzero(closed < 0.5)[0]
    if below.size == 0:
        raise BudgetError("the closed loop never falls 3 dB")
    return float(frequency[below[0]])


def noise_bandwidth(gain=1.0, kp=KP_NORMALISED, ki=KI_NORMALISED, reference=REFERENCE_HZ, band=BAND):
    """One-sided noise bandwidth of L/(1+L) over the jitter band."""
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), POINTS)
    closed, _ = transfers(frequency, gain, kp, ki, reference)
    return float(np.trapezoid(closed, frequency))


# ----------------------------------------------------------------------------
# Sources as one-sided time PSDs (s^2/Hz)
# ----------------------------------------------------------------------------

def white_per_edge(rms, reference=REFERENCE_HZ):
    """A white error of rms seconds on every reference edge."""
    if rms < 0 or not math.isfinite(rms):
        raise BudgetError(f"an rms of {rms} s is not a noise")
    return rms ** 2 / (reference / 2)


def dco_time_psd(frequency, table_offsets, table_dbc, carrier):
    """DCO phase noise L(f) in dBc/Hz at carrier, as a time PSD, log-interpolated."""
    offsets = np.asarray(table_offsets, dtype=float)
    dbc = np.asarray(table_dbc, dtype=float)
    if offsets.ndim != 1 or offsets.shape != dbc.shape or offsets.size < 2:
        raise BudgetError("the L(f) table needs matching offsets and levels")
    if np.any(np.diff(offsets) <= 0) or np.any(offsets <= 0):
        raise BudgetError("the L(f) offsets must be positive and rise")
    if not np.all(np.isfinite(dbc)) or not carrier > 0:
        raise BudgetError("the L(f) table or carrier is garbled")
    frequency = np.asarray(frequency, dtype=float)
    slope = np.polyfit(np.log10(offsets[-3:]), dbc[-3:], 1)
    level = np.interp(np.log10(frequency), np.log10(offsets), dbc)
    above = frequency > offsets[-1]
    level[above] = np.polyval(slope, np.log10(frequency[above]))
    below = frequency < offsets[0]
    if np.any(below):
        raise BudgetError("the L(f) table does not reach the bottom of the band")
    return 2 * 10 ** (level / 10) / (2 * np.pi * carrier) ** 2


def time_to_dbc(time_psd, carrier):
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(time_psd) / 2)


def integrate_rms(frequency, psd, band=BAND):
    """rms of a one-sided PSD over the band, on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise BudgetError("frequency and PSD differ in shape")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise BudgetError("a PSD value is negative or not finite")
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise BudgetError("the PSD does not span the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), POINTS)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return math.sqrt(float(np.trapezoid(values, grid)))


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def budget(inputs, gain=1.0):
    """Output time PSD and rms jitter of every source, and their total.

    inputs holds: dco {offset_hz, dbc, carrier_hz}, tdc_step_s, tdc_noise_s,
    dtc_residue_s, fine_step_hz, ref_noise_s. The TDC quantization is white
    under the subtractive dither, and the first-order FINE modulator leaves a
    white time error of one FINE step over a reference period.
    """
    needed = ["dco", "tdc_step_s", "tdc_noise_s", "dtc_residue_s", "fine_step_hz", "ref_noise_s"]
    missing = [name for name in needed if name not in inputs]
    if missing:
        raise BudgetError("budget inputs lack " + ", ".join(missing))
    for name in needed[1:]:
        value = inputs[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name} = {value!r} is not a size")
    dco = inputs["dco"]
    carrier = float(dco["carrier_hz"])

    frequency = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), POINTS)
    closed, error = transfers(frequency, gain)
    fine_time = inputs["fine_step_hz"] / (REFERENCE_HZ * carrier)
    sources = {
        "DCO phase noise":              dco_time_psd(frequency, dco["offset_hz"], dco["dbc"], carrier) * error,
        "TDC quantization":             np.full(POINTS, white_per_edge(inputs["tdc_step_s"] / math.sqrt(12))) * closed,
        "DTC residue":                  np.full(POINTS, white_per_edge(inputs["dtc_residue_s"])) * closed,
        "TDC and receiver device noise": np.full(POINTS, white_per_edge(inputs["tdc_noise_s"])) * closed,
        "FINE quantization":            np.full(POINTS, white_per_edge(fine_time / math.sqrt(12))) * error,
        "Reference and receiver":       np.full(POINTS, white_per_edge(inputs["ref_noise_s"])) * closed,
    }
    rms = {name: integrate_rms(frequency, psd) for name, psd in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    return {"frequency": frequency, "psd": sources, "rms": rms, "total": total, "carrier": carrier}


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    frequency = result["frequency"]
    total = np.zeros_like(frequency)
    for name, psd in result["psd"].items():
        total += psd
        axes.semilogx(frequency, time_to_dbc(psd, result["carrier"]),
                      label=f"{name} ({result['rms'][name] * 1e12:.2f} ps)")
    axes.semilogx(frequency, time_to_dbc(total, result["carrier"]), "k", linewidth=2,
                  label=f"Total ({result['total'] * 1e12:.2f} ps)")
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel(f"L(f) at {result['carrier'] / 1e6:.0f} MHz (dBc/Hz)")
    axes.set_ylim(-160, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Results of a noise run
# ----------------------------------------------------------------------------

def inputs_from_run(record):
    """Budget inputs from the noise bench's record of one run."""
    try:
        dco = record["dco"]
        return {
            "dco": {"offset_hz": dco["offset_hz"], "dbc": dco["total_dbc"], "carrier_hz": dco["carrier_hz"]},
            "tdc_step_s":    record["tdc_step_ps"] * 1e-12,
            "tdc_noise_s":   record["tdc"]["tdc_ps"] * 1e-12,
            "dtc_residue_s": record["dtc_residue_ps"] * 1e-12,
            "fine_step_hz":  record["fine_step_hz"],
            "ref_noise_s":   record["tdc"]["reference_ps"] * 1e-12,
        }
    except (KeyError, TypeError) as error:
        raise BudgetError(f"the run record lacks {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget from a noise run")
    parser.add_argument("record", help="noise.json of the run")
    parser.add_argument("--plot", help="PNG to draw")
    parser.add_argument("--results", help="Markdown results file to write")
    parser.add_argument("--defaults", help="Python module of the model's noise defaults to write")
    options = parser.parse_args(argv)
    try:
        record = json.loads(Path(options.record).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"cannot read {options.record}: {error}")
    result = budget(inputs_from_run(record))
    run = record.get("run", "unnamed run")
    for name, value in result["rms"].items():
        print(f"{name:32s} {value * 1e12:7.3f} ps")
    print(f"{'Total':32s} {result['total'] * 1e12:7.3f} ps")
    if options.plot:
        plot(result, options.plot, f"Output phase noise by source, {run}")
    if options.results:
        Path(options.results).write_text(results_text(record, result))
    if options.defaults:
        Path(options.defaults).write_text(defaults_text(record))
    return 0


def listed(name, values, per_line=6):
    """A table key of the defaults module, values on lines of their own."""
    lines = [f"        \"{name}\": ["]
    for start in range(0, len(values), per_line):
        lines.append("            " + " ".join(f"{value!r}," for value in values[start:start + per_line]))
    return lines + ["        ],"]


def defaults_text(record):
    """The model's default noise keys, as a module, from the noise bench's record."""
    try:
        run = record["run"]
        keys = record["keys"]
        noise = {name: float(keys["noise"][name]) for name in ("white_dbc_1mhz", "flicker_corner_hz", "at_mhz")}
        table = keys["noise"]["table"]
        offsets = [float(value) for value in table["offset_hz"]]
        levels = [float(value) for value in table["dbc"]]
        tdc, ref = float(keys["tdc"]["noise_ps"]), float(keys["ref"]["noise_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"the run record lacks a noise key: {error}") from error
    values = list(noise.values()) + offsets + levels + [tdc, ref]
    if not run or len(offsets) != len(levels) or len(offsets) < 2 \
            or not all(math.isfinite(value) for value in values):
        raise BudgetError("the run record's noise keys are garbled")
    lines = [
        "# " + "=" * 76,
        "# noise_defaults.py  Model noise defaults, generated from the noise bench",
        "# " + "=" * 76,
        "",
        "# Generated by model/budget.py --defaults from the noise bench's record of",
        "# the run named in RUN, estimates from the schematic. Do not edit by hand.",
        "",
        f"RUN = {run!r}",
        "",
        "NOISE = {",
        f"    \"white_dbc_1mhz\":    {noise['white_dbc_1mhz']!r},",
        f"    \"flicker_corner_hz\": {noise['flicker_corner_hz']!r},",
        f"    \"at_mhz\":            {noise['at_mhz']!r},",
        "    \"table\": {",
        *listed("offset_hz", offsets),
        *listed("dbc", levels),
        "    },",
        "}",
        "",
        f"TDC_NOISE_PS = {tdc!r}",
        f"REF_NOISE_PS = {ref!r}",
        "",
    ]
    return "\n".join(lines)


def results_text(record, result):
    dco, tdc = record["dco"], record["tdc"]
    lines = [
        "# Noise results",
        "",
        f"Generated by model/budget.py from the noise bench ({record['run']}). "
        "The figures are estimates from the schematic, from the ISF of the ring and `.noise` of its devices, "
        "never from a noiseless transient. Do not edit this file by hand.",
        "",
        "## 1. DCO phase noise",
        "",
        "The DCO's phase noise at its own carrier is given below.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Band, FINE | {dco['band']}, {dco['fine']} |",
        f"| Carrier | {dco['carrier_hz'] / 1e6:.2f} MHz |",
        f"| L(1 MHz), ring and bias | {dco['l_1mhz_dbc']:.2f} dBc/Hz |",
        f"| L(1 MHz) scaled to 600 MHz | {dco['l_1mhz_600_dbc']:.2f} dBc/Hz |",
        f"| Ring's own devices at 1 MHz | {dco['ring_1mhz_dbc']:.2f} dBc/Hz |",
        f"| Bias and mirrors at 1 MHz | {dco['bias_1mhz_dbc']:.2f} dBc/Hz |",
        f"| Ring less bias, least from 1 to 10 MHz | {dco['bias_margin_db']:.2f} dB |",
        f"| White level at 1 MHz (fit) | {dco['white_dbc_1mhz']:.2f} dBc/Hz |",
        f"| Flicker corner (fit) | {dco['flicker_corner_hz'] / 1e3:.0f} kHz |",
        "",
    ]
    shares = sorted(dco.get("device_share_pct", {}).items(), key=lambda item: -item[1])
    if shares:
        lines += ["The ring's own noise at 1 MHz is shared among the first stage's devices "
                  "(all four stages alike) as given below.", "", "| Device | Share |", "|---|---|"]
        lines += [f"| {name.upper()} | {value:.1f}% |" for name, value in shares] + [""]
    lines += [
        "## 2. TDC and reference",
        "",
        "The input-referred rms jitter of the TDC and of the reference path is given below.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| TDC line to tap 7 and FB clock path | {tdc['tdc_ps']:.3f} ps |",
        f"| Reference receiver | {tdc['ref_receiver_ps']:.3f} ps |",
        f"| 50 ohm source at the REF pin | {tdc['ref_source_ps']:.3f} ps |",
        "",
        "## 3. Jitter budget",
        "",
        "The output jitter from 10 kHz to 50 MHz with the nominal loop (g = 1) is split by source below. "
        f"The TDC step ({record['tdc_step_ps']:.1f} ps), the DTC residue ({record['dtc_residue_ps']:.1f} ps) "
        f"and the FINE step ({record['fine_step_hz'] / 1e3:.1f} kHz) are taken as given, not measured by this run.",
        "",
        "| Source | rms jitter |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value * 1e12:.2f} ps |" for name, value in result["rms"].items()]
    lines += [f"| Total (root sum of squares) | {result['total'] * 1e12:.2f} ps |", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
