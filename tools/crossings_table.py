"""Rows at the crossing corners"""

import argparse
import sys

from wire_table import limit_text, margin, read_values, spec_rows, worst

CROSSINGS = ["ss_cold", "ff_hot_low", "ss_passive_low", "ff_passive_high"]


def table(rows, values, corners=CROSSINGS):
    """Markdown lines of every row with a figure at a crossing corner, and the rows that miss somewhere."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    missed = []
    for row in rows:
        found = values.get(row["name"], {})
        if not any(corner in found for corner in corners):
            continue
        cells = []
        for corner in corners:
            if corner not in found:
                cells.append("not run")
                continue
            value = worst(row, found[corner])
            if margin(row, value) < 0:
                missed.append(f"{row['name']} at {corner}")
                cells.append(f"{value:.4g} (missed)")
            else:
                cells.append(f"{value:.4g}")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + " |")
    if len(lines) == 2:
        raise ValueError("no row has a figure at a crossing corner")
    return lines, missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv that signoff sim wrote for the crossing corners")
    parser.add_argument("--config", default="signoff/crossings.toml")
    arguments = parser.parse_args()
    print(f"crossings_table: reading {arguments.values} against the rows of {arguments.config}", file=sys.stderr)
    lines, missed = table(spec_rows(arguments.config), read_values(arguments.values))
    print("\n".join(lines))
    print("\nMissed: " + (", ".join(missed) if missed else "none") + ".")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
