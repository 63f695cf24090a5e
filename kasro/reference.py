"""Reference input and block instances"""

import re

from . import spice

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
AMPLITUDES = {"200mv": 0.1, "700mv": 0.35}
EDGE_CYCLES = 4

# The blocks are enabled in the operating point, because the bias block's servo and filtered ring
# share take 100 to 200 ns to settle from an enable edge, far longer than these runs. en is driven
# straight from the source, because with only the bias stages on it, en fed through 100 Ohm
# stopped the ss_cold detector run with "Timestep too small".
ENABLE = "Ven en 0 {vdd}"
# 1 fF on the reference input keeps its 50 Ohm node from stopping the ss_cold detector run at
# 4 ps steps ("Timestep too small" on ref), which it did once the bias blocks were replaced.
REF_LOAD = "Cref ref 0 1f"


def ports(netlist_text, cell):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", netlist_text)
    if not found:
        raise spice.SpiceError(f"the netlist defines no subcircuit {cell}")
    words = found[1].replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def instance(netlist_text, cell, name, nets):
    """An instance line that connects each port of cell by name, so new ports can't shift the others."""
    names = ports(netlist_text, cell)
    missing = [port for port in names if port not in nets]
    if missing:
        raise spice.SpiceError(f"{cell} has port {', '.join(missing)}, which the bench does not connect")
    return f"X{name} " + " ".join(nets[port] for port in names) + f" {cell}"


def reference_delay(folder, netlist_text, amplitude, corner):
    """Source delay that puts the bench divider's divi on refi's rising edge, from a short run of refiq alone."""
    body = "\n".join([
        "Vdd vdd 0 {vdd}", ENABLE,
        f"Vref ref_source 0 SIN(0 {amplitude} {REFERENCE_HZ:g})", "Rref ref_source ref 50", REF_LOAD,
        instance(netlist_text, "refiq", "refiq", {"ref": "ref", "en": "en", "refi": "refi", "refib": "refib",
                                                   "refq": "refq", "refqb": "refqb", "clk": "clk",
                                                   "vdd": "vdd", "vss": "0"}),
        "* two detectors' switch gates on each phase",
        "Cli refi 0 2f", "Clib refib 0 2f", "Clq refq 0 2f", "Clqb refqb 0 2f", "Cclk clk 0 3f",
        ".option method=trap", f".tran 4p {EDGE_CYCLES * PERIOD:g} 0 4p"])
    stop = EDGE_CYCLES * PERIOD
    return spice.simulate(body, folder, "refiq_edge", stop, save=["v(refi)"], corner_name=corner.name)
