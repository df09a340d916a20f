# Controller benches, fault and gate netlist

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GATES = ROOT / "spice" / "levels" / "fresma_ctrl.spice"
PORTS = ("clk", "rst_n", "speed", "fast", "ready")
SUPPLIES = {"VPWR", "VPB", "VGND", "VNB"}


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text)}


def run_benches(root, work):
    print(f"running rtl/ctrl_sim.sh in {root}")
    result = subprocess.run(["bash", "rtl/ctrl_sim.sh"], cwd=root, env=os.environ | {"SIGNOFF_DIR": str(work)},
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def kit_verilog():
    folder = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def kit_ports():
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    return {words[1]: words[2:] for words in map(str.split, path.read_text().splitlines())
            if words and words[0].lower() == ".subckt"}


def gates_as_verilog(text):
    """The SPICE gate netlist as structural Verilog on the kit's cell models."""
    library = kit_ports()
    lines = [f"module fresma_ctrl ({', '.join(PORTS)});",
             "    input clk, rst_n, speed;",
             "    output fast, ready;"]
    nets, cells = set(), []
    for words in map(str.split, text.splitlines()):
        if not words or not words[0].upper().startswith("X"):
            continue
        name, nodes, cell = words[0], words[1:-1], words[-1]
        pins = library[cell]
        assert len(pins) == len(nodes), f"{name} has {len(nodes)} nodes for the {len(pins)} pins of {cell}"
        connections = []
        for pin, node in zip(pins, nodes):
            if pin in SUPPLIES:
                assert node.upper() == ("VDD" if pin in ("VPWR", "VPB") else "VSS"), f"{name} ties {pin} to {node}"
                continue
            net = node.lower()
            nets.add(net)
            connections.append(f".{pin}({net})")
        cells.append(f"    {cell} {name} ({', '.join(connections)});")
    lines += [f"    wire {net};" for net in sorted(nets - set(PORTS))] + cells + ["endmodule", ""]
    return "\n".join(lines)


def test_benches_pass(tmp_path):
    found = run_benches(ROOT, tmp_path)
    assert found == {"failures": 0, "unknown_outputs": 0}


def test_bench_catches_ready_fault(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "ready_ignores_speed.patch"

    # Apply the fault to the copy only, as the sign-off fault check does
    print(f"applying {patch.name} to a copy")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, check=True)
    found = run_benches(copy, tmp_path / "work")
    assert found["failures"] > 0


def test_gate_netlist_has_current_count():
    written = re.search(r"(?m)^\* READY_PERIODS (\d+)\b", GATES.read_text())
    source = re.search(r"parameter\s+int\s+READY_PERIODS\s*=\s*(\d+)", (ROOT / "rtl" / "fresma_ctrl.sv").read_text())
    assert written and source
    assert written[1] == source[1], "regenerate spice/levels/fresma_ctrl.spice with flow/ctrl_flow.sh and flow/gates_to_spice.py"


@pytest.mark.parametrize("bench, figure", [("fresma_ctrl_tb", "failures"), ("fresma_ctrl_reset_tb", "unknown_outputs")])
def test_gate_netlist_passes_bench(tmp_path, bench, figure):
    count = re.search(r"(?m)^\* READY_PERIODS (\d+)\b", GATES.read_text())[1]
    netlist = tmp_path / "fresma_ctrl_gates.v"
    netlist.write_text(gates_as_verilog(GATES.read_text()))

    # Run the bench on the committed gates, with the kit's zero-delay cell models
    print(f"running {bench} on the gate netlist")
    compiled = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", f"-DGATE_PERIODS={count}", "-o", str(compiled),
                    "-s", bench, str(ROOT / "rtl" / f"{bench}.sv"), str(netlist), *map(str, kit_verilog())],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    found = figures(result.stdout)
    assert "end of controller" in result.stdout
    assert found["failures"] == 0 and found.get(figure, 0) == 0, result.stdout
