# ============================================================================
# test_dtc_deck.py  DTC deck against its schedule
# ============================================================================

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dtc_deck  # noqa: E402
import dtc_post  # noqa: E402
import dtc_schedule  # noqa: E402

NUMBER = re.compile(r"([0-9.]+)n")


def sources(text):
    """Corner lists of the deck's PWL sources, by name, times in seconds."""
    result = {}
    for match in re.finditer(r"^(V\w+) \w+ 0 pwl\((.*?)\)$", text, re.S | re.M):
        tokens = match.group(2).replace("+", " ").split()
        times = [float(NUMBER.fullmatch(token).group(1)) * 1e-9 for token in tokens[0::2]]
        levels = [0 if token == "0" else 1 for token in tokens[1::2]]
        result[match.group(1)] = list(zip(times, levels))
    return result


def phase_sources(text):
    """Gate, gain corners and cycle corners of each B-source phase, by phase."""
    joined = re.sub(r"\n\+", " ", text)
    result = {}
    for match in re.finditer(r"^Bp(\d) src\d 0 V = u\(time - (\S+)\) (.*)$", joined, re.M):
        lists = [[float(value) for value in body.split(",")]
                 for body in re.findall(r"pwl\(time, ([^)]*)\)", match.group(3))]
        offset = re.search(r"\) - (\d)/8\)", match.group(3)).group(1)
        assert offset == match.group(1)
        result[int(match.group(1))] = {"gate": float(match.group(2)),
                                       "gain": (lists[0][0::2], lists[0][1::2]),
                                       "cycles": (lists[1][0::2], lists[1][1::2])}
    return result


def phase_level(source, phase, moment):
    """Level of a phase over the supply at the given times."""
    gain = np.interp(moment, *source["gain"])
    cycles = np.interp(moment, *source["cycles"])
    value = (1 + np.tanh(gain * np.sin(2 * np.pi * (cycles - phase / 8)))) / 2
    return np.where(moment >= source["gate"], value, 0.0)


def level_at(points, moment):
    level = points[0][1]
    for time, value in points:
        if time <= moment:
            level = value
    return level


@pytest.fixture(scope="module")
def deck():
    return dtc_deck.deck()


def test_committed_deck_is_the_generated_one(deck):
    assert (ROOT / "benches" / "dtc.sp").read_text() == deck


def test_every_source_rises_in_time(deck):
    for name, points in sources(deck).items():
        times = [time for time, _ in points]
        assert all(b > a for a, b in zip(times, times[1:])), name
    phases = phase_sources(deck)
    assert sorted(phases) == list(range(8))
    for source in phases.values():
        for times, _ in (source["gain"], source["cycles"]):
            assert all(b > a for a, b in zip(times, times[1:]))


def div_distance(text):
    """Corners of the DIV source's signed time to its nearest edge."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(r"^Bdiv divs 0 V = .*?pwl\(time, ([^)]*)\)", joined, re.M).group(1)
    values = [float(value) for value in body.split(",")]
    return values[0::2], values[1::2]


def test_div_and_codes_follow_the_schedule(deck):
    table = sources(deck)
    records, _ = dtc_deck.cycles()
    assert len(records) == sum(len(segment["pairs"]) for segment in dtc_schedule.SEGMENTS)
    times, distance = div_distance(deck)
    assert all(b > a for a, b in zip(times, times[1:]))
    rises = [time for time, value, after in zip(times, distance, distance[1:])
             if value == 0 and after > 0]
    assert len(rises) == len(records)
    for rise, record in zip(rises, records):
        expected = record["div"] * record["period"] + dtc_schedule.TEDGE / 2
        assert rise - record["launch"] == pytest.approx(expected, abs=0.2e-12)
        # high for three periods, mid-level at each edge
        assert np.interp(rise + 3 * record["period"], times, distance) == pytest.approx(0, abs=1e-15)
        assert np.interp(rise + 1.5 * record["period"], times, distance) > 0
        assert np.interp(rise + 3.5 * record["period"], times, distance) < 0
        csel = sum(level_at(table[f"Vc{bit}"], rise) << bit for bit in range(4))
        fsel = sum(level_at(table[f"Vf{bit}"], rise) << bit for bit in range(8))
        assert (csel, fsel) == (record["csel"], record["fsel"])


def test_phases_keep_each_segment_rate(deck):
    phases = phase_sources(deck)
    records, end = dtc_deck.cycles()
    middle = dtc_schedule.TEDGE / 2
    for record in records:
        for phase, source in phases.items():
            for edge in range(dtc_schedule.MODULUS * 8):
                # mid-level crossing of every edge of the cycle, rising or falling
                moment = record["launch"] + middle + edge * record["period"] / 8
                if (edge - phase) % 4 or moment < source["gate"] or moment > end - record["period"]:
                    continue
                before, after = phase_level(source, phase, np.array([moment - 0.2e-12,
                                                                      moment + 0.2e-12]))
                rising = (edge - phase) % 8 == 0
                assert (before < 0.5 < after) if rising else (after < 0.5 < before)


def test_phase_edges_keep_the_ramp_slope(deck):
    phases = phase_sources(deck)
    records, _ = dtc_deck.cycles()
    for record in records:
        moment = record["launch"] + dtc_schedule.TEDGE / 2
        for side in (-1, 1):
            near, far = moment + side * 0.3e-12, moment + side * 0.5e-12
            levels = phase_level(phases[0], 0, np.array([near, far]))
            slope = (levels[1] - levels[0]) / (far - near)
            assert slope == pytest.approx(1 / dtc_schedule.TEDGE, rel=0.01)


def test_phases_rest_where_the_gain_steps(deck):
    phases = phase_sources(deck)
    for phase, source in phases.items():
        gate = np.array([source["gate"] - 1e-12, source["gate"] + 1e-12])
        assert np.all(phase_level(source, phase, gate) < 0.01), phase
        if phase % 4:
            levels = phase_level(source, phase, np.array(source["gain"][0][1:]))
            assert np.all((levels < 0.01) | (levels > 0.99)), phase


# Listed miss: the top case stays at 880 MHz until it follows each corner's
# own DCO top (pending list, dtc-dco-top)
@pytest.mark.xfail(strict=True, reason="the DTC bench's top case lies under the six-bit DCO's tops")
def test_schedule_reaches_the_coarse_margins():
    # the DCO bench's band-set tops at typical and fast
    tops = [1106.0, 1400.4]
    placements = {}
    for segment in dtc_schedule.SEGMENTS:
        placements.setdefault(segment["mhz"], set()).add(segment["div"])
    assert max(placements) >= max(tops)
    assert 800.0 in placements
    for rate in (800.0, max(placements)):
        assert placements[rate] == {dtc_schedule.DIV_EARLY, dtc_schedule.DIV_LATE}
    assert dtc_schedule.DIV_EARLY <= 0.18 and dtc_schedule.DIV_LATE >= 0.26


def test_only_the_first_pair_settles():
    segments = dtc_schedule.SEGMENTS
    assert segments[0]["settle"]
    assert not any(segment["settle"] for segment in segments[1:])
    for segment in segments:
        read = segment["pairs"][1:] if segment["settle"] else segment["pairs"]
        assert (0, 0) in read, segment["name"]


def test_deck_saves_and_writes_every_column_the_post_script_reads(deck):
    joined = re.sub(r"\n\+", " ", deck)
    saved = re.search(r"^\.save (.*)$", joined, re.M).group(1).split()
    written = re.search(r"^wrdata dtc\.dat (.*)$", joined, re.M).group(1).split()
    needed = ["v(p0)", "v(div)", "v(fb)", "i(vdtc)"] + dtc_post.CSEL_BITS + dtc_post.FSEL_BITS
    assert saved == written
    assert sorted(needed) == sorted(saved)
