import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

KIT_DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

# kit names of the layers the script reads
KIT_NAMES = {
    "Activ": "activ_drw", "Cont": "cont_drw", "nSD_block": "nsd_block", "pSD": "psd_drw",
    "IND": "ind_drw", "NWell": "nwell_drw", "PWell_block": "pwell_block",
    "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw",
    "Metal4": "metal4_drw", "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw",
}


def kit_layers():
    text = (KIT_DECK / "layers_def.drc").read_text()
    found = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    return {ours: found[theirs] for ours, theirs in KIT_NAMES.items()}


LAYERS = kit_layers()

# every case carries a contacted tie and a Metal1 square, which the script needs to find
BASE = {
    "Activ": [(-200, -200, -198, -198)],
    "pSD": [(-201, -201, -197, -197)],
    "Cont": [(-199.5, -199.5, -199.34, -199.34)],
    "Metal1": [(-300, -300, -299, -299)],
}


def write_gds(path, shapes, dbu=0.001, base=True):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("TOP")
    everything = {name: list(boxes) for name, boxes in BASE.items()} if base else {}
    for name, boxes in shapes.items():
        everything.setdefault(name, []).extend(boxes)
    for name, boxes in everything.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def violations(tmp_path, shapes, dbu=0.001):
    return rules.check(write_gds(tmp_path / "case.gds", shapes, dbu))


def broken(tmp_path, shapes, dbu=0.001):
    return sorted({line.split()[0] for line in violations(tmp_path, shapes, dbu)})


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)


# the script against the kit's own deck


def test_layers_are_the_kits():
    assert rules.LAYERS == LAYERS


def kit_key(rule):
    if rule.startswith(("M1.", "TM2.")):
        return rule.replace(".", "_")
    return "Mn_" + rule[-1]


def test_values_are_the_kits():
    values = json.loads((KIT_DECK / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.TIE_REACH == values["LU_b"]
    for rule, layer, width, run, space in rules.WIDE_SPACING:
        key = kit_key(rule)
        assert (width, run, space) == (values[key + "_w"], values[key + "_cr"], values[key]), rule


# LU.b


TIE = {"Activ": [(0, 0, 2, 10)], "pSD": [(-0.5, -0.5, 2.5, 10.5)], "Cont": [(0.9, 4.9, 1.06, 5.06)]}


def with_tie(**shapes):
    case = {name: list(boxes) for name, boxes in TIE.items()}
    for name, boxes in shapes.items():
        case.setdefault(name, []).extend(boxes)
    return case


@pytest.mark.parametrize("reach, rules_broken", [(19.5, []), (20.5, ["LU.b"])])
def test_nplus_beside_tie(tmp_path, reach, rules_broken):
    far_edge = 2 + reach
    assert broken(tmp_path, with_tie(Activ=[(far_edge - 1, 4, far_edge, 6)])) == rules_broken


@pytest.mark.parametrize("reach, rules_broken", [(19.5, []), (20.5, ["LU.b"])])
def test_nplus_diagonal_to_tie(tmp_path, reach, rules_broken):
    corner = 10 + reach / math.sqrt(2)
    tie = {"Activ": [(0, 0, 10, 10)], "pSD": [(-0.5, -0.5, 10.5, 10.5)], "Cont": [(4.9, 4.9, 5.06, 5.06)]}
    tie["Activ"].append((corner - 0.5, corner - 0.5, corner, corner))
    assert broken(tmp_path, tie) == rules_broken


def test_large_nplus_partly_beyond_reach(tmp_path):
    lines = violations(tmp_path, with_tie(Activ=[(10, 2, 40, 8)]))
    assert lines == ["LU.b Activ (22.000, 2.000)-(40.000, 8.000): N+ area beyond 20 um of a substrate tie"]


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    assert broken(tmp_path, {"Activ": [(100, 100, 130, 102)], "NWell": [(99, 99, 131, 103)]}) == []


def test_tie_needs_contact(tmp_path):
    case = with_tie(Activ=[(5, 4, 6, 6)])
    del case["Cont"]
    assert broken(tmp_path, case) == ["LU.b"]


def test_tie_in_nwell_does_not_count(tmp_path):
    case = with_tie(Activ=[(5, 4, 6, 6)], NWell=[(-1, -1, 3, 11)])
    assert broken(tmp_path, case) == ["LU.b"]


# wide-metal spacing


def pair(layer, width, space, run, narrow=0.2, wide_first=True, vertical=False, wide_above=False):
    wide = (0, 0, run, width)
    other = (0, width + space, run, width + space + narrow)
    if wide_above:
        wide, other = (0, narrow + space, run, narrow + space + width), (0, 0, run, narrow)
    boxes = [wide, other] if wide_first else [other, wide]
    if vertical:
        boxes = [(bottom, left, top, right) for left, bottom, right, top in boxes]
    return {layer: boxes}


@pytest.mark.parametrize("layer, width, space, run, rule", [
    ("Metal1", 0.5, 0.22, 5, "M1.e"),
    ("Metal2", 0.5, 0.24, 5, "M2.e"),
    ("Metal5", 0.5, 0.24, 5, "M5.e"),
    ("Metal1", 12, 0.6, 12, "M1.f"),
    ("Metal3", 12, 0.6, 12, "M3.f"),
    ("TopMetal2", 6, 5.0, 60, "TM2.bR"),
])
def test_wide_spacing_bound(tmp_path, layer, width, space, run, rule):
    assert broken(tmp_path, pair(layer, width, space, run)) == []
    assert rule in broken(tmp_path, pair(layer, width, space - 0.005, run))


def test_wide_line_of_ten_needs_only_the_narrower_space(tmp_path):
    assert broken(tmp_path, pair("Metal2", 12, 0.5, 12)) == ["M2.f"]
    assert broken(tmp_path, pair("Metal2", 10, 0.5, 12)) == []


@pytest.mark.parametrize("layer, width, space", [("Metal1", 0.3, 0.18), ("Metal2", 0.39, 0.21)])
def test_narrow_lines_at_narrow_minimum(tmp_path, layer, width, space):
    assert broken(tmp_path, pair(layer, width, space, 20, narrow=width)) == []
    assert broken(tmp_path, pair(layer, width + 0.01, space, 20, narrow=width)) != []


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("wide_above", [False, True])
def test_unequal_lines_in_any_order(tmp_path, wide_first, vertical, wide_above):
    shapes = pair("Metal2", 0.6, 0.23, 4, wide_first=wide_first, vertical=vertical, wide_above=wide_above)
    lines = violations(tmp_path, shapes)
    assert len(lines) == 1 and lines[0].startswith("M2.e Metal2 ")
    assert lines[0].endswith("space 0.230 um, needs 0.24 um")


@pytest.mark.parametrize("layer, width, space, run, rule", [
    ("Metal1", 0.5, 0.2, 1.0, "M1.e"),
    ("Metal4", 12, 0.3, 10.0, "M4.f"),
    ("TopMetal2", 6, 3.0, 50.0, "TM2.bR"),
])
def test_short_run(tmp_path, layer, width, space, run, rule):
    wide = (0, 0, 3 * run, width)
    assert broken(tmp_path, {layer: [wide, (run, width + space, 2 * run, width + space + 2)]}) == []
    assert broken(tmp_path, {layer: [wide, (run, width + space, 2 * run + 0.01, width + space + 2)]}) == [rule]


def test_facing_wide_lines_report_once(tmp_path):
    lines = violations(tmp_path, pair("Metal3", 0.5, 0.2, 3, narrow=0.5))
    assert [line.split()[0] for line in lines] == ["M3.e"]


def test_topmetal2_coil_is_no_wide_line(tmp_path):
    coil = pair("TopMetal2", 6, 3.0, 60, narrow=6)
    coil["IND"] = [(-1, -1, 61, 16)]
    assert broken(tmp_path, coil) == []


def test_coarse_database_unit(tmp_path):
    assert broken(tmp_path, pair("Metal2", 0.5, 0.24, 5), dbu=0.01) == []
    assert broken(tmp_path, pair("Metal2", 0.5, 0.23, 5), dbu=0.01) == ["M2.e"]
    assert broken(tmp_path, pair("Metal2", 0.4, 0.23, 5), dbu=0.01) == ["M2.e"]
    assert broken(tmp_path, pair("Metal2", 0.39, 0.21, 5, narrow=0.39), dbu=0.01) == []


# the command


def test_command_passes_and_fails(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", pair("Metal2", 0.5, 0.24, 5))
    failing = write_gds(tmp_path / "failing.gds", pair("Metal2", 0.5, 0.2, 5))

    result = run_script(clean)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{clean}: 0 violations of LU.b and the wide-metal spacing rules\n"

    result = run_script(clean, failing)
    assert result.returncode == 1
    assert f"{failing}: M2.e Metal2 (0.000, 0.500)-(5.000, 0.700): space 0.200 um, needs 0.24 um" in result.stdout
    assert f"{failing}: 1 violations" in result.stdout


def garbled(path):
    path.write_text("HEADER 600\nBGNLIB\nthis is not a stream file\n")


def truncated(path):
    write_gds(path, pair("Metal2", 0.5, 0.24, 5))
    path.write_bytes(path.read_bytes()[:100])


def no_cells(path):
    db.Layout().write(str(path))


def empty_cell(path):
    write_gds(path, {}, base=False)


def two_tops(path):
    layout = db.Layout()
    for name in ("LNA", "MIXER"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def no_activ(path):
    write_gds(path, {"Metal1": [(0, 0, 1, 1)]}, base=False)


@pytest.mark.parametrize("make, message", [
    (None, "no such file"),
    (garbled, "not a GDS file"),
    (truncated, "cannot read the GDS"),
    (no_cells, "0 top cells"),
    (empty_cell, "no shapes on Activ"),
    (two_tops, "2 top cells"),
    (no_activ, "no shapes on Activ (1/0)"),
])
def test_unreadable_input_fails(tmp_path, make, message):
    path = tmp_path / "input.gds"
    if make:
        make(path)
    with pytest.raises(rules.LayoutError, match=re.escape(message)):
        rules.check(path)


@pytest.mark.parametrize("make", [None, garbled, no_cells])
def test_command_refuses_unreadable_input(tmp_path, make):
    clean = write_gds(tmp_path / "clean.gds", pair("Metal2", 0.5, 0.24, 5))
    path = tmp_path / "input.gds"
    if make:
        make(path)
    result = run_script(path, clean)
    assert result.returncode == 2
    assert f"{path}: cannot check, " in result.stderr
    assert f"{clean}: 0 violations" in result.stdout


def test_command_needs_a_file():
    result = run_script()
    assert result.returncode == 2 and "usage" in result.stderr
