"""Batch ngspice runs with the kit's compiled models and the behavioural model."""

import os
import re
import subprocess
from pathlib import Path

from anise.errors import MeasurementError

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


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
