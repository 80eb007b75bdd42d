#!/usr/bin/env python3
"""Write doc/crossings_figures.rst from the runs of make crossings"""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = (("Whole macro", "macro"), ("Drawn core alone", "core"))
CORNERS = ("ss_cold_high", "ff_hot_low", "sf_hot_low", "sf_cold_high", "fs_hot_low", "fs_cold_high", "ss_hot_bcs", "ff_cold_wcs")
VERDICT = re.compile(r"^row (\w+), (.*)$")
BENCH_LINE = re.compile(r"^(\w+) (" + "|".join(CORNERS) + r")\b.*: .*=")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?);")


def read_values(path):
    """Each row's figures as {(row, condition): {corner: value}}, with the unit and netlist of each row."""
    figures, units = {}, {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            missing = [key for key in ("row", "where", "value", "netlist") if record.get(key) in (None, "")]
            if record.get("unit") is None:
                missing.append("unit")
            if missing:
                raise ValueError(f"{path}: a record lacks {', '.join(missing)}: {record}")
            corner, _, condition = record["where"].partition(" ")
            if corner not in CORNERS:
                raise ValueError(f"{path}: {record['where']} is not at a crossing")
            figures.setdefault((record["row"], condition), {})[corner] = record["value"]
            units[record["row"]] = (record["unit"], record["netlist"])
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures, units


def read_log(path):
    """The verdict of each row, every figure line of the benches and the netlists, as the run printed them."""
    verdicts, figures, netlists = {}, [], None
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        found = VERDICT.match(line)
        if found:
            verdicts[found.group(1)] = found.group(2)
        elif BENCH_LINE.match(line):
            figures.append(line)
        elif NETLISTS.match(line):
            netlists = NETLISTS.match(line).group(1)
    if not verdicts or not figures or netlists is None:
        raise ValueError(f"{path}: no row verdicts, bench figures or netlist line")
    return verdicts, figures, netlists


def table(figures, units):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for (row, condition), values in sorted(figures.items()):
        name = f"{row} ({condition})" if condition else row
        lines += [f"   * - {name}", f"     - {units[row][0]}"]
        lines += [f"     - {values.get(corner, 'not run')}" for corner in CORNERS]
    return lines


def main():
    out = ["..", "   Written by crossings/report.py from the runs of make crossings; do not edit.", ""]
    for title, run in RUNS:
        folder = ROOT / "build" / "crossings"
        print(f"reading the {run} run")
        figures, units = read_values(folder / run / "spec" / "values.csv")
        verdicts, lines, netlists = read_log(folder / f"{run}.log")
        out += [title, "-" * len(title), "", f"Netlists, as the run put it: {netlists}.", ""]
        out += table(figures, units) + [""]
        out += ["Verdicts as the run printed them:", ""]
        out += [f"- ``{row}``: {verdict}" for row, verdict in sorted(verdicts.items())] + [""]
        out += ["Every figure as the benches printed it::", ""]
        out += [f"   {line}" for line in lines] + [""]
    target = ROOT / "doc" / "crossings_figures.rst"
    target.write_text("\n".join(out))
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"report: error: {error}")
