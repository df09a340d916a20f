# Netlist rules

import re

import pytest

from netlist_rules import PORTS, ROOT, NetlistError, cell_files, faults, subcircuits

BLOCKS = list(PORTS)


@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.name)
def test_block_keeps_rules(path):
    assert faults(path.read_text(), BLOCKS) == []


@pytest.mark.parametrize("name", BLOCKS)
def test_block_has_planned_ports(name):
    folder = ROOT / "spice" / ("levels" if name in ("fresma_stage", "fresma_core") else "")
    found = subcircuits((folder / f"{name}.spice").read_text())
    assert name in found, f"{name}.spice defines no .subckt {name}"
    assert " ".join(found[name][0]).upper() == PORTS[name]


def test_rules_catch_broken_block():
    found = faults((ROOT / "tests" / "cases" / "broken_block.spice").read_text(), BLOCKS)
    assert found == [
        "broken: XM1 has no pd ps",
        "broken: XT1 puts m= on its own subcircuit fresma_tg",
        "broken: C2 is a plain capacitor of 2.4p, more than a wire estimate",
        "broken: E1 is an ideal element inside a block",
        "broken: XU1 uses ideal_delay, neither a kit device nor a block",
    ]


@pytest.mark.parametrize("text", [".subckt open A B\nC1 A B 1f\n", ".ends\n", "+ W=1\n", ".subckt bad A\nC1 A 0 lots\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        faults(text, BLOCKS)


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.spice")), ids=lambda path: path.name)
def test_bench_repeats_blocks(path):
    pattern = re.compile(rf"(?im)^x\S*\s.*\b({'|'.join(BLOCKS)})\b.*\bm\s*=")
    assert not pattern.search(path.read_text()), f"{path.name} puts m= on a block"
