#!/usr/bin/env python3
"""Write the results table of a sign-off run into doc/datasheet.md, between its two markers."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/tislew.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results table: scripts/datasheet_table.py writes below -->"
END = "<!-- end of the results table -->"
COMMAND_VIEWS = {"model": "model against extracted", "logic": "RTL in Icarus", "flow": "routed gates"}


class TableError(ValueError):
    """A missing or garbled input."""


def spec_rows(config):
    """[(name, about, bench)] of every [[spec]] in the configuration and its includes."""
    rows, pending = [], [Path(config)]
    while pending:
        path = pending.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        includes = data.get("include", [])
        pending += [ROOT / p for p in ([includes] if isinstance(includes, str) else includes)]
        for spec in data.get("spec", []):
            rows.append((spec["name"], spec.get("about", spec["name"]), spec["figure"].split(".")[0]))
    return rows


def read_table(path):
    """[{column: text}] of signoff's spec/table.md."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error}") from error
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    split = lambda line: [cell.strip().replace("\\|", "|") for cell in line.strip("|").split(" | ")]
    header = split(lines[0])
    for column in ("Row", "Limit", "Unit", "Status"):
        if column not in header:
            raise TableError(f"{path}: no column {column}")
    rows = []
    for line in lines[2:]:
        cells = split(line)
        if len(cells) != len(header):
            raise TableError(f"{path}: {line[:60]}...: {len(cells)} cells, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """{row name: {corner: [values]}} of signoff's spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as f:
            for record in csv.DictReader(f):
                corner = record["where"].split()[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    except (OSError, KeyError, ValueError, AttributeError) as error:
        raise TableError(f"{path}: {error}") from error
    return values


def worst(values, limit):
    """The worst of one corner's values against the limit: least for 'at least', else greatest."""
    pick = min if limit.startswith("at least") else max
    text = f"{pick(values):.4g}"
    return f"{text} ({len(values)})" if len(values) > 1 else text


def view(run, bench, corner):
    if bench in COMMAND_VIEWS:
        return COMMAND_VIEWS[bench]
    folders = sorted((Path(run) / "spec" / bench).glob(f"{corner}*/cells.spice"))
    if not folders:
        return ""
    return "extracted core" if "tislew_core, extracted by Magic" in folders[0].read_text(errors="replace") else "schematic"


def build(run, commit, config=CONFIG):
    table = read_table(Path(run) / "spec/table.md")
    values = read_values(Path(run) / "spec/values.csv")
    by_about = {about: (name, bench) for name, about, bench in spec_rows(config)}
    lines = [f"From the sign-off run of commit {commit} (its spec/table.md and spec/values.csv). A corner "
             "with more than one run (mismatch samples, or the cases a row lists) gives its worst, with "
             "the count in brackets.",
             "",
             "| row | limit | unit | tt | ss_cold | ff_hot | view | status |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in table:
        if row["Row"] not in by_about:
            raise TableError(f"table.md row {row['Row'][:60]!r} is no row of {config}")
        name, bench = by_about[row["Row"]]
        figures = values.get(name, {})
        cells = [worst(figures[c], row["Limit"]) if c in figures else "" for c in CORNERS]
        seen = next((view(run, bench, c) for c in CORNERS if c in figures), "")
        status = row["Status"].replace(" on the schematic", "")
        lines.append(f"| {name} | {row['Limit']} | {row['Unit']} | {' | '.join(cells)} | {seen} | {status} |")
    return "\n".join(lines)


def insert(document, table):
    """The document with the text between its markers replaced by the table."""
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise TableError("the datasheet must hold each marker line exactly once")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{table}\n{END}{tail}"


def main(argv):
    if len(argv) != 4:
        print("usage: datasheet_table.py SIGNOFF_RUN COMMIT DATASHEET.md", file=sys.stderr)
        return 2
    try:
        document = Path(argv[3]).read_text()
        text = insert(document, build(argv[1], argv[2]))
    except (OSError, TableError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    print(f"datasheet_table: {argv[1]} (commit {argv[2]}) -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
