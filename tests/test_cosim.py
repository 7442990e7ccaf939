# ============================================================================
# test_cosim.py  Loop logic in d_cosim, smoke deck in ngspice
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from ustix.cosim import (IN_BITS, OUT_BITS, OUTPUTS, REGISTERS, logic_lines, pack_band_fine,
                         preset_writes, register_sources, unpack_band_fine)
from ustix.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RELEASE = 52e-9
STOP = 1500e-9
HOST_PERIOD = 4e-9

ALPHA = round(0.3 * 2**20)
N = 7
FCW = N << 20 | ALPHA
BAND_PRESET = 0b101001
FINE_PRESET = 0b1010011001
FINE_GAIN = 685
KP = 40
KI = 30
TDC = 97
ONES = 8

# Reset values of the preset registers
RESET_BAND = 52
RESET_FINE = 560

# Presets written while RESETB is low, a word of 9.0 that must be refused
# after the release, then reads to the end of the run
WRITES = preset_writes(FCW, BAND_PRESET, FINE_PRESET, FINE_GAIN, KP, KI, TDC)
REFUSED = 240e-9
STATUS_READ = 1440e-9
STATUS = REGISTERS["STATUS"]
FCW_HI = REGISTERS["FCW_HI"]


def accesses():
    """HCLK accesses of the smoke deck, one a host period, None for a gap."""
    access = list(WRITES) + [(FCW_HI, None)]
    while len(access) < round(REFUSED / HOST_PERIOD) - 1:
        access.append(None)
    access += [(FCW_HI, None), (REGISTERS["FCW_LO"], 0), (FCW_HI, 0x90)]
    access += [(FCW_HI, None)] * 3
    while len(access) < round(STATUS_READ / HOST_PERIOD):
        access.append(None)
    access += [(STATUS, None)] * 12
    return access


def access_edge(index):
    return (index + 1.5) * HOST_PERIOD


# ----------------------------------------------------------------------------
# Reference models
# ----------------------------------------------------------------------------

def mash_codes(steps):
    """M, CSEL and FSEL after each CKFB edge from the first MASH step on."""
    mask = (1 << 20) - 1
    stage1 = stage2 = carry2 = 0
    codes = []
    for _ in range(steps):
        rho = (1 - carry2) << 15 | stage1 >> 5
        remainder = rho & 0xFFF
        fsel = min((remainder * FINE_GAIN + 8192) >> 14, 255)

        sum1 = stage1 + ALPHA
        sum2 = stage2 + (sum1 & mask)
        y = (sum1 >> 20) + (sum2 >> 20) - carry2
        stage1, stage2, carry2 = sum1 & mask, sum2 & mask, sum2 >> 20

        codes.append((N + y, rho >> 12, fsel))
    return codes


def filter_codes(steps):
    """FINE after each CKFB edge with a constant TDC count.

    The integral takes each code an edge after the proportional path, so
    its first edge adds nothing.
    """
    integral, residue = FINE_PRESET << 12, 0
    fine = []
    for index in range(steps):
        error = (ONES - 7) * 16
        if index > 0:
            integral = min(max(integral + KI * error, 0), (1 << 22) - 1)
        shaped = ((integral + KP * error * 16) >> 6) + residue
        residue = shaped & 63
        fine.append(min(max(shaped >> 6, 0), 1023))
    return fine


# ----------------------------------------------------------------------------
# Smoke deck
# ----------------------------------------------------------------------------

def output_nodes():
    return {signal: signal.lower() for signal, _ in OUTPUTS}


def input_nodes():
    return {"CKFB": "ckfb", "CKR": "ckr", "HCLK": "hclk", "RESETB": "resetb",
            "HRESETB": "hresetb", "Q": (1 << ONES) - 1, "HWRITE": "hwrite",
            "HADDR": "haddr", "HWDATA": "hwdata"}


def deck_text():
    nodes = {**input_nodes(), **output_nodes()}
    probes = ["ckfb", "resetb", "hclk"]
    for signal, width in OUTPUTS:
        probes += [signal.lower()] if width == 1 else \
            [f"{signal.lower()}{bit}" for bit in reversed(range(width))]
    host, _ = register_sources(accesses(), HOST_PERIOD, 0.0, vdd="vdd")
    lines = [
        "* ustix_logic smoke deck",
        f".param vdd={VDD}",
        f"Vck ckfb 0 PULSE(0 {{vdd}} {FIRST_EDGE:g} 100p 100p 4.9n {PERIOD:g})",
        f"Vref ckr 0 PULSE(0 {{vdd}} 2n 100p 100p 4.9n {PERIOD:g})",
        f"Vrst resetb 0 PWL(0 0 {RELEASE:g} 0 {RELEASE + 100e-12:g} {{vdd}})",
        *host,
        *logic_lines(nodes),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 50p {STOP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata smoke.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True,
                   timeout=600)
    folder = tmp_path_factory.mktemp("smoke")
    (folder / "smoke.sp").write_text(deck_text())
    run = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "d_cosim failed" not in run.stdout + run.stderr
    data = read_wrdata(folder / "smoke.dat")

    def sample(when):
        values = {}
        for signal, width in OUTPUTS:
            value = 0
            for bit in reversed(range(width)):
                node = signal.lower() if width == 1 else f"{signal.lower()}{bit}"
                level = np.interp(when, data["time"], data[node])
                assert level < 0.1 * VDD or level > 0.9 * VDD, f"{node} is not settled"
                value = value << 1 | int(level > VDD / 2)
            values[signal] = value
        return values

    # One sample half a period after every clock edge
    edges = np.arange(FIRST_EDGE, STOP - PERIOD / 2, PERIOD)
    host = [None if access is None else sample(access_edge(index) + HOST_PERIOD / 2)["HRDATA"]
            for index, access in enumerate(accesses())]
    return {"edges": edges, "after": [sample(edge + PERIOD / 2) for edge in edges],
            "reset_values": sample(1.25 * HOST_PERIOD), "reset": sample(45e-9),
            "host": host}


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_vector_order():
    assert IN_BITS[0] == ("CKFB", 0) and IN_BITS[3] == ("RESETB", 0)
    assert IN_BITS[18] == ("Q", 13) and IN_BITS[40] == ("HWDATA", 15)
    assert OUT_BITS[5] == ("BAND", 5) and OUT_BITS[6] == ("FINE", 0)
    assert OUT_BITS[34] == ("LOL", 0) and OUT_BITS[50] == ("HRDATA", 15)


def test_band_fine_word():
    # the old 4-bit band field keeps bits 3:0, the upper band bits go on top
    assert pack_band_fine(0b101001, 0b1010011001) == 0b10_1010011001_1001
    assert pack_band_fine(0b010110, 1) == 0b01_0000000001_0110
    assert unpack_band_fine(0b10_1010011001_1001) == (0b101001, 0b1010011001)
    assert unpack_band_fine(pack_band_fine(63, 1023)) == (63, 1023)
    assert unpack_band_fine(pack_band_fine(16, 0)) == (16, 0)
    writes = dict(preset_writes(FCW, BAND_PRESET, FINE_PRESET, FINE_GAIN, KP, KI, TDC))
    assert writes[REGISTERS["PRESET_BAND_FINE"]] == pack_band_fine(BAND_PRESET, FINE_PRESET)
    for band, fine in ((64, 0), (-1, 0), (0, 1024)):
        with pytest.raises(ValueError):
            pack_band_fine(band, fine)
    with pytest.raises(ValueError):
        unpack_band_fine(1 << 16)


def test_lines_refuse_bad_nodes():
    nodes = input_nodes()
    with pytest.raises(ValueError):
        logic_lines({**nodes, "HADDR": 32})
    with pytest.raises(ValueError):
        logic_lines({key: value for key, value in nodes.items() if key != "HCLK"})
    with pytest.raises(ValueError):
        logic_lines({**nodes, "GAIN": 3})
    with pytest.raises(ValueError):
        logic_lines({**nodes, "Q": ["q1", "q0"]})


def test_writes_refuse_bad_fields():
    with pytest.raises(ValueError):
        preset_writes(FCW, 64, FINE_PRESET, FINE_GAIN, KP, KI, TDC)
    with pytest.raises(ValueError):
        preset_writes(1 << 24, BAND_PRESET, FINE_PRESET, FINE_GAIN, KP, KI, TDC)
    with pytest.raises(ValueError):
        register_sources([(32, 0)], HOST_PERIOD, 0.0)
    with pytest.raises(ValueError):
        register_sources([(0, 1 << 16)], HOST_PERIOD, 0.0)


def test_sources_time_each_access():
    lines, last = register_sources([(3, 0x5A5A), (8, None)], 10e-9, 20e-9)
    assert last == pytest.approx(45e-9)
    text = "\n".join(lines)
    # HWRITE rises half a period before the first access and falls after it
    assert "Vhost_hwrite hwrite 0 PWL(\n+ 0 0 3e-08 0 3.01e-08 {vdd} 4e-08 {vdd} 4.01e-08 0" in text
    assert "Vhost_hwdata1 hwdata1 0 PWL(\n+ 0 0 3e-08 0 3.01e-08 {vdd}\n" in text
    assert "Vhost_hwdata0 hwdata0 0 PWL(\n+ 0 0\n" in text
    assert "Vhost_hresetb hresetb 0 PWL(\n+ 0 0 3e-08 0 3.01e-08 {vdd}\n" in text


def test_presets_at_reset(smoke):
    assert smoke["reset_values"]["BAND"] == RESET_BAND
    assert smoke["reset_values"]["FINE"] == RESET_FINE
    assert smoke["reset"] == {"BAND": BAND_PRESET, "FINE": FINE_PRESET, "M": 10,
                              "CSEL": 8, "FSEL": 0, "SYNC": 0, "LOCK": 0, "LOL": 0,
                              "HRDATA": smoke["reset"]["HRDATA"]}


def test_word_refused(smoke):
    host = smoke["host"]
    before = round(REFUSED / HOST_PERIOD) - 1
    assert host[before] == FCW >> 16
    assert host[before + 2:before + 6] == [FCW >> 16] * 4
    status = host[round(STATUS_READ / HOST_PERIOD):]
    # FCW_ERROR (bit 4) is sticky, and the loop reports LOCK (bit 0) in
    # state 9 with the loop closed at release
    assert all(word & 0x10 for word in status)
    assert status[-1] & 0x1 and not status[-1] & 0x6
    assert status[-1] >> 8 == 9


def test_modulus_follows_mash(smoke):
    edges, after = smoke["edges"], smoke["after"]
    # Release is synchronised by two edges, and the MASH steps at the third
    first = int(np.searchsorted(edges, RELEASE)) + 2
    assert all(state["M"] == 10 for state in after[:first])
    expected = mash_codes(len(after) - first)
    seen = [(state["M"], state["CSEL"], state["FSEL"]) for state in after[first:]]
    assert seen == expected
    assert {m for m, _, _ in expected} == {6, 7, 8}


def test_fine_follows_filter(smoke):
    edges, after = smoke["edges"], smoke["after"]
    start = int(np.searchsorted(edges, RELEASE)) + 4
    assert all(state["FINE"] == FINE_PRESET for state in after[1:start])
    seen = [state["FINE"] for state in after[start:]]
    assert seen == filter_codes(len(seen))
    assert seen[-1] > FINE_PRESET
    assert all(state["BAND"] == BAND_PRESET and state["SYNC"] == 0 for state in after[1:])


def test_lock_after_128_cycles(smoke):
    edges, after = smoke["edges"], smoke["after"]
    start = int(np.searchsorted(edges, RELEASE)) + 4
    lock = [state["LOCK"] for state in after]
    # The count is constant and one step above mid code, so the running
    # mean sits at the limit and LOCK follows the 128th good code
    assert lock.index(1) == start + 128
    assert all(lock[start + 128:])
    assert not any(state["LOL"] for state in after)
