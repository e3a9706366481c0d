"""Write the generated tables of doc/datasheet.md and the README's results table.

Usage: python3 scripts/datasheet.py [RUN_FOLDER [TWOTONE_FOLDER]], by default
build/signoff/anise and the folder that `make twotone` leaves.

Reads spec/values.csv and spec/table.md as `signoff run signoff/anise.toml`
left them, the model bench's log at each corner, and the two-tone record. The
LNA and mixer are extracted in that run and the bias cell and IF buffer are
schematic netlists, which signoff labels "schematic"; the script stops if a row
says otherwise or if a file is missing.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anise.errors import MeasurementError  # noqa: E402
from anise.report import CORNERS, read_figures, run_folders, twotone_records  # noqa: E402

RUN, RECORDS = run_folders(sys.argv[1:], ROOT)

# the specification's rows in the datasheet, with what each is and where it comes from
CHARACTERISTICS = [
    ("conv_gain", "conversion gain", "extracted core"),
    ("s11", "S11, 2.25 to 2.65 GHz", "extracted core"),
    ("nf_lna", "LNA noise figure at 2.45 GHz", "extracted core"),
    ("nf_dsb", "chain DSB noise figure (estimate)", "estimate"),
    ("iip3", "IIP3, tones at 2.460 and 2.461 GHz", "model"),
    ("model_agreement", "model against transistors, gain", "model and extracted core"),
    ("supply_rejection", "rejection of 20 mV supply ripple at 10 MHz", "extracted core"),
    ("power", "supply power", "extracted core"),
    ("startup_current", "supply current after start-up", "extracted core"),
    ("startup_time", "start-up time", "extracted core"),
]

MARKERS = {
    "results": ("<!-- results: written by scripts/datasheet.py from the last whole signoff run -->",
                "<!-- end of results -->"),
    "characteristics": ("<!-- characteristics: written by scripts/datasheet.py from the last whole signoff run -->",
                        "<!-- end of characteristics -->"),
    "intercepts": ("<!-- intercepts: written by scripts/datasheet.py from the last whole signoff run "
                   "and the two-tone record -->", "<!-- end of intercepts -->"),
}


def fail(message):
    sys.exit(f"datasheet: {message}")


def rows():
    """Specification rows in the order of the configuration, with their limits and units."""
    config = tomllib.loads((ROOT / "signoff/anise.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/anise.limits.toml").read_text())
    found = {}
    for spec in limits["spec"] + config["spec"]:
        if "min" in spec and "max" in spec:
            limit = f"{spec['min']:g} to {spec['max']:g}"
        elif "min" in spec:
            limit = f"at least {spec['min']:g}"
        elif "max" in spec:
            limit = f"at most {spec['max']:g}"
        else:
            fail(f"row {spec['name']} has no bound")
        found[spec["name"]] = (limit, spec.get("unit", ""), spec.get("stretch", False))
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
    if len(lines) != len(specs):
        fail(f"{path} has {len(lines)} rows, the configuration {len(specs)}")
    worst = {}
    for name, line in zip(specs, lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        worst[name] = (cells[2], cells[4], cells[7])
    return worst


def results_table(specs, worst):
    lines = ["| row | limit | worst | where | status |", "| --- | --- | --- | --- | --- |"]
    for name, (limit, unit, _) in specs.items():
        value, where, status = worst[name]
        value = f"{value} {unit}".strip() if value else "not measured"
        lines.append(f"| {name} | {limit} {unit}".rstrip() + f" | {value} | {where or '-'} | {status} |")
    return "\n".join(lines)


def characteristics(specs, table):
    lines = ["| parameter | row | min | typ | max | unit | limit | from | run |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, words, source in CHARACTERISTICS:
        limit, unit, stretch = specs[name]
        entries = table.get(name)
        if not entries:
            fail(f"row {name} has no value in {RUN / 'spec/values.csv'}")
        every = [value for _, value in entries]
        typical = [value for where, value in entries if where == "tt" or where.startswith("tt sample")]
        typ = f"{typical[0]:.4g}" if len(typical) == 1 else "-"
        if len(every) == len(typical):
            low = high = "-"
        else:
            low, high = f"{min(every):.4g}", f"{max(every):.4g}"
        limit = f"{limit} (stretch)" if stretch else limit
        lines.append(f"| {words} | {name} | {low} | {typ} | {high} | {unit} | {limit} | {source} | sign-off |")
    return "\n".join(lines)


def intercepts():
    try:
        records = twotone_records(RECORDS)
    except (MeasurementError, OSError) as error:
        fail(f"two-tone record: {error}")
    lines = ["| corner | model IIP3 (dBm) | record at -50 dBm | record at -44 dBm | model less record (dB) | "
             "LNA at the pins (dBm) | mixer at the pins (dBm) | cascade (dBm) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        try:
            model = read_figures(RUN / f"spec/model/{corner}/command.log",
                                 ["iip3_dbm", "lna_iip3_pins_dbm", "mixer_iip3_pins_dbm", "cascade_iip3_dbm"])
        except MeasurementError as error:
            fail(str(error))
        if corner not in records or sorted(records[corner]) != [-50.0, -44.0]:
            fail(f"the two-tone record has no runs at -50 and -44 dBm at {corner}")
        record = [min(records[corner][level]["iip3_low_dbm"], records[corner][level]["iip3_high_dbm"])
                  for level in (-50.0, -44.0)]
        lines.append(f"| {corner} | {model['iip3_dbm']:.2f} | {record[0]:.2f} | {record[1]:.2f} | "
                     f"{model['iip3_dbm'] - min(record):+.2f} | {model['lna_iip3_pins_dbm']:.1f} | "
                     f"{model['mixer_iip3_pins_dbm']:.1f} | {model['cascade_iip3_dbm']:.2f} |")
    return "\n".join(lines)


def fill(path, key, body):
    begin, end = MARKERS[key]
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        fail(f"{path.name} needs one pair of {key} markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{body}\n{end}{tail}")


def main():
    specs = rows()
    table = values()
    fill(ROOT / "README.md", "results", results_table(specs, worst_table(specs)))
    sheet = ROOT / "doc/datasheet.md"
    fill(sheet, "characteristics", characteristics(specs, table))
    fill(sheet, "intercepts", intercepts())


if __name__ == "__main__":
    main()
