"""Write doc/datasheet.md and the README's results table from the last whole run.

Usage: python3 doc/datasheet.py [RUN_FOLDER], by default build/signoff/anise.

Reads build/signoff/anise/ as `signoff run signoff/anise.toml` left it:
spec/values.csv (every row's value at every corner and sample), spec/table.md
(the worst of each row) and each bench's post.log at each corner (every
figure that a bench prints). The LNA and mixer are extracted in that run and the
bias cell and IF buffer are schematic netlists, which signoff labels "schematic";
the script stops if a row says otherwise or if a file is missing.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build/signoff/anise"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_rbcs", "ff_hot_rbcs"]
BEGIN = "<!-- results: written by doc/datasheet.py from the last whole signoff run -->"
END = "<!-- end of results -->"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def fail(message):
    sys.exit(f"datasheet: {message}")


def rows():
    """Specification rows in the order of the configuration, with their limits."""
    config = tomllib.loads((ROOT / "signoff/anise.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/anise.limits.toml").read_text())
    found = []
    for spec in limits["spec"] + config["spec"]:
        if "min" in spec and "max" in spec:
            limit = f"{spec['min']:g} to {spec['max']:g}"
        elif "min" in spec:
            limit = f"at least {spec['min']:g}"
        elif "max" in spec:
            limit = f"at most {spec['max']:g}"
        else:
            fail(f"row {spec['name']} has no bound")
        found.append((spec["name"], limit, spec.get("unit", "")))
    return found


def values():
    path = RUN / "spec/values.csv"
    if not path.is_file():
        fail(f"{path} is missing: run `signoff run signoff/anise.toml` first")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record["netlist"] != "schematic":
                fail(f"{record['row']} at {record['where']} is from {record['netlist']}, not the schematic")
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return table


def worst_table(specs):
    """The run's own table of worst figures, row name to (worst, where, status)."""
    path = RUN / "spec/table.md"
    if not path.is_file():
        fail(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")][2:]
    names = [name for name, _, _ in specs]
    if len(lines) != len(names):
        fail(f"{path} has {len(lines)} rows, the configuration {len(names)}")
    worst = {}
    for name, line in zip(names, lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        worst[name] = (cells[2], cells[4], cells[7])
    return worst


def printed(bench, corner):
    path = RUN / f"spec/{bench}/{corner}/post.log"
    if not path.is_file():
        fail(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        fail(f"{path} holds no figure")
    return figures


def results_table(specs, worst):
    lines = ["| row | limit | worst | where | status |", "| --- | --- | --- | --- | --- |"]
    for name, limit, unit in specs:
        value, where, status = worst[name]
        value = f"{value} {unit}".strip() if value else "not measured"
        lines.append(f"| {name} | {limit} {unit}".rstrip() + f" | {value} | {where or '-'} | {status} |")
    return "\n".join(lines)


def corner_table(specs, table):
    lines = ["| row | unit | " + " | ".join(CORNERS) + " |", "| --- | --- |" + " --- |" * len(CORNERS)]
    for name, _, unit in specs:
        entries = table.get(name, [])
        cells = []
        for corner in CORNERS:
            found = [value for where, value in entries if where == corner or where.startswith(corner + " sample")]
            if not found:
                cells.append("-")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def bench_tables():
    parts = []
    for bench in ["chain", "sparam", "noise", "headroom", "plateau", "startup"]:
        figures = {corner: printed(bench, corner) for corner in CORNERS}
        names = list(figures["tt"])
        lines = [f"### {bench}", "", "| figure | " + " | ".join(CORNERS) + " |",
                 "| --- |" + " --- |" * len(CORNERS)]
        for name in names:
            lines.append(f"| {name} | " + " | ".join(
                f"{figures[corner][name]:.4g}" if name in figures[corner] else "-" for corner in CORNERS) + " |")
        parts.append("\n".join(lines))
    return "\n\n".join(parts)


def main():
    specs = rows()
    table = values()
    summary = results_table(specs, worst_table(specs))

    readme = ROOT / "README.md"
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        fail("README.md needs one pair of results markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(f"{head}{BEGIN}\n{summary}\n{END}{tail}")

    sheet = f"""# anise-downmix datasheet

Written by doc/datasheet.py from the last whole run of `signoff run signoff/anise.toml`
(build/signoff/anise). The LNA and mixer cores are drawn and extracted with capacitance only;
the bias cell and IF buffer are schematic netlists (junction areas from the kit's models,
estimated wire loads); coils have Q = 10. No figure is from the model, which is not built yet.
Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V,
-40 C), and the crossings ss_hot_rbcs and ff_hot_rbcs (slow or fast transistors with bcs
passives, 1.08 V, 125 C). supply_rejection has 8 mismatch samples at each of its four corners,
the rows named *_mismatch 8 samples at each of theirs.

## Rows at every corner

{corner_table(specs, table)}

## Figures that the benches print

Each bench's post script prints more than its rows; these are the values at each corner.
The psrr bench's per-sample figures are in its run folders.

{bench_tables()}

## Plateau of the RF device

![gm of the degenerated RF device against Vgs at four corners, vb_rf marked](plateau.png)

doc/plateau.png is drawn by doc/plots.py (`make plots`) from fresh plateau runs of the schematic.

## Layout

The drawn LNA and mixer cores, their matching, strap currents and extracted capacitance are in
doc/layout.md.
"""
    (ROOT / "doc/datasheet.md").write_text(sheet)


if __name__ == "__main__":
    main()
