"""xschem/netlist.sh on the drawn leaf cells, and its refusals."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "xschem"
CELLS = ("lna", "mixer", "bias", "ifbuf")


@pytest.fixture
def folder(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), "PDK_ROOT has no ihp-sg13g2 xschemrc"
    copy = tmp_path / "xschem"
    copy.mkdir()
    for path in SOURCES.glob("*"):
        if path.suffix in (".sch", ".sym", ".sh"):
            shutil.copy2(path, copy)
    (tmp_path / "home").mkdir()
    return copy


def netlist(folder, cell):
    environment = dict(os.environ, HOME=str(folder.parent / "home"))
    out = folder.parent / "out"
    result = subprocess.run([str(folder / "netlist.sh"), cell, str(out)],
                            capture_output=True, text=True, timeout=120, env=environment)
    return result, out / f"{cell}.spice"


def spice_lines(path):
    """Lines of a netlist with the '+' continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, cell):
    for line in spice_lines(path):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {cell}")


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=([^ }]+)", path.read_text(), re.MULTILINE)


# hierarchy

@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_reach_the_cell_ports(folder, cell):
    pins = symbol_pins(folder / f"{cell}.sym")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (x1, y1, x2, y2, name) in enumerate(re.findall(
            r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", (folder / f"{cell}.sym").read_text(), re.MULTILINE)):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=top_{name}}}")
        lines.append(f"C {{iopin.sym}} -800 {index * 40} 0 0 {{name=p{index} lab=top_{name}}}")
    (folder / "parent.sch").write_text("\n".join(lines) + "\n")
    (folder / "parent.sym").write_text("\n".join(
        ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
         'K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}', "V {}", "S {}", "E {}"]
        + [f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name=top_{pin} dir=inout}}"
           for y, pin in zip(range(0, 40 * len(pins), 40), pins)]) + "\n")

    result, path = netlist(folder, "parent")
    assert result.returncode == 0, result.stderr
    instance = next(line.split() for line in spice_lines(path) if line.startswith("x1 "))
    assert instance == ["x1"] + [f"top_{pin}" for pin in pins] + [cell]
    assert subckt_ports(path, cell) == pins


# refusals

def swap_first_inputs(text):
    lines = text.splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[2]], lines[pins[3]] = lines[pins[3]], lines[pins[2]]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("file, edit, message", [
    # a body wire one grid step off its pin
    ("lna.sch", lambda text: text.replace("N 440 60 510 60 {}", "N 450 60 510 60 {}"), "undriven node"),
    ("lna.sch", lambda text: re.sub(r"^C \{lab_wire.sym\} .* lab=d_p\}\n", "", text, flags=re.MULTILINE),
     "unnamed nets"),
    ("lna.sym", swap_first_inputs, "port order"),
    ("lna.sch", lambda text: text.replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/nokit_nmos.sym"), ""),
])
def test_broken_cell_fails(folder, file, edit, message):
    path = folder / file
    text = path.read_text()
    broken = edit(text)
    assert broken != text
    path.write_text(broken)

    result, spice = netlist(folder, "lna")
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()


def test_missing_schematic_fails(folder):
    result, path = netlist(folder, "absent")
    assert result.returncode != 0
    assert not path.exists()
