#!/usr/bin/env python3
"""Type a one-subcircuit SPICE file (CELL.cir) out as an xschem schematic and symbol."""

import argparse
import functools
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"

# model name: kit symbol, and attributes that take a node after the symbol's pins
MODELS = {
    "sg13_lv_nmos": ("sg13_lv_nmos.sym", ()),
    "sg13_lv_pmos": ("sg13_lv_pmos.sym", ()),
    "rppd": ("rppd.sym", ("body",)),
    "rhigh": ("rhigh.sym", ("body",)),
    "cap_cmim": ("cap_cmim.sym", ()),
    "cparasitic": ("cap_cpara.sym", ()),
    "isolbox": ("isolbox.sym", ()),
    "ptap1": ("ptap1.sym", ()),
    "ntap1": ("ntap1.sym", ()),
}

# format tokens that are not device parameters
FIXED_TOKENS = {"name", "spiceprefix", "pinlist", "model", "symname", "path"}

NET_NAME = re.compile(r"[A-Za-z0-9_]+$")
DEVICE_NAME = re.compile(r"[Xx][A-Za-z0-9_]+$")
PARAM_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
PARAM_VALUE = re.compile(r"[A-Za-z0-9_.+\-]+$")
SUPPLY_PORT = re.compile(r"(vdd|vss|vcc|vee|gnd|avdd|avss|dvdd|dvss)\w*$", re.IGNORECASE)
OUTPUT_PORT = re.compile(r"out\w*$", re.IGNORECASE)

# placement grid
ROWS_PER_COLUMN = 8
ROW_PITCH = 200
COLUMN_PITCH = 1200
PORT_X = -500
PORT_PITCH = 40


class DrawError(Exception):
    pass


@dataclass
class KitSymbol:
    file: str
    defaults: dict
    pins: list
    params: dict
    node_attributes: tuple
    prefixed: bool


@dataclass
class Device:
    line: int
    name: str
    model: str
    nodes: list
    params: list
    reason: str


@dataclass
class Cell:
    name: str
    title: str
    ports: list
    devices: list = field(default_factory=list)


# xschem file syntax

def unescape_braced(text, start, origin):
    """Return the text of the {...} block opening at text[start], with file escapes removed."""
    depth = 0
    out = []
    position = start
    while position < len(text):
        char = text[position]
        if char == "\\" and position + 1 < len(text):
            out.append(text[position + 1])
            position += 2
            continue
        if char == "{":
            depth += 1
            if depth > 1:
                out.append(char)
        elif char == "}":
            depth -= 1
            if depth == 0:
                return "".join(out), position + 1
            out.append(char)
        else:
            out.append(char)
        position += 1
    raise DrawError(f"{origin}: unterminated {{ block")


def parse_properties(text):
    properties = {}
    position = 0
    length = len(text)
    while position < length:
        while position < length and text[position].isspace():
            position += 1
        if position >= length:
            break
        start = position
        while position < length and text[position] != "=" and not text[position].isspace():
            position += 1
        key = text[start:position]
        if position >= length or text[position] != "=":
            properties[key] = ""
            continue
        position += 1
        value = []
        if position < length and text[position] == '"':
            position += 1
            while position < length and text[position] != '"':
                if text[position] == "\\" and position + 1 < length:
                    position += 1
                value.append(text[position])
                position += 1
            position += 1
        else:
            while position < length and not text[position].isspace():
                value.append(text[position])
                position += 1
        properties[key] = "".join(value)
    return properties


def escape_braced(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def coordinate(value):
    return f"{value:g}"


# kit symbols

def kit_symbol_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DrawError("PDK_ROOT is not set, so the kit's xschem symbols cannot be read")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "sg13g2_pr"
    if not folder.is_dir():
        raise DrawError(f"no kit symbol folder at {folder}")
    return folder


@functools.cache
def read_kit_symbol(model):
    file, node_attributes = MODELS[model]
    path = kit_symbol_dir() / file
    if not path.is_file():
        raise DrawError(f"model {model}: kit symbol {path} is missing")
    text = path.read_text()

    match = re.search(r"^K \{", text, re.MULTILINE)
    if not match:
        raise DrawError(f"{path}: no K block")
    block, _ = unescape_braced(text, match.end() - 1, path)
    properties = parse_properties(block)
    symbol_format = properties.get("format", "")
    defaults = parse_properties(properties.get("template", ""))

    # pin boxes, ordered as xschem orders the pin list
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        fields = line.split(None, 6)
        x1, y1, x2, y2 = (float(value) for value in fields[2:6])
        pin_properties = parse_properties(unescape_braced(fields[6], 0, path)[0])
        pins.append({
            "name": pin_properties.get("name", ""),
            "x": (x1 + x2) / 2,
            "y": (y1 + y2) / 2,
            "number": pin_properties.get("sim_pinnumber"),
        })
    if not pins:
        raise DrawError(f"{path}: no pins")
    numbered = [pin["number"] is not None for pin in pins]
    if all(numbered):
        pins.sort(key=lambda pin: int(pin["number"]))
    elif any(numbered):
        raise DrawError(f"{path}: only some pins have sim_pinnumber, so the pin order is unclear")

    # checks that the symbol writes what the .cir means
    if "@pinlist" not in symbol_format or "@model" not in symbol_format:
        raise DrawError(f"{path}: format does not write the pin list and model")
    if defaults.get("model") != model:
        raise DrawError(f"{path}: template model is {defaults.get('model')}, expected {model}")
    expected_nodes = "@pinlist" + "".join(f" @{name}" for name in node_attributes)
    if expected_nodes not in symbol_format:
        raise DrawError(f"{path}: format does not write nodes as '{expected_nodes}'")
    prefixed = "@spiceprefix@name" in symbol_format
    if not prefixed and not re.search(r"(^|\()@name\b", symbol_format):
        raise DrawError(f"{path}: format does not start with the instance name")

    tokens = re.findall(r"@([A-Za-z_][A-Za-z0-9_]*)", symbol_format)
    params = {}
    for token in tokens:
        if token in FIXED_TOKENS or token in node_attributes:
            continue
        params.setdefault(token.lower(), token)

    return KitSymbol(
        file=f"sg13g2_pr/{file}",
        defaults=defaults,
        pins=pins,
        params=params,
        node_attributes=node_attributes,
        prefixed=prefixed,
    )


# .cir reader

def logical_lines(path):
    """Join '+' continuations; return (line number, text, reason) per statement and comments."""
    statements = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        stripped = raw.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            statements.append((number, stripped, None))
            continue
        text, separator, reason = stripped.partition(";")
        text = text.strip()
        reason = reason.strip() if separator else ""
        if text.startswith("+"):
            if not statements or statements[-1][2] is None:
                raise DrawError(f"{path}:{number}: continuation line with nothing to continue")
            first, previous, previous_reason = statements[-1]
            joined_reason = " ".join(part for part in (previous_reason, reason) if part)
            statements[-1] = (first, f"{previous} {text[1:].strip()}", joined_reason)
            continue
        if not text:
            raise DrawError(f"{path}:{number}: a reason with no device")
        statements.append((number, text, reason))
    return statements


def parse_device(path, line, text, reason):
    tokens = text.split()
    name = tokens[0]
    where = f"{path}:{line}: {name}"
    if not DEVICE_NAME.match(name):
        raise DrawError(f"{where}: device names must be X followed by letters, digits or _")

    for token in tokens[1:]:
        if token.startswith("=") or token.endswith("="):
            raise DrawError(f"{where}: malformed parameter near {token!r} (no spaces around =)")

    first_param = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[1:first_param]
    if len(positional) < 2:
        raise DrawError(f"{where}: expected nodes and a model before the parameters")
    nodes, model = positional[:-1], positional[-1]
    if model not in MODELS:
        raise DrawError(f"{where}: unknown model {model} (known: {', '.join(MODELS)})")
    symbol = read_kit_symbol(model)

    expected = len(symbol.pins) + len(symbol.node_attributes)
    if len(nodes) != expected:
        raise DrawError(f"{where}: {model} takes {expected} nodes, found {len(nodes)}")
    for node in nodes:
        if not NET_NAME.match(node):
            raise DrawError(f"{where}: node name {node!r} is not letters, digits and _")

    params = []
    seen = set()
    for token in tokens[first_param:]:
        key, separator, value = token.partition("=")
        if not separator or not PARAM_NAME.match(key) or not value:
            raise DrawError(f"{where}: malformed parameter {token!r}")
        if not PARAM_VALUE.match(value):
            raise DrawError(f"{where}: parameter {token!r} is not a plain value (expressions are not supported)")
        if key.lower() in seen:
            raise DrawError(f"{where}: parameter {key} given twice")
        seen.add(key.lower())
        if key.lower() not in symbol.params:
            written = ", ".join(symbol.params.values()) or "none"
            raise DrawError(f"{where}: {symbol.file} would drop parameter {key} (it writes {written})")
        if key.lower() == "m" and value != "1":
            raise DrawError(f"{where}: m={value} is not allowed, repeat the device instead")
        params.append((symbol.params[key.lower()], value))

    return Device(line=line, name=name, model=model, nodes=nodes, params=params, reason=reason)


def read_cir(path):
    path = Path(path)
    cell = None
    title = ""
    ended = False
    for line, text, reason in logical_lines(path):
        if text.startswith("*"):
            if cell is None and not title:
                title = text.lstrip("*").strip()
            continue
        if ended:
            raise DrawError(f"{path}:{line}: text after .ends")
        tokens = text.split()
        directive = tokens[0].lower()
        if cell is None:
            if directive != ".subckt" or len(tokens) < 2:
                raise DrawError(f"{path}:{line}: expected .subckt before anything else")
            name, ports = tokens[1], tokens[2:]
            if name != path.stem:
                raise DrawError(f"{path}:{line}: subcircuit {name} must be named after the file ({path.stem})")
            for port in ports:
                if not NET_NAME.match(port):
                    raise DrawError(f"{path}:{line}: port {port!r} is not letters, digits and _")
            if not ports:
                raise DrawError(f"{path}:{line}: the subcircuit has no ports")
            if len(set(ports)) != len(ports):
                raise DrawError(f"{path}:{line}: a port is listed twice")
            cell = Cell(name=name, title=title, ports=ports)
        elif directive == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != cell.name):
                raise DrawError(f"{path}:{line}: .ends does not close {cell.name}")
            ended = True
        elif directive.startswith("x"):
            cell.devices.append(parse_device(path, line, text, reason))
        else:
            raise DrawError(f"{path}:{line}: only X device lines are supported inside the subcircuit")
    if cell is None:
        raise DrawError(f"{path}: no .subckt line")
    if not ended:
        raise DrawError(f"{path}: no .ends line")
    if not cell.devices:
        raise DrawError(f"{path}: the subcircuit has no devices")

    names = [device.name.lower() for device in cell.devices]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise DrawError(f"{path}: device names used twice: {', '.join(duplicates)}")
    return cell


# schematic writer

def instance_name(device, symbol):
    return device.name[1:] if symbol.prefixed else device.name


def attribute_block(pairs):
    return escape_braced("\n".join(f"{key}={value}" for key, value in pairs))


def port_symbol(port):
    if OUTPUT_PORT.match(port):
        return "opin.sym"
    if SUPPLY_PORT.match(port):
        return "iopin.sym"
    return "ipin.sym"


def device_attributes(device, symbol):
    given = dict(device.params)
    pairs = [("name", instance_name(device, symbol)), ("model", device.model)]
    for token in symbol.params.values():
        if token in given:
            pairs.append((token, given[token]))
        elif token in symbol.defaults:
            pairs.append((token, symbol.defaults[token]))
        else:
            raise DrawError(f"{device.name}: {symbol.file} has no default for {token} and the .cir gives none")
    for attribute, node in zip(symbol.node_attributes, device.nodes[len(symbol.pins):]):
        pairs.append((attribute, node))
    if symbol.prefixed:
        pairs.append(("spiceprefix", symbol.defaults.get("spiceprefix", "X")))
    for key, value in pairs:
        if key == "m" and value != "1":
            raise DrawError(f"{device.name}: refusing to write m={value}")
    return pairs


def schematic_text(cell, source_name):
    lines = [
        f"v {{{XSCHEM_VERSION}\n* Generated by draw_schematic.py from {source_name}\n}}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]
    note = f"Generated by draw_schematic.py from {source_name}. Edit {source_name} and rerun the script, not this file."
    lines.append(f"T {{{escape_braced(note)}}} {PORT_X} -260 0 0 0.4 0.4 {{}}")
    if cell.title:
        lines.append(f"T {{{escape_braced(cell.title)}}} {PORT_X} -210 0 0 0.4 0.4 {{}}")

    # ports in .subckt order, numbered so xschem keeps that order
    used_names = {instance_name(device, read_kit_symbol(device.model)).lower() for device in cell.devices}
    for index, port in enumerate(cell.ports, start=1):
        name = f"port{index}"
        if name in used_names:
            raise DrawError(f"{source_name}: device name X{name} clashes with a generated pin name")
        attributes = attribute_block([("name", name), ("lab", port), ("sim_pinnumber", index)])
        y = (index - 1) * PORT_PITCH
        lines.append(f"C {{{port_symbol(port)}}} {PORT_X} {y} 0 0 {{{attributes}}}")

    label_count = 0
    for index, device in enumerate(cell.devices):
        symbol = read_kit_symbol(device.model)
        x = (index // ROWS_PER_COLUMN) * COLUMN_PITCH
        y = (index % ROWS_PER_COLUMN) * ROW_PITCH
        attributes = attribute_block(device_attributes(device, symbol))
        lines.append(f"C {{{symbol.file}}} {x} {y} 0 0 {{{attributes}}}")

        # a net label on every pin carries the connectivity
        for pin, node in zip(symbol.pins, device.nodes):
            label_count += 1
            name = f"label{label_count}"
            if name in used_names:
                raise DrawError(f"{source_name}: device name X{name} clashes with a generated label name")
            flip = 0 if pin["x"] < 0 else 1
            attributes = attribute_block([("name", name), ("lab", node)])
            lines.append(
                f"C {{lab_pin.sym}} {coordinate(x + pin['x'])} {coordinate(y + pin['y'])} 0 {flip} {{{attributes}}}"
            )

        if device.reason:
            lines.append(f"T {{{escape_braced(device.reason)}}} {x + 90} {y - 10} 0 0 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def symbol_text(cell, source_name):
    left = [port for port in cell.ports if port_symbol(port) != "opin.sym"]
    right = [port for port in cell.ports if port_symbol(port) == "opin.sym"]
    longest = max(len(port) for port in cell.ports)
    half_width = 10 * math.ceil((30 + 6 * longest) / 10)
    half_height = 10 * (max(len(left), len(right)) + 1)

    lines = [
        f"v {{{XSCHEM_VERSION}\n* Generated by draw_schematic.py from {source_name}\n}}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half_width} {-half_height} {half_width} {-half_height} {{}}",
        f"L 4 {half_width} {-half_height} {half_width} {half_height} {{}}",
        f"L 4 {half_width} {half_height} {-half_width} {half_height} {{}}",
        f"L 4 {-half_width} {half_height} {-half_width} {-half_height} {{}}",
        f"T {{@symname}} {-half_width} {-half_height - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} {-half_width} {half_height + 5} 0 0 0.2 0.2 {{}}",
    ]

    # pins in .subckt order, inputs and supplies left, outputs right
    positions = {}
    for side, ports in ((-1, left), (1, right)):
        top = -10 * (len(ports) - 1)
        for offset, port in enumerate(ports):
            positions[port] = (side, top + 20 * offset)
    for index, port in enumerate(cell.ports, start=1):
        side, y = positions[port]
        edge = side * half_width
        end = side * (half_width + 20)
        direction = {"opin.sym": "out", "ipin.sym": "in"}.get(port_symbol(port), "inout")
        lines.append(f"L 7 {edge} {y} {end} {y} {{}}")
        lines.append(
            f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} "
            f"{{name={escape_braced(port)} dir={direction} sim_pinnumber={index}}}"
        )
        if side < 0:
            lines.append(f"T {{{escape_braced(port)}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{escape_braced(port)}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def draw(cir_path):
    cir_path = Path(cir_path)
    cell = read_cir(cir_path)
    schematic = schematic_text(cell, cir_path.name)
    symbol = symbol_text(cell, cir_path.name)

    # write only once both texts are complete
    cir_path.with_suffix(".sch").write_text(schematic)
    cir_path.with_suffix(".sym").write_text(symbol)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write CELL.sch and CELL.sym beside each CELL.cir.")
    parser.add_argument("cir", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.cir:
            if path.suffix != ".cir":
                raise DrawError(f"{path}: expected a .cir file")
            if not path.is_file():
                raise DrawError(f"{path}: no such file")
            draw(path)
    except DrawError as error:
        print(f"draw_schematic.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
