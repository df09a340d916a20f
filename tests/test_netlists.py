# Netlist rules

import pytest

import opamp_probes
from netlist_rules import (LEVELS, PORTS, ROOT, NetlistError, bench_faults, bench_files, cell_files, faults, subcircuits,
                           switch_positions)

BLOCKS = list(PORTS)


@pytest.mark.parametrize("path", cell_files(), ids=lambda path: path.name)
def test_block_keeps_rules(path):
    assert faults(path.read_text(), BLOCKS) == []


@pytest.mark.parametrize("name", BLOCKS)
def test_block_has_planned_ports(name):
    folder = ROOT / "spice" / ("levels" if name in LEVELS else "")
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


@pytest.mark.parametrize("path", bench_files(), ids=lambda path: path.name)
def test_bench_keeps_rules(path):
    assert bench_faults(path.read_text(), BLOCKS) == []


def test_rules_catch_broken_bench():
    found = bench_faults((ROOT / "tests" / "cases" / "broken_bench.inc").read_text(), BLOCKS)
    assert found == [
        "Xloadsw puts m= on the block fresma_tg",
        "XSPLIT puts m= on the block fresma_tg",
        "bench: XSAZ is S_az on P1/P1B, not P1E/P1EB",
    ]


def test_rules_catch_swapped_phases():
    found = faults((ROOT / "tests" / "cases" / "swapped_phases.spice").read_text(), BLOCKS)
    assert found == [
        "swapped: XSIN is S_in on P1/P1B, not P2/P2B",
        "swapped: XSREF is S_ref on P1E/P1EB, not P1/P1B",
        "swapped: XSFO is S_fo on P2B/P2, not P2/P2B",
        "swapped: XSAZ is S_az on P1/P1B, not P1E/P1EB",
        "swapped: XSAZD is S_az dummy on P1E/P1EB, not P1EB/P1E",
    ]


def test_network_holds_every_switch_position():
    text = (ROOT / "spice" / "levels" / "fresma_network.spice").read_text()
    assert switch_positions(text, "fresma_network") == ["S_az", "S_az dummy", "S_fo", "S_fr", "S_in", "S_ref"]


def test_probe_copies_follow_the_opamp():
    print("comparing benches/opamp_probes.inc with a fresh copy from spice/fresma_opamp.spice")
    assert (ROOT / "benches" / "opamp_probes.inc").read_text() == opamp_probes.probe_lines()


def test_probe_copies_fail_on_a_missing_unit(tmp_path):
    netlist = tmp_path / "fresma_opamp.spice"
    netlist.write_text((ROOT / "spice" / "fresma_opamp.spice").read_text().replace("XM10 ", "XM10X "))
    with pytest.raises(SystemExit, match="no device XM10"):
        opamp_probes.probe_lines(netlist)
