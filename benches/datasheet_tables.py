"""Datasheet result tables from a signoff run's values table."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import crossing_table
from crossing_table import holds, margin

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
MODES = {"speed=1": "fast", "speed=0": "slow"}

# Netlist behind each bench's figures
SOURCES = {
    "settle_fast": "extracted",
    "settle_slow": "extracted",
    "opamp_gain": "extracted",
    "loop_pm": "extracted",
    "reset_pm": "extracted",
    "offset": "extracted",
    "opamp_op": "extracted",
    "overload_fast": "extracted",
    "overload_slow": "extracted",
    "mode_change": "extracted",
    "power_up": "extracted",
    "clocks": "schematic",
    "switch_ron": "schematic",
    "noise": "model",
    "model": "model",
    "ctrl_sim": "RTL",
    "ctrl_flow": "routed",
}

WHERE = re.compile(r"^(?P<corner>[a-z_0-9]+?)(?: (?P<mode>speed=[01]))?(?: sample \d+)?$")


def rows_of(*configs):
    """Every [[spec]] row of the configurations and their includes, in order."""
    rows = {}
    for config in configs:
        data = tomllib.loads((ROOT / config).read_text())
        if "include" in data:
            rows.update(rows_of(data["include"]))
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """{(row, corner, mode): [values]} from a values.csv, failing on anything unreadable."""
    found = {}
    for name, entries in crossing_table.read_values(path).items():
        for where, value in entries:
            if where.startswith(CORNERS) and ", sigma of" in where:
                corner, mode = where.split(",")[0], ""
            else:
                match = WHERE.match(where)
                if match is None:
                    raise SystemExit(f"{path}: row {name} has an unreadable place {where!r}")
                corner, mode = match["corner"], MODES.get(match["mode"] or "", "")
            found.setdefault((name, corner, mode), []).append(value)
    return found


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "reported"


def worst(values, row):
    """The value nearest to, or furthest past, the row's limits; the largest magnitude for a reported row."""
    if "min" in row or "max" in row:
        return min(values, key=lambda value: margin(value, row))
    return max(values, key=abs)


def cell(values, row):
    if not values:
        return ""
    value = worst(values, row)
    text = f"{value:.4g}"
    return text if holds(value, row) else f"**{text}** (missed)"


def table(rows, values, pending):
    """reStructuredText list-table, one line per row and mode."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Unit", "     - Limit", "     - Mode"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Netlist"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        modes = sorted({mode for (key, _, mode) in values if key == name}, reverse=True) or [""]
        for mode in modes:
            cells = [cell(values.get((name, corner, mode), []), row) for corner in CORNERS]
            if not any(cells):
                cells = ["not run"] + [""] * (len(CORNERS) - 1)
            title = name + (" (stretch)" if row.get("stretch") else "")
            if name in pending:
                title += " (pending)"
            lines += [f"   * - {title}", f"     - {row.get('unit', '')}", f"     - {limit_text(row)}",
                      f"     - {mode}"]
            lines += [f"     - {text}" for text in cells]
            lines += [f"     - {SOURCES.get(bench, 'unknown')}"]
    return "\n".join(lines)


def pending_rows(path):
    """Row names that signoff/pending holds open for the configuration fresma."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.startswith("fresma:spec:"):
            names.add(key.split(":")[2])
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the output")
    parser.add_argument("--config", default="signoff/fresma.toml")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)

    print(f"Reading {args.values}", file=sys.stderr)
    rows = rows_of(args.config)
    values = read_values(args.values)
    unknown = sorted({name for (name, _, _) in values} - set(rows))
    if unknown:
        raise SystemExit(f"{args.values}: rows not in {args.config}: {', '.join(unknown)}")

    print(".. Generated by benches/datasheet_tables.py from a signoff run's spec/values.csv; do not edit.")
    print()
    print(f"The figures below come from {args.run}. Each cell is the worst figure at that corner, over the")
    print("mismatch samples where the row has them. A figure in bold misses its limit. The last column names")
    print("the netlist: extracted (the drawn op-amp from its extracted layout, the other blocks from their")
    print("schematics with estimated wire loads), schematic, model (the Python model or the noise estimate),")
    print("RTL (Icarus) or routed (the controller after OpenROAD).")
    print()
    print(table(rows, values, pending_rows(args.pending)))
    print(f"Wrote {len(rows)} rows", file=sys.stderr)


if __name__ == "__main__":
    main()
