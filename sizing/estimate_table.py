"""Table of the estimate: every row of the estimate's benches, with its limit,
the re-tune's pass line, and the worst value on the schematic and on the
estimate, from the values.csv of two signoff sim runs."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sha.toml"

# pass lines of the re-tune, tighter than the limits because layout adds wiring that the estimate guesses
PASS_LINES = {
    "settling": {"max": 14},
    "settling_hold_step": {"max": 14},
    "pm": {"min": 63},
    "pm_sample": {"min": 63},
    "pm_boost_n": {"min": 50},
    "pm_boost_p": {"min": 50},
    "pm_boost_n_bandwidth": {"min": 1.05},
    "pm_boost_p_bandwidth": {"min": 1.05},
    "pm_boost_n_pole": {"max": 0.9},
    "pm_boost_p_pole": {"max": 0.9},
    "current": {"max": 2.85},
}


class TableError(Exception):
    pass


def rows(config=CONFIG):
    """{row: {min, max, unit, bench}} of every [[spec]] in the configuration and the files it includes."""
    found = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            bounds = {key: spec[key] for key in ("min", "max") if key in spec}
            found[spec["name"]] = {**bounds, "unit": spec.get("unit", ""), "bench": spec["figure"].split(".")[0],
                                   "samples": spec.get("samples", 0)}
    return found


def values(path):
    """{row: [(where, value)]} from a signoff values.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values.csv (columns {reader.fieldnames})")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: garbled value for {record['row']}: {record['value']!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {record['row']} is not finite at {record['where']}")
                found.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return found


def margin(value, bounds):
    """Distance inside the nearer bound; negative when outside."""
    distances = []
    if "min" in bounds:
        distances.append(value - bounds["min"])
    if "max" in bounds:
        distances.append(bounds["max"] - value)
    if not distances:
        raise TableError("a row with neither min nor max")
    return min(distances)


def worst(entries, bounds):
    """(where, value) with the least margin against bounds."""
    if not entries:
        raise TableError("no values")
    return min(entries, key=lambda entry: margin(entry[1], bounds))


def bound_text(bounds, unit):
    parts = []
    if "min" in bounds:
        parts.append(f">= {bounds['min']:g}")
    if "max" in bounds:
        parts.append(f"<= {bounds['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def table(schematic, estimate, specification, benches, unsampled=()):
    """Markdown lines and the rows that miss their pass line on the estimate.  Rows with mismatch samples
    of a bench in unsampled are left out, because that bench ran without samples."""
    lines = ["| Row | Limit | Pass line | Schematic | Estimate | Estimate at |",
             "|---|---|---|---|---|---|"]
    misses = []
    for name, spec in specification.items():
        if spec["bench"] not in benches or (spec["bench"] in unsampled and spec.get("samples")):
            continue
        limit = {key: spec[key] for key in ("min", "max") if key in spec}
        line = PASS_LINES.get(name, limit)
        cells = []
        for source in (schematic, estimate):
            if name not in source:
                raise TableError(f"row {name} has no value in one of the runs")
            cells.append(worst(source[name], line))
        if margin(cells[1][1], line) < 0:
            misses.append(name)
        pass_text = bound_text(line, spec["unit"]) if name in PASS_LINES else "the limit"
        lines.append(f"| {name} | {bound_text(limit, spec['unit'])} | {pass_text} | {cells[0][1]:.4g} | "
                     f"{cells[1][1]:.4g} | {cells[1][0]} |")
    return lines, misses


def combined(paths):
    found = {}
    for path in paths:
        for row, entries in values(path).items():
            found.setdefault(row, []).extend(entries)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", nargs="+", required=True, help="values.csv of the runs on the schematic")
    parser.add_argument("--estimate", nargs="+", required=True, help="values.csv of the runs on the estimate")
    parser.add_argument("--benches", nargs="+", required=True, help="benches whose rows the table holds")
    parser.add_argument("--unsampled", nargs="*", default=[], help="benches run without mismatch samples")
    parser.add_argument("--title", default="", help="a line above the table naming the run")
    arguments = parser.parse_args(argv)
    try:
        lines, misses = table(combined(arguments.schematic), combined(arguments.estimate), rows(),
                              set(arguments.benches), set(arguments.unsampled))
    except TableError as error:
        print(f"estimate_table: {error}", file=sys.stderr)
        return 2
    if arguments.title:
        print(arguments.title)
        print()
    print("\n".join(lines))
    print()
    print("below the pass line on the estimate: " + (" ".join(misses) if misses else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
