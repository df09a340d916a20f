# Netlist rules for the blocks

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PORTS = {
    "fresma_opamp": "VDD VSS INP INN OUT IBN IBO P1 P1B",
    "fresma_bias": "VDD VSS IBIAS FAST IBN IBO",
    "fresma_clkgen": "VDD VSS CLK P1 P1B P1E P1EB P2 P2B PS PSB",
    "fresma_tg": "A B EN ENB VDD VSS",
    "fresma_capnet": "L X F VSS",
    "fresma_network": "VDD VSS VIN VOUT VREF09 X P1 P1B P1E P1EB P2 P2B",
    "fresma_stage": "VDD VSS VIN VOUT VREF06 VREF09 IBN IBO P1 P1B P1E P1EB P2 P2B",
    "fresma_core": "VDD VSS CLK FAST IBIAS VIN VOUT VREF06 VREF09 PS PSB",
    "fresma_ctrl": "VDD VSS CLK RST_N SPEED FAST READY",
    "fresma": "VDD VSS CLK SPEED RST_N IBIAS VIN VOUT VREF06 VREF09 READY PS PSB",
}

LEVELS = ("fresma_network", "fresma_stage", "fresma_core", "fresma_ctrl", "fresma")

# Switch positions by the nets that they join, with the phase and its complement
SWITCHES = {
    frozenset(("X", "AZ")): ("S_az", "P1E", "P1EB"),
    frozenset(("X",)): ("S_az dummy", "P1EB", "P1E"),
    frozenset(("VREF09", "L")): ("S_ref", "P1", "P1B"),
    frozenset(("F", "VREF09")): ("S_fr", "P1", "P1B"),
    frozenset(("VIN", "L")): ("S_in", "P2", "P2B"),
    frozenset(("F", "VOUT")): ("S_fo", "P2", "P2B"),
}

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_(pr|sc_hd)__\w+", re.I)
WIRE_ESTIMATE_MAX_F = 50e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def lines_of(text):
    """Logical lines: continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def value_of(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnum])?\w*", text, re.I)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    number, suffix = float(match[1]), (match[2] or "").lower()
    return number * (1e6 if suffix == "meg" else SCALE.get(suffix, 1.0))


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def switch_position(words):
    """(position, phase, complement, planned phase, planned complement) of a switch, or None off the known positions."""
    positional = [word.upper() for word in words[1:] if "=" not in word]
    if len(positional) != 7 or positional[-1] != "FRESMA_TG":
        return None
    position = SWITCHES.get(frozenset(positional[:2]))
    return position and (position[0], positional[2], positional[3], position[1], position[2])


def phase_fault(where, words):
    found = switch_position(words)
    if found and found[1:3] != found[3:]:
        name, phase, complement, planned, planned_complement = found
        return f"{where}: {words[0]} is {name} on {phase}/{complement}, not {planned}/{planned_complement}"
    return None


def faults(text, own_cells):
    """Every broken rule in one netlist, as lines of text."""
    found = []
    own = {name.lower() for name in own_cells}
    for name, (_, body) in subcircuits(text).items():
        for line in body:
            words = line.split()
            element = words[0][0].lower()
            if element == "x":
                positional = [word for word in words[1:] if "=" not in word]
                model = positional[-1]
                given = parameters(words)
                if model.lower() in own and "m" in given:
                    found.append(f"{name}: {words[0]} puts m= on its own subcircuit {model}")
                elif fault := phase_fault(name, words):
                    found.append(fault)
                elif KIT_MOS.fullmatch(model):
                    missing = [key for key in ("ad", "as", "pd", "ps") if key not in given]
                    if missing:
                        found.append(f"{name}: {words[0]} has no {' '.join(missing)}")
                elif not KIT_DEVICE.fullmatch(model) and model.lower() not in own:
                    found.append(f"{name}: {words[0]} uses {model}, neither a kit device nor a block")
            elif element == "c":
                if value_of(words[3]) > WIRE_ESTIMATE_MAX_F:
                    found.append(f"{name}: {words[0]} is a plain capacitor of {words[3]}, more than a wire estimate")
            else:
                found.append(f"{name}: {words[0]} is an ideal element inside a block")
    return found


def bench_faults(text, own_cells):
    """Every broken rule in a testbench or its include, as lines of text."""
    found = []
    own = {name.lower() for name in own_cells}
    for line in lines_of(text):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1].lower() in own and "m" in parameters(words):
            found.append(f"{words[0]} puts m= on the block {positional[-1]}")
        elif fault := phase_fault("bench", words):
            found.append(fault)
    return found


def switch_positions(text, cell):
    """Names of the switch positions that a subcircuit holds."""
    found = (switch_position(line.split()) for line in subcircuits(text)[cell][1])
    return sorted({position[0] for position in found if position})


def bench_files():
    return sorted((ROOT / "benches").glob("*.spice")) + sorted((ROOT / "benches").glob("*.inc"))


def cell_files():
    return sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "spice" / "levels").glob("*.spice"))
