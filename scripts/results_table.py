#!/usr/bin/env python3
"""Type the README's tables of results from the values.csv files that a whole sign-off run left,
as committed under results/ with the commit and date of that run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BEGIN, END = "<!-- results: typed by scripts/results_table.py -->", "<!-- end of results -->"


def column_benches(data):
    """Benches of a configuration that simulate the drawn column, as a deck or a command."""
    found = set()
    for bench in data.get("bench", []):
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            if "column.spice" in text or "linebuf.spice" in text:
                found.add(bench["name"])
        elif "column" in ([bench["cell"]] if isinstance(bench.get("cell"), str) else bench.get("cell", [])):
            found.add(bench["name"])
    return found


def source(row, netlists, extracted):
    """signoff's word for the netlist, and the extracted column where the row's bench holds it."""
    bench = row["figure"].split(".")[0]
    if bench in extracted and "extracted" not in netlists:
        return ", ".join(netlists) + " (column extracted)" if netlists else ""
    return ", ".join(netlists)


def rows_of(data):
    """Every [[spec]] row of a configuration and the files it includes, in order, with its origin."""
    rows = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += [dict(row, locked=True) for row in tomllib.loads((ROOT / include).read_text()).get("spec", [])]
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    return rows


def values_of(path):
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            missing = {"row", "where", "value", "netlist"} - set(record)
            if missing:
                raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
            if not record["value"]:
                continue
            corner = re.split(r"[\s,/]", record["where"], maxsplit=1)[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"]))
    return table


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts)


def figure(row, found):
    """The worst value at one corner, where a row picks among several (samples, at= points)."""
    if not found:
        return ""
    values = [value for value, _ in found]
    return f"{(min(values) if 'min' in row else max(values)):.4g}"


def table(rows, values, extracted):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        found = values.get(row["name"], {})
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = [figure(row, found.get(corner, [])) for corner in CORNERS]
        netlists = sorted({netlist for results in found.values() for _, netlist in results})
        if not any(cells):
            cells[0] = "not measured"
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source(row, netlists, extracted)} |")
    return lines


def main():
    run = dict(line.split(" = ", 1) for line in (ROOT / "results/run.txt").read_text().splitlines() if " = " in line)
    for key in ("commit", "date", "command"):
        if key not in run:
            sys.exit(f"results/run.txt: no {key}")
    text = [f"Figures from `{run['command']}` at commit {run['commit']} on {run['date']}, as committed in",
            "results/. The Netlist column gives signoff's word for each row's netlist, and adds",
            "\"column extracted\" where the row's testbench holds the drawn column, which signoff then",
            "simulates from its extraction while the other blocks stay schematic.", ""]
    for config, title in (("signoff/linebuf.toml", "linebuf"), ("signoff/column.toml", "column")):
        values_path = ROOT / f"results/{title}.values.csv"
        if not values_path.exists():
            sys.exit(f"{values_path.relative_to(ROOT)}: missing")
        data = tomllib.loads((ROOT / config).read_text())
        rows = rows_of(data)
        values = values_of(values_path)
        extracted = column_benches(data)
        locked = [row for row in rows if row["locked"]]
        own = [row for row in rows if not row["locked"]]
        if locked:
            text += [f"The specification's rows ({config}):", ""] + table(locked, values, extracted) + [""]
        if own:
            text += [f"The project's own rows ({config}):", ""] + table(own, values, extracted) + [""]

    readme = ROOT / "README.md"
    body = readme.read_text()
    if BEGIN not in body or END not in body:
        sys.exit("README.md has no results markers")
    head, rest = body.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(text) + END + tail)


if __name__ == "__main__":
    main()
