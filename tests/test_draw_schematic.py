"""Tests of xschem/draw_schematic.py and xschem/netlist.sh against xschem and the kit."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "xschem" / "draw_schematic.py"
NETLISTER = ROOT / "xschem" / "netlist.sh"
CASES = Path(__file__).resolve().parent / "cases" / "schematic"

# parameters the schematic must add where roundtrip.cir is silent
TEMPLATE_DEFAULTS = {
    "XMN1": {},
    "XMN2": {"ng": "1", "m": "1"},
    "XMP1": {"m": "1"},
    "XRL1": {"m": "1"},
    "XRL2": {"b": "0", "m": "1"},
    "XRH1": {"m": "1"},
    "XCC1": {"m": "1"},
    "XCW1": {},
    "XCW2": {"c": "10f"},
    "XDI1": {},
    "XTP1": {},
    "XTN1": {"w": "0.78e-6", "l": "0.78e-6"},
}

# parameters that the kit symbol computes from the others
COMPUTED = {"XTP1": {"r"}, "XTN1": {"r"}}


# SPICE reading, kept apart from the generator's own parser

def split_words(line):
    words, current, depth = [], "", 0
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def read_spice(path, cell):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = split_words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            params = dict(word.split("=", 1) for word in words[first:])
            devices[words[0]] = {
                "model": words[first - 1],
                "nodes": words[1:first - 1],
                "params": {key.lower(): value for key, value in params.items()},
            }
    assert ports is not None, f"no .subckt {cell} in {path}"
    return ports, devices


# running the tools

def tool_environment(home):
    assert shutil.which("xschem"), "xschem is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT", "")
    assert (Path(pdk_root) / "ihp-sg13g2/libs.tech/xschem/xschemrc").is_file(), "PDK_ROOT has no ihp-sg13g2 xschemrc"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ)
    environment["HOME"] = str(home)
    return environment


def draw(cir):
    return subprocess.run(
        [sys.executable, str(GENERATOR), str(cir)], capture_output=True, text=True, timeout=60
    )


def netlist(folder, cell, out, environment):
    return subprocess.run(
        [str(folder / "netlist.sh"), cell, str(out)],
        capture_output=True, text=True, timeout=60, env=environment,
    )


@pytest.fixture(scope="module")
def roundtrip(tmp_path_factory):
    base = tmp_path_factory.mktemp("roundtrip")
    folder = base / "xschem"
    folder.mkdir()
    shutil.copy2(NETLISTER, folder)
    shutil.copy(CASES / "roundtrip.cir", folder)
    environment = tool_environment(base / "home")

    result = draw(folder / "roundtrip.cir")
    assert result.returncode == 0, result.stderr
    result = netlist(folder, "roundtrip", base / "out", environment)
    assert result.returncode == 0, result.stderr
    return {"folder": folder, "netlist": base / "out" / "roundtrip.spice", "environment": environment, "base": base}


# round trip

def test_ports_keep_subckt_order(roundtrip):
    cir_ports, _ = read_spice(roundtrip["folder"] / "roundtrip.cir", "roundtrip")
    netlist_ports, _ = read_spice(roundtrip["netlist"], "roundtrip")
    assert netlist_ports == cir_ports


def test_devices_survive_netlisting(roundtrip):
    _, cir_devices = read_spice(roundtrip["folder"] / "roundtrip.cir", "roundtrip")
    _, netlist_devices = read_spice(roundtrip["netlist"], "roundtrip")
    assert sorted(netlist_devices) == sorted(cir_devices)
    assert sorted(TEMPLATE_DEFAULTS) == sorted(cir_devices)

    for name, device in cir_devices.items():
        written = netlist_devices[name]
        assert written["model"] == device["model"], name
        assert written["nodes"] == device["nodes"], name

        computed = COMPUTED.get(name, set())
        assert computed <= set(written["params"]), name
        expected = {**TEMPLATE_DEFAULTS[name], **device["params"]}
        plain = {key: value for key, value in written["params"].items() if key not in computed}
        assert plain == expected, name


def test_no_multiplier_but_one(roundtrip):
    _, netlist_devices = read_spice(roundtrip["netlist"], "roundtrip")
    for name, device in netlist_devices.items():
        assert device["params"].get("m", "1") == "1", name


def test_every_model_is_covered(roundtrip):
    sys.path.insert(0, str(GENERATOR.parent))
    try:
        import draw_schematic
    finally:
        sys.path.pop(0)
    _, cir_devices = read_spice(roundtrip["folder"] / "roundtrip.cir", "roundtrip")
    assert {device["model"] for device in cir_devices.values()} == set(draw_schematic.MODELS)


def test_schematic_text(roundtrip):
    schematic = (roundtrip["folder"] / "roundtrip.sch").read_text()
    texts = re.findall(r"^T \{([^}]*)\}", schematic, re.MULTILINE)
    assert any("draw_schematic.py" in text and "roundtrip.cir" in text for text in texts)
    for reason in (
        "plateau current density",
        "continued line reason on the continuation",
        "270 ohm load",
        "0.5 pF coupling",
        "estimated wire load",
        "isolated p-well",
    ):
        assert reason in texts


def test_symbol_works_in_a_hierarchy(roundtrip):
    folder = roundtrip["folder"]
    cir_ports, _ = read_spice(folder / "roundtrip.cir", "roundtrip")
    symbol = (folder / "roundtrip.sym").read_text()
    assert "type=subcircuit" in symbol
    assert 'format="@name @pinlist @symname"' in symbol

    # parent with one instance, a label and a port on every pin
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("C {roundtrip.sym} 0 0 0 0 {name=x1}")
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", symbol, re.MULTILINE)
    assert [pin[4] for pin in pins] == cir_ports
    for index, (x1, y1, x2, y2, name) in enumerate(pins, start=1):
        x = (float(x1) + float(x2)) / 2
        y = (float(y1) + float(y2)) / 2
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=top_{name}}}")
        lines.append(f"C {{iopin.sym}} -600 {index * 40} 0 0 {{name=p{index} lab=top_{name}}}")
    (folder / "parent.sch").write_text("\n".join(lines) + "\n")

    result = netlist(folder, "parent", roundtrip["base"] / "out", roundtrip["environment"])
    assert result.returncode == 0, result.stderr
    text = (roundtrip["base"] / "out" / "parent.spice").read_text()
    instance = next(line for line in text.splitlines() if line.startswith("x1 "))
    assert instance.split() == ["x1"] + [f"top_{port}" for port in cir_ports] + ["roundtrip"]
    child_ports, _ = read_spice(roundtrip["base"] / "out" / "parent.spice", "roundtrip")
    assert child_ports == cir_ports


# refusals

@pytest.mark.parametrize(
    "case, message",
    [
        ("unknown_model", "unknown model nokit"),
        ("too_few_nodes", "takes 4 nodes, found 3"),
        ("dropped_parameter", "would drop parameter w"),
        ("multiplier", "m=2 is not allowed"),
    ],
)
def test_bad_input_writes_nothing(tmp_path, case, message):
    cir = tmp_path / f"{case}.cir"
    shutil.copy(CASES / cir.name, cir)
    result = draw(cir)
    assert result.returncode == 1
    assert message in result.stderr
    assert not cir.with_suffix(".sch").exists()
    assert not cir.with_suffix(".sym").exists()


def test_missing_symbol_fails_netlisting(roundtrip, tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    shutil.copy2(NETLISTER, folder)
    schematic = (roundtrip["folder"] / "roundtrip.sch").read_text()
    broken = schematic.replace("sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/nokit_pmos.sym")
    assert broken != schematic
    (folder / "broken.sch").write_text(broken)

    result = netlist(folder, "broken", tmp_path / "out", roundtrip["environment"])
    assert result.returncode != 0
    assert not (tmp_path / "out" / "broken.spice").exists()


def test_missing_schematic_fails_netlisting(roundtrip, tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    shutil.copy2(NETLISTER, folder)
    result = netlist(folder, "absent", tmp_path / "out", roundtrip["environment"])
    assert result.returncode != 0
