# ============================================================================
# test_mmd_post.py  Tests of the divider bench measurements
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mmd_post  # noqa: E402
from ustix.measure import MeasureError, read_wrdata  # noqa: E402
from tables import write_table  # noqa: E402

VDD   = 1.8
RAMP  = 20e-12
STEP  = 5e-12
DELAY = 0.25e-9


# ----------------------------------------------------------------------------
# Synthetic bench waveforms
# ----------------------------------------------------------------------------

def levels(time, changes, start):
    """Logic waveform with linear ramps from a list of (time, level) changes."""
    points_t, points_v = [0.0], [start * VDD]
    value = start
    for moment, level in changes:
        if level == value:
            continue
        points_t += [moment - RAMP / 2, moment + RAMP / 2]
        points_v += [value * VDD, level * VDD]
        value = level
    points_t.append(time[-1] + 1)
    points_v.append(value * VDD)
    return np.interp(time, points_t, points_v)


def divider_waveforms(moduli, period=1e-9, high=3, sync_at=None, resume=3, halt=12,
                      lengths=None, current=-100e-6):
    """Waveforms of an ideal divider: cycle k lasts lengths[k] and latches moduli[k].

    With sync_at = k the divider halts after cycle k's high time, SYNC falls
    mid-cycle halt CK cycles later, and DIV rises on the resume-th CK edge after it.
    """
    lengths = list(moduli) if lengths is None else list(lengths)
    launch = [2]
    release = None
    for index in range(len(moduli)):
        if index == sync_at:
            release = launch[-1] + high + halt
            launch.append(release + resume)
        else:
            launch.append(launch[-1] + lengths[index])
    count = launch[-1] + 6
    time = np.arange(0, count * period, STEP)
    clock_changes = []
    for edge in range(count):
        clock_changes += [(edge * period, 1), (edge * period + period / 2, 0)]
    rises = [edge * period + DELAY for edge in launch]
    div_changes = []
    for rise in rises:
        div_changes += [(rise, 1), (rise + high * period, 0)]

    # codes change 0.7 ns after each DIV edge to the modulus that the next edge latches
    table = {"time": time, "v(p0)": levels(time, clock_changes, 0),
             "v(div)": levels(time, div_changes, 0)}
    values = list(moduli) + [moduli[-1]]
    for bit, name in zip((3, 2, 1, 0), mmd_post.BITS):
        changes = [(rises[index - 1] + 0.7e-9, (values[index] >> bit) & 1)
                   for index in range(1, len(values))]
        table[name] = levels(time, changes, (values[0] >> bit) & 1)
    sync_changes = []
    if sync_at is not None:
        sync_changes = [(rises[sync_at - 1] + 1e-9, 1), ((release + 0.5) * period, 0)]
    table["v(sync)"] = levels(time, sync_changes, 0)
    table["v(vmmd)"] = np.full_like(time, VDD)
    table["i(vmmd)"] = np.full_like(time, current)
    return table


SEQUENCE = [7, 7, 7, 5, 10, 6, 9, 8, 5, 7, 6, 10, 5, 8, 9]


# ----------------------------------------------------------------------------
# One setting
# ----------------------------------------------------------------------------

def test_correct_divider_gives_no_error():
    result = mmd_post.analyse(divider_waveforms(SEQUENCE, sync_at=9))
    assert result["errors"] == 0
    assert result["checked"] == len(SEQUENCE) - mmd_post.STARTUP_EDGES - 1
    assert result["moduli"] == set(range(5, 11))
    assert result["high_min"] == 3
    assert result["resume"] == [3]
    assert result["delay"] == pytest.approx(DELAY, abs=2e-12)
    assert result["period"] == pytest.approx(1e-9, rel=1e-6)


def test_cycle_one_long_or_short_is_counted():
    lengths = list(SEQUENCE)
    lengths[4] += 1
    lengths[11] -= 1
    result = mmd_post.analyse(divider_waveforms(SEQUENCE, lengths=lengths))
    assert result["errors"] == 2


def test_modulus_bit_order():
    # with M3 and M0 swapped, 5 would read 10 and every cycle would fail
    table = divider_waveforms(SEQUENCE)
    table["v(m3)"], table["v(m0)"] = table["v(m0)"], table["v(m3)"]
    assert mmd_post.analyse(table)["errors"] > 5


def test_delay_is_taken_from_the_rising_clock_edge():
    result = mmd_post.analyse(divider_waveforms(SEQUENCE, period=2e-9))
    assert result["delay"] == pytest.approx(DELAY, abs=2e-12)
    assert result["delay"] / result["period"] == pytest.approx(0.125, abs=1e-3)


def test_inverted_div_is_caught():
    table = divider_waveforms(SEQUENCE)
    table["v(div)"] = VDD - table["v(div)"]
    result = mmd_post.analyse(table)
    assert result["errors"] > 0 or result["high_min"] != 3


def test_high_time_of_two_cycles():
    assert mmd_post.analyse(divider_waveforms(SEQUENCE, high=2))["high_min"] == 2


def test_resume_count_follows_the_restart():
    assert mmd_post.analyse(divider_waveforms(SEQUENCE, sync_at=6, resume=4))["resume"] == [4]


def test_sync_not_released_before_the_next_edge():
    table = divider_waveforms(SEQUENCE)
    table["v(sync)"] = levels(table["time"], [(5e-9, 1)], 0)
    result = mmd_post.analyse(table)
    assert result["sync_errors"] >= 1
    assert result["resume"] == []


def test_transitions_are_listed_once():
    result = mmd_post.analyse(divider_waveforms([7, 7, 7, 5, 6, 5, 6, 5]))
    assert result["pairs"] == {(7, 5), (5, 6), (6, 5)}


def test_code_between_levels_is_refused():
    table = divider_waveforms(SEQUENCE)
    table["v(m1)"] = np.full_like(table["time"], 0.5 * VDD)
    with pytest.raises(MeasureError):
        mmd_post.analyse(table)


def test_missing_column_is_refused():
    table = divider_waveforms(SEQUENCE)
    del table["v(sync)"]
    with pytest.raises(MeasureError):
        mmd_post.analyse(table)


def test_still_divider_is_refused():
    table = divider_waveforms(SEQUENCE)
    table["v(div)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        mmd_post.analyse(table)


# ----------------------------------------------------------------------------
# Whole run folder
# ----------------------------------------------------------------------------

def run_folder(folder, low_current=-100e-6, high_current=-200e-6):
    write_table(folder / "mmd_low.dat",
                 divider_waveforms(SEQUENCE, period=2e-9, sync_at=9, current=low_current))
    write_table(folder / "mmd_high.dat",
                 divider_waveforms(SEQUENCE, period=1e-9, sync_at=9, current=high_current))


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    values = mmd_post.figures(tmp_path)
    assert values["count_errors"] == 0
    assert values["cycles_checked"] == 2 * (len(SEQUENCE) - 3)
    assert values["div_high_min_cycles"] == 3
    assert values["sync_resume_cycles"] == 3
    assert values["sync_resume_spread"] == 0
    assert values["clk_to_div_ps"] == pytest.approx(250, abs=2)
    assert values["clk_to_div_frac"] == pytest.approx(0.25, abs=3e-3)
    assert values["f_ck_low_mhz"] == pytest.approx(500, rel=1e-6)
    assert values["f_ck_high_mhz"] == pytest.approx(1000, rel=1e-6)
    # 100 uA at 500 MHz and 200 uA at 1 GHz put 730 MHz at 146 uA
    assert values["supply_ua_730"] == pytest.approx(146, rel=1e-3)


def test_errors_of_both_settings_add(tmp_path):
    lengths = list(SEQUENCE)
    lengths[5] += 1
    write_table(tmp_path / "mmd_low.dat",
                 divider_waveforms(SEQUENCE, period=2e-9, sync_at=9, lengths=lengths))
    write_table(tmp_path / "mmd_high.dat",
                 divider_waveforms(SEQUENCE, period=1e-9, sync_at=9, lengths=lengths))
    assert mmd_post.figures(tmp_path)["count_errors"] == 2


def test_script_prints_figures(tmp_path):
    run_folder(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mmd_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0
    assert "count_errors = 0\n" in done.stdout


def test_script_fails_on_a_missing_file(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "mmd_high.dat").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mmd_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "count_errors" not in done.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "mmd_low.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mmd_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0


def test_script_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mmd_post.py")],
                          env=environment, capture_output=True, text=True, check=False)
    assert done.returncode != 0
