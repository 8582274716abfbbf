"""GDS view: the placement is drawn by the runner under `klayout -zz` with the kit's PCells."""

from __future__ import annotations

import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import asdict
from pathlib import Path

from . import kit
from .placement import Placement

RUNNER = Path(__file__).parent / "klayout" / "runner.py"


def cell_job(placement: Placement) -> dict:
    return {
        "name": placement.name,
        "devices": [asdict(device) for device in placement.devices],
        "shapes": [asdict(shape) for shape in placement.shapes],
        "pins": [asdict(pin) for pin in placement.pins],
        "labels": [asdict(label) for label in placement.labels],
        "instances": [{"name": instance.name, "cell": instance.placement.name, "origin": instance.origin,
                       "orientation": instance.orientation} for instance in placement.instances],
        "boundary": placement.boundary,
        "thick_oxide": placement.thick_oxide,
    }


def job(placement: Placement) -> dict:
    """The top cell and every cell below it, the deepest first, for the runner."""
    cells = [cell_job(child) for child in placement.children()]
    return {"layers": kit.LAYERS, "cells": cells + [cell_job(placement)]}


def write_gds(placement: Placement, path: Path, minutes: float = 5) -> Path:
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")
    env = dict(os.environ, KLAYOUT_PATH=str(kit.pdk_root() / "libs.tech" / "klayout"))
    with tempfile.TemporaryDirectory(prefix="ebecell-gds-") as scratch:
        spec = Path(scratch) / "job.json"
        spec.write_text(json.dumps(job(placement)))
        out = Path(scratch) / "out.gds"
        # The kit's PCell library writes preprocessed modules into the temporary folder under fixed
        # names, so parallel runs that share /tmp break each other; each run gets its own.
        env.update(EBECELL_JOB=str(spec), EBECELL_GDS=str(out), HOME=scratch, TMPDIR=scratch)
        run = subprocess.run([klayout, "-zz", "-r", str(RUNNER)], env=env, capture_output=True, text=True,
                             timeout=minutes * 60)
        if run.returncode != 0 or not out.exists():
            raise RuntimeError(f"klayout failed on {placement.name}: {(run.stderr or run.stdout).strip()[-800:]}")
        shutil.copyfile(out, path)
    return path
