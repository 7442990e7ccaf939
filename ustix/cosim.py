# ============================================================================
# cosim.py  XSPICE lines that place the loop logic in a deck
# ============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "build/cosim/ustix_cosim.so"

# Fields of the packed vectors of ustix_cosim, from bit 0 up
INPUTS = (
    ("CKFB",         1),
    ("RESETB",       1),
    ("Q",           14),
    ("FCW",         24),
    ("BAND_PRESET",  4),
    ("FINE_PRESET", 10),
    ("FINE_GAIN",   10),
    ("KP",           8),
    ("KI",           8),
    ("DITHER_EN",    1),
    ("DITHER_AMP",   6),
)
OUTPUTS = (
    ("BAND",  4),
    ("FINE", 10),
    ("M",     4),
    ("CSEL",  4),
    ("FSEL",  8),
    ("SYNC",  1),
    ("LOCK",  1),
    ("CODE",  4),
)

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
assert len(IN_BITS) == 87 and len(OUT_BITS) == 36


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
