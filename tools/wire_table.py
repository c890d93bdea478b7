"""Margin lost to doubled wire loads"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

SLOW = "ss"
DOUBLED = "ss_wire2x"


def spec_rows(config, root="."):
    """[[spec]] rows of a configuration and the files it includes, in order; included paths count from root."""
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += spec_rows(Path(root) / other, root)
    return rows + data.get("spec", [])


def read_values(path):
    """{row: {corner: [values]}} from sign-off's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} lacks the columns row, where and value")
        for line in reader:
            if not line["where"]:
                raise ValueError(f"{path}: row {line['row']} has a value with no conditions")
            corner = line["where"].split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    return values


def margin(row, value):
    """Distance of a value inside its row's limits; negative outside."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise ValueError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, values):
    """The value with the least margin."""
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(rows, values):
    """Markdown lines of every row with figures at both corners, and the rows with figures at only one of them."""
    lines = ["| Row | Limit | ss | Margin at ss | ss_wire2x | Margin at ss_wire2x | Margin lost |",
             "|---|---|---|---|---|---|---|"]
    lacking = []
    for row in rows:
        found = values.get(row["name"], {})
        if SLOW not in found or DOUBLED not in found:
            if SLOW in found or DOUBLED in found:
                lacking.append(row["name"])
            continue
        slow, doubled = worst(row, found[SLOW]), worst(row, found[DOUBLED])
        kept, left = margin(row, slow), margin(row, doubled)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {slow:.4g} | {kept:.4g} | {doubled:.4g} | {left:.4g} | {kept - left:.4g} |")
    return lines, lacking


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv that signoff run wrote")
    parser.add_argument("--config", default="signoff/pll.toml")
    arguments = parser.parse_args()
    print(f"wire_table: reading {arguments.values} against the rows of {arguments.config}", file=sys.stderr)
    lines, lacking = table(spec_rows(arguments.config), read_values(arguments.values))
    print("\n".join(lines))
    if lacking:
        print(f"\nNo figure at {SLOW} or {DOUBLED}: {', '.join(lacking)}.")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"wire_table: {error}", file=sys.stderr)
        sys.exit(1)
