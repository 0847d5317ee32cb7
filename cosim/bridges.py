"""Bridge lines between the analog deck and the logic in d_cosim."""

import re
from pathlib import Path

LOGIC_INPUTS = [
    ("div_clk", 1), ("rst_n", 1), ("done", 1), ("coarse", 10), ("slow_level", 1),
    ("fine_count", 10), ("edge", 1), ("sat", 1), ("sclk", 1), ("cs_n", 1), ("sdi", 1),
]
CONTROL_OUTPUTS = [
    ("band", 6), ("fine", 8), ("swallow", 1), ("tdc_mode", 1), ("tdc_rearm", 1),
    ("bias_pd", 1), ("lock", 1), ("cal_fail", 1), ("sdo", 1),
]
ENABLE_OUTPUTS = [("en_slow", 15), ("en_fast", 15)]
DEBUG_OUTPUTS = [("dbg_error", 12), ("dbg_integ", 8), ("dbg_state", 4)]
VECTORS = {"in_bits": LOGIC_INPUTS, "out_control": CONTROL_OUTPUTS, "out_enables": ENABLE_OUTPUTS,
           "out_debug": DEBUG_OUTPUTS}
# Vectors that stay digital: their dl_ nodes get no driver into the analog deck
DIGITAL_ONLY = {"out_debug"}

DRIVER_OHMS = 1e3
EDGE = 30e-12
LOGIC_DELAY = 100e-12
SENSE_DELAY = 1e-12


class BridgeError(RuntimeError):
    pass


def nodes(ports):
    """Node names MSB first, one a bit: band5 ... band0."""
    names = []
    for name, width in ports:
        names += [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]
    return names


def vector_order(build_dir):
    """Input and output vectors in the order the built library scans them."""
    listing = Path(build_dir) / "ports.txt"
    if not listing.is_file():
        raise BridgeError(f"no {listing}; run cosim/build.sh first")
    found = re.findall(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)", listing.read_text())
    order = []
    for name, msb, lsb in found:
        if name not in VECTORS:
            raise BridgeError(f"unexpected port {name} in {listing}")
        width = sum(width for _, width in VECTORS[name])
        if int(msb) - int(lsb) + 1 != width or int(lsb) != 0:
            raise BridgeError(f"{name}[{msb}:{lsb}] in {listing} but the map has {width} bits")
        order.append(name)
    if sorted(order) != sorted(VECTORS):
        raise BridgeError(f"{listing} lists {order}")
    return order


def model_lines(vdd, prefix="nv"):
    half = vdd / 2
    return [
        f".model {prefix}_sense adc_bridge in_low={half:g} in_high={half:g} "
        f"rise_delay={SENSE_DELAY:g} fall_delay={SENSE_DELAY:g}",
        f".model {prefix}_drive dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} "
        f"t_rise={EDGE:g} t_fall={EDGE:g}",
    ]


def vector(names, per_line=8):
    """A bracketed node list, continued over lines of per_line nodes."""
    rows = [" ".join(names[index:index + per_line]) for index in range(0, len(names), per_line)]
    return "[" + "\n+ ".join(rows) + "]"


def sense(name, analog, digital, prefix="nv"):
    """adc_bridge from analog nodes to digital ones."""
    return f"a{name} {vector(analog)}\n+ {vector(digital)} {prefix}_sense"


def drive(name, digital, analog, prefix="nv", ohms=DRIVER_OHMS):
    """dac_bridge into a series resistor on each bit, the model of a logic driver."""
    ramps = [f"{node}_drv" for node in analog]
    lines = [f"a{name} {vector(digital)}\n+ {vector(ramps)} {prefix}_drive"]
    lines += [f"R{ramp} {ramp} {node} {ohms:g}" for ramp, node in zip(ramps, analog)]
    return lines


def logic(build_dir, vdd, delay=LOGIC_DELAY, prefix="nv"):
    """The logic instance with an adc_bridge on every input and a driver on every output.

    Analog nodes carry the port names with the bit appended (band5 ... band0, edge, en_slow14).
    The deck must drive every input node and may load every output node. The debug word stays on
    digital nodes only (dl_dbg_error11 ... dl_dbg_state0), which a deck can record but not load."""
    build_dir = Path(build_dir).resolve()
    library = build_dir / "pll_logic_cosim.so"
    if not library.is_file():
        raise BridgeError(f"no {library}; run cosim/build.sh first")
    order = vector_order(build_dir)
    analog_in = [node for name in order if name == "in_bits" for node in nodes(VECTORS[name])]
    outputs = [node for name in order if name != "in_bits" for node in nodes(VECTORS[name])]
    analog_out = [node for name in order if name != "in_bits" and name not in DIGITAL_ONLY
                  for node in nodes(VECTORS[name])]
    digital_in = [f"dl_{node}" for node in analog_in]
    digital_out = [f"dl_{node}" for node in outputs]
    driven = [f"dl_{node}" for node in analog_out]
    lines = ["* logic in d_cosim"]
    lines += model_lines(vdd, prefix)
    lines.append(f'.model {prefix}_logic d_cosim simulation="{library}" delay={delay:g}')
    lines.append(sense("logic_in", analog_in, digital_in, prefix))
    lines.append(f"alogic {vector(digital_in)}\n+ {vector(digital_out)} {prefix}_logic")
    lines += drive("logic_out", driven, analog_out, prefix)
    return "\n".join(lines) + "\n"


def output_nodes():
    return nodes(CONTROL_OUTPUTS) + nodes(ENABLE_OUTPUTS)


def input_nodes():
    return nodes(LOGIC_INPUTS)


def debug_nodes():
    """Digital node names of the debug word, MSB first."""
    return [f"dl_{node}" for node in nodes(DEBUG_OUTPUTS)]
