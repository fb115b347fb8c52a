"""Results table of the README from the values.csv files of signoff runs."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
# figures that the real-number model prints, from the model bench's transistor figures
MODEL_FIGURES = {"model.image_dbc", "model.skew_ps", "model.sfdr_dbc", "model.trim_code", "model.detector_offset_ps"}
BEGIN = "<!-- results table: made by tools/results_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += rows_of(name)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def badness(row, value):
    """How far a value lies on the wrong side of the row's limits; zero or less is met."""
    return max(row.get("min", float("-inf")) - value, value - row.get("max", float("inf")))


def read_values(path):
    """{row: [(where, value, netlist)]} from a signoff values.csv."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values.csv")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ValueError(f"{path}: unreadable value {record['value']!r}") from error
            found.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return found


def cell(row, entries):
    """Worst figure of one corner, or of the samples, with its sample where there are several."""
    if not entries:
        return "", set()
    where, value, netlist = max(entries, key=lambda entry: badness(row, entry[1]))
    text = f"{value:.4g}"
    if len(entries) > 1:
        sample = re.search(r"sample (\d+)", where)
        text += f" ({len(entries)} samples, worst {'sample ' + sample.group(1) if sample else where})"
    return text, {netlist}


def margin(row, entries):
    """Least distance of the figures from the row's nearer limit, negative where one misses it."""
    if not entries:
        return ""
    return f"{-max(badness(row, entry[1]) for entry in entries):.4g}"


def source(row, netlists):
    """The Netlist column: model for a figure of the real-number model, else the netlists that signoff gave."""
    if row.get("figure") in MODEL_FIGURES:
        return "model"
    return ", ".join(sorted(netlists))


def status(row, entries):
    if not entries:
        return "not measured"
    return "met" if all(badness(row, entry[1]) <= 0 for entry in entries) else "missed"


def table(pairs, run):
    """One line a row, for each configuration with the values.csv of its own run."""
    lines = [BEGIN, "",
             f"Figures from {run}.", "",
             "| Configuration | Row | Limit | Typical | Slow | Fast | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for config, values in pairs:
        found = read_values(values)
        label = Path(config).stem
        for row in rows_of(config):
            entries = found.get(row["name"], [])
            cells, netlists = [], set()
            for corner in CORNERS:
                text, kinds = cell(row, [e for e in entries if e[0].split()[0] == corner])
                cells.append(text)
                netlists |= kinds
            state = status(row, entries)
            if row.get("stretch"):
                state += " (stretch)"
            netlist = source(row, netlists) if entries else ""
            lines.append(f"| {label} | {row['name']} | {limit_text(row)} | {' | '.join(cells)} | "
                         f"{netlist} | {state} |")
    lines += ["", "Margin of each measured row: the least distance of its figures from the nearer limit, in the row's unit, "
              "negative where a figure misses it.", "",
              "| Configuration | Row | Typical | Slow | Fast |", "|---|---|---|---|---|"]
    for config, values in pairs:
        found = read_values(values)
        label = Path(config).stem
        for row in rows_of(config):
            entries = found.get(row["name"], [])
            if entries:
                cells = [margin(row, [e for e in entries if e[0].split()[0] == corner]) for corner in CORNERS]
                lines.append(f"| {label} | {row['name']} | {' | '.join(cells)} |")
    return "\n".join(lines + ["", END])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a signoff configuration and the spec/values.csv of its run, in table order")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--readme", help="replace the table between the markers of this file")
    options = parser.parse_args(argv)
    text = table(options.pair, options.run)
    if not options.readme:
        print(text)
        return 0
    readme = Path(options.readme)
    content = readme.read_text()
    if BEGIN not in content or END not in content:
        sys.exit(f"{readme}: no results table markers")
    head, rest = content.split(BEGIN, 1)
    readme.write_text(head + text + rest.split(END, 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
