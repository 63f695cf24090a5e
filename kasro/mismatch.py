"""Mismatch seeds for FinFET netlists"""

import re

import numpy as np

from .spice import SpiceError

# Pelgrom rule of the specification, per device
SIGMA_V = 0.015

DEVICE = re.compile(r"(?im)^(N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b[^\n]*)$")
FINS = re.compile(r"(?i)\bnfin\s*=\s*(\d+)")
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$")


def threshold_shift(seed, count, fins):
    """One delvtrand a device, drawn with sigma 15 mV/sqrt(nfin) from the seed's own stream."""
    fins = np.asarray(fins, dtype=float)
    if fins.size != count or np.any(fins < 1):
        raise SpiceError("every FinFET needs a fin count of at least 1")
    return np.random.default_rng(seed).standard_normal(count) * SIGMA_V / np.sqrt(fins)


def apply(netlist_text, seed, cells):
    """The netlist with a delvtrand on every FinFET of the named subcircuits, and the count of devices.

    Devices are visited in netlist order, so a seed always gives the same shift to the same device.
    """
    wanted = {cell.lower() for cell in cells}
    found = {match[1].lower() for match in SUBCKT.finditer(netlist_text)}
    missing = sorted(wanted - found)
    if missing:
        raise SpiceError(f"the netlist defines no subcircuit {', '.join(missing)}")

    # collect the devices of every named subcircuit
    spans = []
    for block in SUBCKT.finditer(netlist_text):
        if block[1].lower() not in wanted:
            continue
        for device in DEVICE.finditer(block[0]):
            if re.search(r"(?i)\bdelvtrand\s*=", device[1]):
                raise SpiceError(f"{device[1].split()[0]} in {block[1]} already has a delvtrand")
            fins = FINS.search(device[1])
            if not fins:
                raise SpiceError(f"{device[1].split()[0]} in {block[1]} gives no nfin")
            spans.append((block.start() + device.end(), int(fins[1])))
    if not spans:
        raise SpiceError(f"no FinFET found in {', '.join(sorted(wanted))}")

    # append the shifts from the back, so earlier offsets stay valid
    shifts = threshold_shift(seed, len(spans), [fins for _, fins in spans])
    text = netlist_text
    for (end, _), shift in sorted(zip(spans, shifts), reverse=True):
        text = text[:end] + f" delvtrand={shift:.6g}" + text[end:]
    return text, len(spans)
