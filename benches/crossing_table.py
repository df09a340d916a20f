"""Crossing table from a signoff sim run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def rows_of(*configs):
    """Every [[spec]] row of the configurations and their includes, by name, the included rows first."""
    rows = {}
    for config in configs:
        data = tomllib.loads((ROOT / config).read_text())
        if "include" in data:
            rows.update(rows_of(data["include"]))
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_records(path):
    """[(row, where, value or None)] from a values.csv, failing on anything unreadable."""
    records = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SystemExit(f"{path}: not a values table (columns row, where, value)")
            for record in reader:
                if record["value"] == "":
                    records.append((record["row"], record["where"], None))
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise SystemExit(f"{path}: row {record['row']} at {record['where']} holds {record['value']!r}") from None
                records.append((record["row"], record["where"], value))
    except (OSError, UnicodeDecodeError) as error:
        raise SystemExit(f"{path}: cannot be read ({error})") from None
    return records


def values_of(records, source):
    """{row: [(where, value)]} from the records of one values.csv, failing where it holds no figure."""
    found = {}
    for name, where, value in records:
        if value is not None:
            found.setdefault(name, []).append((where, value))
    if not found:
        raise SystemExit(f"{source}: no figure at all")
    return found


def read_values(path):
    """{row: [(where, value)]} from a values.csv, failing on anything unreadable."""
    return values_of(read_records(path), path)


def corner_of(where):
    """The corner of a values.csv place, such as fs_1v7_hot from "fs_1v7_hot sample 3"."""
    return where.split()[0]


def figures(records, name, corner, source):
    """Every value of one row at one corner, failing where a run printed none."""
    found = []
    for row, where, value in records:
        if row != name or corner_of(where) != corner:
            continue
        if value is None:
            raise SystemExit(f"{source}: {name} printed no figure at {where}")
        found.append((where, value))
    if not found:
        raise SystemExit(f"{source}: no {name} at {corner}")
    return found


def worst_crossing(records, name="settle_fast", source="values.csv"):
    """(corner, value) of the crossing with the largest figure, never a locked corner."""
    crossing = [(where, value) for row, where, value in records if row == name and corner_of(where) not in LOCKED]
    if not crossing:
        raise SystemExit(f"{source}: {name} was not run at any crossing")
    for where, value in crossing:
        if value is None:
            raise SystemExit(f"{source}: {name} printed no figure at {where}, so the worst crossing is unknown")
    where, value = max(crossing, key=lambda entry: entry[1])
    return corner_of(where), value


def margin(value, row):
    """Distance of a value inside the row's nearer limit, negative outside it."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(entries, row):
    """The entry nearest to, or furthest past, either of the row's limits."""
    return min(entries, key=lambda entry: margin(entry[1], row))


def holds(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "reported"


def table(values, rows):
    lines = []
    for name, row in rows.items():
        if row.get("corners") or row.get("stretch") or not ("min" in row or "max" in row):
            continue
        entries = values.get(name, [])
        locked = [entry for entry in entries if entry[0].split()[0] in LOCKED]
        crossing = [entry for entry in entries if entry[0].split()[0] not in LOCKED]
        cells = [name, limit_text(row) + (f" {row['unit']}" if row.get("unit") else "")]
        for group in (locked, crossing):
            if group:
                where, value = worst(group, row)
                cells.append(f"{value:.4g} ({where})")
            else:
                cells.append("not run")
        misses = [entry for entry in crossing if not holds(entry[1], row)]
        if not crossing:
            cells.append("not run")
        else:
            cells.append(", ".join(f"{where} {value:.4g}" for where, value in misses) if misses else "none")
        lines.append(cells)
    return lines


def mismatch_lines(records, corner, row, samples, source):
    """Worst, spread and verdict of the mismatch samples at one crossing."""
    found = figures(records, "settle_fast_mismatch", corner, source)
    drawn = {where for where, _ in found}
    if len(found) != samples or len(drawn) != samples:
        raise SystemExit(f"{source}: {len(found)} samples of settle_fast_mismatch at {corner}, not {samples}")
    values = [value for _, value in found]
    misses = [value for value in values if not holds(value, row)]
    verdict = "yes" if not misses else f"no, {len(misses)} of {samples} miss"
    return [[corner, str(samples), f"{max(values):.4g}", f"{min(values):.4g}", f"{max(values) - min(values):.3g}", verdict]]


def wiring_lines(runs, corners):
    """settle_ns at each wiring scale and its change from the unscaled wiring, a line a corner."""
    if 1.0 not in runs:
        raise SystemExit("the wiring runs need scale 1.0 to measure the change against")
    scales = sorted(runs)
    lines = []
    for corner in corners:
        settle = {}
        for scale in scales:
            records, source = runs[scale]
            found = figures(records, "settle_fast", corner, source)
            if len(found) != 1:
                raise SystemExit(f"{source}: {len(found)} figures of settle_fast at {corner}, not one")
            settle[scale] = found[0][1]
        cells = [corner] + [f"{settle[scale]:.2f}" for scale in scales]
        cells += [f"{settle[scale] - settle[1.0]:+.2f} ({100 * (settle[scale] / settle[1.0] - 1):+.1f}%)" for scale in scales if scale != 1.0]
        lines.append(cells)
    return lines


def list_table(headings, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="spec/values.csv of signoff sim runs on benches/crossings.toml")
    parser.add_argument("--run", default="", help="words that name the run, for the page")
    parser.add_argument("--worst-crossing", action="store_true", help="print only the crossing where settle_fast is slowest")
    parser.add_argument("--mismatch", help="values.csv of settle_fast with mismatch samples at that crossing")
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples expected")
    parser.add_argument("--wiring", nargs=2, action="append", default=[], metavar=("SCALE", "VALUES"),
                        help="values.csv of settle_fast on benches/wiring_scaled.toml at one scale")
    arguments = parser.parse_args()

    # Find the slowest crossing
    read = {}
    for path in arguments.values:
        print(f"reading {path}", file=sys.stderr)
        read[path] = read_records(path)
    records = [record for found in read.values() for record in found]
    worst_corner, worst_settle = worst_crossing(records, source=" and ".join(arguments.values))
    print(f"settle_fast is slowest at {worst_corner} among the crossings ({worst_settle:.4g} ns)", file=sys.stderr)
    if arguments.worst_crossing:
        print(worst_corner)
        return

    rows = rows_of("signoff/fresma.toml")
    values = {}
    for path, found in read.items():
        for name, entries in values_of(found, path).items():
            values.setdefault(name, []).extend(entries)
    lines = table(values, rows)

    # Read the mismatch and wiring runs
    mismatch = None
    if arguments.mismatch:
        print(f"reading {arguments.mismatch}", file=sys.stderr)
        mismatch = mismatch_lines(read_records(arguments.mismatch), worst_corner, rows["settle_fast_mismatch"],
                                  arguments.samples, arguments.mismatch)
    runs = {}
    for scale, path in arguments.wiring:
        print(f"reading {path}", file=sys.stderr)
        runs[float(scale)] = (read_records(path), path)
    wiring = wiring_lines(runs, ("ss_hot", worst_corner)) if runs else None

    # Write the page
    headings = ["Row", "Limit", "Worst of the five corners", "Worst of the crossings", "Crossings that miss"]
    page = [".. Generated by benches/crossing_table.py from signoff sim runs; do not edit.", "",
            "Crossing corners", "================", "",
            f"This table comes from {arguments.run or 'the run named below'}. Each row gives its worst figure over the five sign-off corners and over the crossings of benches/crossings.toml, and lists every crossing where it misses. Rows that apply at tt alone are left out.",
            ""]
    page += list_table(headings, lines)
    if mismatch is not None:
        limit = rows["settle_fast_mismatch"]["max"]
        page += ["", "Mismatch at the slowest crossing", "--------------------------------", "",
                 f"Fast settling is slowest at {worst_corner} among the crossings ({worst_settle:.4g} ns without mismatch). "
                 f"In the same run, settle_fast was repeated there with {arguments.samples} mismatch samples (--samples {arguments.samples} --corner {worst_corner}), "
                 f"and every sample must settle within {limit:g} ns.", ""]
        page += list_table(["Crossing", "Samples", "Slowest (ns)", "Fastest (ns)", "Spread (ns)", f"Every sample within {limit:g} ns"], mismatch)
    if wiring is not None:
        scales = sorted(runs)
        page += ["", "Wiring capacitance", "------------------", "",
                 f"In the same run, settle_fast was repeated at ss_hot and at {worst_corner} with every wiring capacitor of the extracted op-amp scaled (benches/wiring_scaled.toml). "
                 "The MIM capacitors keep their drawn size. Each change is measured from the run at a scale of 1.0, which simulates the same netlist as Magic's.", ""]
        headings = ["Corner"] + [f"settle_ns at {scale:.1f} (ns)" for scale in scales] + [f"Change at {scale:.1f} (ns)" for scale in scales if scale != 1.0]
        page += list_table(headings, wiring)
    print("\n".join(page))
    print(f"{len(lines)} rows tabulated", file=sys.stderr)


if __name__ == "__main__":
    main()
