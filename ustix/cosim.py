# ============================================================================
# cosim.py  XSPICE lines that place the loop logic in a deck
# ============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "build/cosim/ustix_cosim.so"

# Fields of the packed vectors of ustix_cosim, from bit 0 up
INPUTS = (
    ("CKFB",     1),
    ("CKR",      1),
    ("HCLK",     1),
    ("RESETB",   1),
    ("HRESETB",  1),
    ("Q",       14),
    ("HWRITE",   1),
    ("HADDR",    5),
    ("HWDATA",  16),
)
OUTPUTS = (
    ("BAND",    6),
    ("FINE",   10),
    ("M",       4),
    ("CSEL",    4),
    ("FSEL",    8),
    ("SYNC",    1),
    ("LOCK",    1),
    ("LOL",     1),
    ("HRDATA", 16),
)

# Register map of the host port
REGISTERS = {
    "FCW_LO":           0x00,
    "FCW_HI":           0x01,
    "CTRL":             0x02,
    "PRESET_BAND_FINE": 0x03,
    "PRESET_GAIN":      0x04,
    "PRESET_KPKI":      0x05,
    "PRESET_TDC":       0x06,
    "STATUS":           0x08,
}
CLOSE     = 1 << 0
DITHER_EN = 1 << 1
LMS_EN    = 1 << 2

# Default timing, in seconds
LOGIC_DELAY  = 300e-12   # clock to output of a kit flop, typical
BRIDGE_DELAY = 1e-12     # the least that adc_bridge accepts
EDGE_TIME    = 100e-12   # output edges into the kit buffers

NODES_PER_LINE = 8


# ----------------------------------------------------------------------------
# Bit order
# ----------------------------------------------------------------------------

def _bits(fields):
    """(signal, bit) for every vector index, from bit 0 up."""
    return [(name, bit) for name, width in fields for bit in range(width)]


IN_BITS = _bits(INPUTS)
OUT_BITS = _bits(OUTPUTS)
assert len(IN_BITS) == 41 and len(OUT_BITS) == 51


def _analog_nodes(name, width, spec):
    """Analog node of every bit of one signal, MSB first."""
    if isinstance(spec, str):
        if width == 1:
            return [spec]
        return [f"{spec}{bit}" for bit in reversed(range(width))]
    nodes = list(spec)
    if len(nodes) != width or not all(isinstance(node, str) for node in nodes):
        raise ValueError(f"{name} needs {width} node names, MSB first")
    return nodes


def _wrapped(head, nodes, tail=""):
    """An XSPICE vector on continuation lines."""
    lines = [head + " ["]
    for start in range(0, len(nodes), NODES_PER_LINE):
        lines.append("+ " + " ".join(nodes[start:start + NODES_PER_LINE]))
    lines.append("+ ]" + tail)
    return lines


# ----------------------------------------------------------------------------
# Instance
# ----------------------------------------------------------------------------

def logic_lines(nodes, library=LIBRARY, root=None, name="logic", vdd="vdd",
                logic_delay=LOGIC_DELAY, bridge_delay=BRIDGE_DELAY,
                edge_time=EDGE_TIME):
    """XSPICE lines that connect ustix_logic to the analog nodes of a deck.

    nodes maps every input of ustix_logic, and any output wanted in the
    analog domain, to its nodes: a node name for a one-bit signal, a prefix
    that takes the bit names (FINE gives FINE9 .. FINE0), or a list of node
    names MSB first. An input may instead be an integer, which is tied
    through d_pullup and d_pulldown. library is relative to the project
    root, and root is the project root as seen from the folder in which
    ngspice runs (the absolute project root when None). vdd is the
    expression of the supply, as in a .param.
    """
    inputs = dict(INPUTS)
    outputs = dict(OUTPUTS)
    unknown = set(nodes) - set(inputs) - set(outputs)
    if unknown:
        raise ValueError(f"not a port of ustix_logic: {', '.join(sorted(unknown))}")
    missing = [signal for signal in inputs if signal not in nodes]
    if missing:
        raise ValueError(f"inputs without a node or value: {', '.join(missing)}")
    if not (ROOT / library).is_file():
        raise FileNotFoundError(f"{library} is not built (make cosim)")
    path = Path(root if root is not None else ROOT) / library

    # Digital nodes of the inputs
    one, zero = f"{name}_one", f"{name}_zero"
    din = {}
    analog_in, digital_in = [], []
    tied = set()
    for signal, width in INPUTS:
        spec = nodes[signal]
        if not isinstance(spec, (int, str, list, tuple)):
            raise ValueError(f"{signal} must be a node, a list of nodes or an integer")
        if isinstance(spec, int):
            spec = int(spec)
            if not 0 <= spec < 1 << width:
                raise ValueError(f"{signal} = {spec} does not fit {width} bits")
            for bit in range(width):
                level = one if spec >> bit & 1 else zero
                din[signal, bit] = level
                tied.add(level)
            continue
        for bit, node in zip(reversed(range(width)), _analog_nodes(signal, width, spec)):
            digital = f"{name}_{signal.lower()}{bit}"
            din[signal, bit] = digital
            analog_in.append(node)
            digital_in.append(digital)

    # Digital nodes of the outputs
    dout = {}
    digital_out, analog_out = [], []
    for signal, width in OUTPUTS:
        analog = _analog_nodes(signal, width, nodes[signal]) if signal in nodes else None
        for index, bit in enumerate(reversed(range(width))):
            digital = f"{name}_{signal.lower()}_out{bit}"
            dout[signal, bit] = digital
            if analog is not None:
                digital_out.append(digital)
                analog_out.append(analog[index])

    # The shim takes vector index 0 as the MSB of the first port, so both
    # vectors are listed from the top bit down.
    vector_in = [din[bit] for bit in reversed(IN_BITS)]
    vector_out = [dout[bit] for bit in reversed(OUT_BITS)]

    lines = [f"* {name}: ustix_logic in d_cosim"]
    lines += _wrapped(f"a{name}", vector_in)
    lines += _wrapped("+", vector_out, f" {name}_cosim")
    lines.append(f".model {name}_cosim d_cosim(simulation=\"{path}\" "
                 f"delay={logic_delay:g})")

    if analog_in:
        lines += _wrapped(f"a{name}_in", analog_in)
        lines += _wrapped("+", digital_in, f" {name}_adc")
        # One threshold at mid-supply, so the clock edge is taken there and
        # no unknown state reaches the logic
        lines.append(f".model {name}_adc adc_bridge(in_low={{{vdd}/2}} "
                     f"in_high={{{vdd}/2}} rise_delay={bridge_delay:g} "
                     f"fall_delay={bridge_delay:g})")

    if digital_out:
        lines += _wrapped(f"a{name}_out", digital_out)
        lines += _wrapped("+", analog_out, f" {name}_dac")
        lines.append(f".model {name}_dac dac_bridge(out_low=0 out_high={{{vdd}}} "
                     f"out_undef={{{vdd}/2}} t_rise={edge_time:g} "
                     f"t_fall={edge_time:g})")

    if one in tied:
        lines.append(f"a{name}_one {one} {name}_pullup")
        lines.append(f".model {name}_pullup d_pullup(load=0)")
    if zero in tied:
        lines.append(f"a{name}_zero {zero} {name}_pulldown")
        lines.append(f".model {name}_pulldown d_pulldown(load=0)")
    return lines


# ----------------------------------------------------------------------------
# Host writes
# ----------------------------------------------------------------------------

def pack_band_fine(band, fine):
    """Register word {BAND[5:4], FINE[9:0], BAND[3:0]}.

    The two upper band bits sit above FINE, so that the 4-bit band field
    of the first bank keeps its place.
    """
    if not 0 <= band < 1 << 6 or not 0 <= fine < 1 << 10:
        raise ValueError(f"band {band} or FINE {fine} does not fit its field")
    return (band >> 4) << 14 | fine << 4 | band & 0xF


def unpack_band_fine(word):
    """Band and FINE from a {BAND[5:4], FINE[9:0], BAND[3:0]} register word."""
    if not 0 <= word < 1 << 16:
        raise ValueError(f"{word!r} is not a 16-bit word")
    return (word >> 14) << 4 | word & 0xF, word >> 4 & 0x3FF


def preset_writes(fcw, band, fine, gain, kp, ki, tdc, control=CLOSE):
    """Register writes that set the word, the presets and CTRL.

    fcw is the 24-bit code (N << 20 | fraction), gain and tdc are in FSEL
    LSB times 4, and control is the CTRL word (CLOSE by default, so the
    loop closes on the presets at RESETB's release).
    """
    fields = {"fcw": (fcw, 24), "band": (band, 6), "fine": (fine, 10),
              "gain": (gain, 10), "kp": (kp, 8), "ki": (ki, 8), "tdc": (tdc, 10),
              "control": (control, 3)}
    for field, (value, width) in fields.items():
        if not isinstance(value, int) or not 0 <= value < 1 << width:
            raise ValueError(f"{field} = {value!r} does not fit {width} bits")
    return [
        (REGISTERS["FCW_LO"],           fcw & 0xFFFF),
        (REGISTERS["FCW_HI"],           fcw >> 16),
        (REGISTERS["PRESET_BAND_FINE"], pack_band_fine(band, fine)),
        (REGISTERS["PRESET_GAIN"],      gain),
        (REGISTERS["PRESET_KPKI"],      ki << 8 | kp),
        (REGISTERS["PRESET_TDC"],       tdc),
        (REGISTERS["CTRL"],             control),
    ]


def _level(bit, vdd):
    return f"{{{vdd}}}" if bit else "0"


def _pwl(node, points, vdd, edge_time, name):
    """A PWL source from (time, bit) changes, the first at time zero."""
    level = points[0][1]
    values = [f"0 {_level(level, vdd)}"]
    for when, new in points[1:]:
        if new != level:
            values.append(f"{when:.6g} {_level(level, vdd)} "
                          f"{when + edge_time:.6g} {_level(new, vdd)}")
            level = new
    lines = [f"V{name}_{node} {node} 0 PWL("]
    for first in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[first:first + 4]))
    return lines + ["+ )"]


def register_sources(accesses, period, start, nodes=None, vdd="vdd",
                     edge_time=EDGE_TIME, name="host"):
    """PWL sources of HCLK, HRESETB, HWRITE, HADDR and HWDATA for a deck.

    accesses is a list of (address, data) pairs: a write of data, or a read
    where data is None (HRDATA holds the word after that HCLK edge). An
    access of None is one period without an HCLK edge. HCLK
    rises at start + period/2 with HRESETB low, so the registers take their
    reset values even in a two-state simulator, HRESETB rises at start +
    period, and access i is taken at the rising edge start + (i + 1.5) *
    period. HCLK stays low after the last access. nodes maps HCLK, HRESETB,
    HWRITE, HADDR and HWDATA to a node or a bit prefix, and a missing
    HRESETB leaves it to the deck. Returns the lines and the time of the
    last edge.
    """
    if period <= 4 * edge_time or start < 0:
        raise ValueError("period must exceed four edge times, start must be >= 0")
    nodes = {"HCLK": "hclk", "HRESETB": "hresetb", "HWRITE": "hwrite",
             "HADDR": "haddr", "HWDATA": "hwdata", **(nodes or {})}
    for access in accesses:
        if access is None:
            continue
        address, data = access
        if not isinstance(address, int) or not 0 <= address < 32:
            raise ValueError(f"address {address!r} is not a 5-bit integer")
        if data is not None and (not isinstance(data, int) or not 0 <= data < 1 << 16):
            raise ValueError(f"data {data!r} is not a 16-bit integer")

    edges = [start + (index + 0.5) * period for index in range(len(accesses) + 1)]
    clock = [(0.0, 0)]
    for index, edge in enumerate(edges):
        if index == 0 or accesses[index - 1] is not None:
            clock += [(edge, 1), (edge + period / 2, 0)]

    # Address, data and HWRITE change half a period before their edge
    write = [(0.0, 0)]
    address_bits = {bit: [(0.0, 0)] for bit in range(5)}
    data_bits = {bit: [(0.0, 0)] for bit in range(16)}
    for index, access in enumerate(accesses):
        when = edges[index + 1] - period / 2
        if access is None:
            write.append((when, 0))
            continue
        address, data = access
        write.append((when, int(data is not None)))
        for bit in range(5):
            address_bits[bit].append((when, address >> bit & 1))
        if data is not None:
            for bit in range(16):
                data_bits[bit].append((when, data >> bit & 1))
    write.append((edges[-1] + period / 2, 0))

    lines = [f"* {name}: register accesses on HCLK"]
    lines += _pwl(nodes["HCLK"], clock, vdd, edge_time, name)
    if nodes.get("HRESETB"):
        lines += _pwl(nodes["HRESETB"], [(0.0, 0), (start + period, 1)], vdd,
                      edge_time, name)
    lines += _pwl(nodes["HWRITE"], write, vdd, edge_time, name)
    for signal, bits in (("HADDR", address_bits), ("HWDATA", data_bits)):
        for bit, node in zip(reversed(range(len(bits))),
                             _analog_nodes(signal, len(bits), nodes[signal])):
            lines += _pwl(node, bits[bit], vdd, edge_time, name)
    return lines, edges[-1]
