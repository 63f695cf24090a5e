"""Seeded threshold mismatch"""

import dataclasses
import math
import re

import numpy as np

# threshold sigma of a 1-fin device, in V
SIGMA_V = 0.015


class MismatchError(ValueError):
    """A netlist that can't be given seeded mismatch."""


@dataclasses.dataclass
class Draw:
    path: str
    nfin: int
    delvtrand: float


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every subcircuit, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {current} holds another subcircuit")
            if len(words) < 2:
                raise MismatchError("a .subckt line names no subcircuit")
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError("an .ends line closes no subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return found


def fin_count(words):
    for word in words:
        found = re.fullmatch(r"(?i)nfin=(\d+)", word)
        if found:
            return int(found[1])
    raise MismatchError(f"device {words[0]} gives no nfin")


def seeded(text, cells, seed, sigma=SIGMA_V):
    """Copies of cells, and of every subcircuit under them, with their own delvtrand on each FinFET.

    Each copy is named CELL_seedN. A child used twice gets one copy per instance, so no two
    FinFETs share a draw. Returns the netlist text of the copies and the draws in netlist order.
    """
    bodies = subcircuits(text)
    generator = np.random.default_rng(seed)
    written = []
    draws = []

    def copy(cell, name, path):
        if cell not in bodies:
            raise MismatchError(f"the netlist defines no subcircuit {cell}")
        ports, body = bodies[cell]
        lines = [f".subckt {name} {' '.join(ports)}"]
        for line in body:
            words = line.split()
            kind = words[0][0].upper()
            if kind in "NM":
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise MismatchError(f"device {words[0]} in {cell} already has a delvtrand")
                fins = fin_count(words)
                shift = float(generator.normal(0.0, sigma / math.sqrt(fins)))
                draws.append(Draw(f"{path}.{words[0].lower()}", fins, shift))
                lines.append(f"{line} delvtrand={shift:.6e}")
            elif kind == "X":
                # the subcircuit name is the last word that sets no parameter
                place = max(index for index, word in enumerate(words) if "=" not in word)
                if place == 0:
                    raise MismatchError(f"instance {words[0]} in {cell} names no subcircuit")
                inner = f"{name}_{words[0].lower()}"
                copy(words[place].lower(), inner, f"{path}.{words[0].lower()}")
                lines.append(" ".join(words[:place] + [inner] + words[place + 1:]))
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        written.append("\n".join(lines))

    for cell in cells:
        copy(cell.lower(), f"{cell.lower()}_seed{seed}", cell.lower())
    return "\n\n".join(written) + "\n", draws
