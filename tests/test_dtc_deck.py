# ============================================================================
# test_dtc_deck.py  DTC deck against its schedule
# ============================================================================

import pathlib
import re
import sys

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


def test_div_and_codes_follow_the_schedule(deck):
    table = sources(deck)
    records, _ = dtc_deck.cycles()
    assert len(records) == sum(len(segment["pairs"]) for segment in dtc_schedule.SEGMENTS)
    rises = [time for (time, level), (_, after) in zip(table["Vdiv"], table["Vdiv"][1:])
             if level == 0 and after == 1]
    assert len(rises) == len(records)
    for rise, record in zip(rises, records):
        assert rise - record["launch"] == pytest.approx(record["div"] * record["period"], abs=0.2e-12)
        csel = sum(level_at(table[f"Vc{bit}"], rise) << bit for bit in range(4))
        fsel = sum(level_at(table[f"Vf{bit}"], rise) << bit for bit in range(8))
        assert (csel, fsel) == (record["csel"], record["fsel"])


def test_phases_keep_each_segment_rate(deck):
    table = sources(deck)
    rises = [time for (time, level), (_, after) in zip(table["Vp0"], table["Vp0"][1:])
             if level == 0 and after == 1]
    records, _ = dtc_deck.cycles()
    for record in records:
        after = [time for time in rises if record["launch"] - 1e-13 <= time]
        assert after[0] == pytest.approx(record["launch"], abs=0.2e-12)
        if len(after) > 1 and record is not records[-1]:
            assert after[1] - after[0] == pytest.approx(record["period"], abs=0.2e-12)


def test_schedule_reaches_the_coarse_margins():
    # the DCO bench's band-set tops at typical, slow and fast
    tops = [861.5, 832.5, 879.3]
    placements = {}
    for segment in dtc_schedule.SEGMENTS:
        placements.setdefault(segment["mhz"], set()).add(segment["div"])
    assert max(placements) >= max(tops)
    assert 800.0 in placements
    for rate in (800.0, max(placements)):
        assert placements[rate] == {dtc_schedule.DIV_EARLY, dtc_schedule.DIV_LATE}
    assert dtc_schedule.DIV_EARLY <= 0.18 and dtc_schedule.DIV_LATE >= 0.26


def test_only_a_change_of_rate_skips_the_settling_pair():
    segments = dtc_schedule.SEGMENTS
    assert segments[0]["settle"]
    for before, after in zip(segments, segments[1:]):
        assert after["settle"] == (after["mhz"] != before["mhz"])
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
