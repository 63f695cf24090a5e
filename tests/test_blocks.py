"""Netlist rules of the leaf blocks"""

import re

import pytest

from kasro import spice

PORTS = {
    "refiq": "ref en refi refib refq refqb clk vdd vss",
    "rcpd": "refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd vss",
    "tia": "v0 v0b hold vlo vmid vhi hsel0 hsel1 ib vc vdd vss",
    "lpf": "vc vt vss",
    "ring": "vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd vss",
    "div_tspc2": "ck en ck2 vdd vss",
    "div_678": "ck2 nsel0 nsel1 ck8 vdd vss",
    "div_ms2": "ck8 di dq vdd vss",
    "retimer": "ck ck2 di dq divi divib divq divqb vdd vss",
    "fd": "refi divi divq en ib vc beat vdd vss",
    "bias": "en ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vdd vss",
    "envdet": "vc divi divq en ib ved vdd vss",
    "quant": "ved dac0 dac1 dac2 dac3 clk en qout vdd vss",
    "outbuf": "ck ckp ckn vdd vss",
    "track": "vt vmid hold en vtr vdd vss",
}
DEVICE_MODELS = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$")


def subcircuits(text):
    """{name: (ports, element lines)} with continuation lines joined."""
    lines, found, current = [], {}, None
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def block(name):
    return subcircuits((spice.ROOT / "blocks" / f"{name}.sp").read_text())


def test_every_leaf_block_has_a_file():
    files = {path.stem for path in spice.leaf_blocks()}
    assert files == set(PORTS)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_in_the_plan_order(name):
    assert " ".join(block(name)[name][0]) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_no_ideal_source_or_controlled_element(name):
    for ports, elements in block(name).values():
        for words in elements:
            assert words[0][0].upper() in "NRCX", f"{name}: {' '.join(words)} is not a FinFET, R, C or subcircuit"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_finfets_use_kit_models(name):
    for ports, elements in block(name).values():
        for words in elements:
            if words[0][0].upper() == "N":
                assert DEVICE_MODELS.match(words[5]), f"{name}: {words[0]} uses {words[5]}"
                assert any(word.startswith("nfin=") for word in words), f"{name}: {words[0]} has no nfin"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_passives_scale_with_the_corner(name):
    for ports, elements in block(name).values():
        for words in elements:
            kind, value = words[0][0].upper(), " ".join(words[3:])
            if kind == "R":
                assert "*rfac}" in value, f"{name}: {words[0]} = {value}"
            elif kind == "C" and not words[0].lower().startswith("cw_"):
                assert "*cfac}" in value, f"{name}: {words[0]} = {value}"
            elif kind == "C":
                assert value == "{cw}" and words[2] == "vss", f"{name}: {words[0]} is not a wire load to vss"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_local_net_carries_a_wire_load(name):
    for subcircuit, (ports, elements) in block(name).items():
        nets, loaded = set(), set()
        for words in elements:
            kind = words[0][0].upper()
            if kind == "N":
                nets.update(words[1:5])
            elif kind in "RC":
                nets.update(words[1:3])
            elif kind == "X":
                nets.update(word for word in words[1:-1] if "=" not in word)
            if words[0].lower().startswith("cw_"):
                loaded.add(words[1])
        local = nets - set(ports) - {"0"}
        assert local <= loaded, f"{name}/{subcircuit}: no wire load on {sorted(local - loaded)}"
