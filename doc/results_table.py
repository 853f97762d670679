"""Results table of the datasheet, from the sign-off runs' values"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
BEGIN = "<!-- results table, written by doc/results_table.py -->"
END = "<!-- end of results table -->"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes"""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def worst(row, values):
    """Worst value of a row by its bound, with where it was taken"""
    if "max" in row:
        return max(values, key=lambda item: item[0])
    return min(values, key=lambda item: item[0])


def cell(value):
    return f"{value:.4g}"


def drawn_core(run, figure):
    """Whether the bench behind a row simulated the drawn sense core

    signoff's values.csv labels every row of the read path "schematic", even
    where the bench's netlist holds the sense core's extraction, so the
    netlists of the runs themselves decide.
    """
    bench = figure.split(".")[0]
    for cells in (Path(run) / "spec" / bench).glob("*/cells.spice"):
        with cells.open() as handle:
            head = [next(handle, "") for _ in range(5)]
        if any("sense_core, extracted by Magic" in line for line in head):
            return True
    return False


def table(configs, runs, run_name):
    print(f"results_table: rows from {', '.join(configs)}")
    values = {}
    sources = {}
    for config, run in zip(configs, runs):
        path = Path(run) / "spec" / "values.csv"
        with path.open() as handle:
            for record in csv.DictReader(handle):
                if record["value"] == "":
                    continue
                where = record["where"]
                corner = where.split()[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(
                    (float(record["value"]), where))
                sources.setdefault(record["row"], set()).add(record["netlist"])
        for row in rows_of(config):
            if "figure" in row and drawn_core(run, row["figure"]):
                sources[row["name"]] = {"layout (sense core)"}
        print(f"results_table: values from {path}")
    lines = [BEGIN, "",
             f"Figures of {run_name}. Each corner gives the worst run there, over every mismatch sample"
             " where the row has samples.", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in configs_rows(configs):
        name = row["name"]
        if "max" in row:
            limit = f"at most {row['max']:g} {row.get('unit', '')}".strip()
        elif "min" in row:
            limit = f"at least {row['min']:g} {row.get('unit', '')}".strip()
        else:
            limit = "reported"
        found = values.get(name, {})
        cells = []
        missed = False
        for corner in CORNERS:
            if corner not in found:
                cells.append("")
                continue
            value, where = worst(row, found[corner])
            text = cell(value)
            if where != corner:
                text += f" ({where.split(' ', 1)[1]})"
            if ("max" in row and value > row["max"]) or ("min" in row and value < row["min"]):
                missed = True
                text = f"**{text}**"
            cells.append(text)
        if not found:
            status = "no value"
        elif row.get("stretch"):
            status = "stretch, reported"
        elif "max" not in row and "min" not in row:
            status = "reported"
        else:
            status = "missed" if missed else "met"
        source = ", ".join(sorted(sources.get(name, [])))
        lines.append(f"| {row.get('about', name)} ({name}) | {limit} | " + " | ".join(cells)
                     + f" | {source} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def configs_rows(configs):
    rows = []
    for config in configs:
        rows += rows_of(config)
    return rows


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: results_table.py DOCUMENT RUN_NAME CONFIG:RUN_FOLDER ...")
    document = Path(sys.argv[1])
    run_name = sys.argv[2]
    configs, runs = [], []
    for pair in sys.argv[3:]:
        config, run = pair.split(":", 1)
        configs.append(config)
        runs.append(run)
    text = document.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"results_table: {document} has no results table markers")
    new = table(configs, runs, run_name)
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: new, text, flags=re.S)
    document.write_text(text)
    print(f"results_table: wrote the table into {document}")


if __name__ == "__main__":
    main()
