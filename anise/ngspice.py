"""Batch ngspice runs with the kit's compiled models and the behavioural model."""

import os
import re
import subprocess
from pathlib import Path

from anise.errors import MeasurementError

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

TOLERANCES = ("reltol", "vntol", "abstol")
_OPTION = re.compile(r"^\.options?\s.*$", re.I | re.M)
_SETTING = re.compile(r"(\w+)\s*=\s*(\S+)")


def write_spiceinit(folder, model):
    """.spiceinit in folder that loads the kit's OSDI models and the compiled model."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [kit / name for name in KIT_OSDI] + [Path(model)]
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    lines = ["set num_threads=1", "set ngbehavior=hsa"] + [f"osdi {path}" for path in paths]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, deck, outputs):
    """Run deck in folder, its log beside it, and check that each output was written."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    # ngspice exits 0 after errors inside .control, so the log is read too
    errors = [line for line in log.read_text(errors="replace").splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        raise MeasurementError(f"{deck}: ngspice exit {status}; {errors[:3]}")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasurementError(f"{deck} wrote no {name}")


def tolerances(text):
    """The method and tolerances that a deck's one .option line sets, by name.

    A deck that leaves any of them to ngspice's defaults is refused.
    """
    lines = _OPTION.findall(text)
    if len(lines) != 1:
        raise MeasurementError(f"{len(lines)} .option lines, one is needed")
    pairs = [(name.lower(), value) for name, value in _SETTING.findall(lines[0])]
    settings = dict(pairs)
    if len(settings) != len(pairs):
        raise MeasurementError(".option sets a name twice")
    missing = [name for name in ("method",) + TOLERANCES if name not in settings]
    if missing:
        raise MeasurementError(f".option sets no {', '.join(missing)}")
    for name in TOLERANCES:
        try:
            value = float(settings[name])
        except ValueError:
            raise MeasurementError(f"{name}={settings[name]} is not a number") from None
        if not 0 < value < 1:
            raise MeasurementError(f"{name}={settings[name]} is out of range")
        settings[name] = value
    return settings


def tighten(text, factor):
    """The deck with its reltol, vntol and abstol divided by factor, and all else as it was."""
    factor = float(factor)
    if not factor >= 1 or factor == float("inf"):
        raise MeasurementError(f"a tolerance can only be tightened, not by {factor!r}")
    settings = tolerances(text)

    def scaled(match):
        name = match.group(1).lower()
        if name not in TOLERANCES:
            return match.group(0)
        return f"{match.group(1)}={settings[name] / factor:.3g}"

    return _OPTION.sub(lambda line: _SETTING.sub(scaled, line.group(0)), text)
