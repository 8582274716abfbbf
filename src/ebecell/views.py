"""SPICE, GDS and LEF of one placement, written all together or not at all."""

from __future__ import annotations

import contextlib
import os
import re
import shutil
import tempfile
from pathlib import Path

from . import gds
from .lef import write_lef
from .placement import Placement
from .spice import write_spice

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def write_views(placement: Placement, outdir) -> list[Path]:
    name = placement.name
    if not CELL_NAME.fullmatch(name):
        raise ValueError(f"cell name {name!r} is not a plain identifier")
    outdir = Path(outdir)
    if outdir.exists() and not outdir.is_dir():
        raise NotADirectoryError(f"{outdir} exists and is not a folder")

    # text views first, as they fail fastest
    texts = {f"{name}.spice": write_spice(placement), f"{name}.lef": write_lef(placement)}

    names = [f"{name}.spice", f"{name}.gds", f"{name}.lef"]
    created = missing_parents(outdir)
    scratch = None
    try:
        for folder in reversed(created):
            folder.mkdir()
        scratch = Path(tempfile.mkdtemp(prefix=f".{outdir.name}-", dir=outdir.parent))
        for file_name, text in texts.items():
            (scratch / file_name).write_text(text)
        gds.write_gds(placement, scratch / f"{name}.gds")

        if outdir.exists():
            for file_name in names:
                os.replace(scratch / file_name, outdir / file_name)
        else:
            # mkdtemp makes the folder private; give it the mode mkdir would have
            mask = os.umask(0)
            os.umask(mask)
            scratch.chmod(0o777 & ~mask)
            scratch.rename(outdir)
    except BaseException:
        if scratch is not None:
            shutil.rmtree(scratch, ignore_errors=True)
        for folder in created:
            with contextlib.suppress(OSError):
                folder.rmdir()
        raise

    shutil.rmtree(scratch, ignore_errors=True)
    return [outdir / file_name for file_name in names]


def write_view(placement: Placement, outdir, kind: str) -> Path:
    """One view (spice, gds or lef) into outdir, replacing the file only once it is complete."""
    name = placement.name
    if not CELL_NAME.fullmatch(name):
        raise ValueError(f"cell name {name!r} is not a plain identifier")
    if kind not in ("spice", "gds", "lef"):
        raise ValueError(f"no view called {kind!r}; the views are spice, gds and lef")
    outdir = Path(outdir)
    if outdir.exists() and not outdir.is_dir():
        raise NotADirectoryError(f"{outdir} exists and is not a folder")
    text = {"spice": write_spice, "lef": write_lef}.get(kind)
    content = text(placement) if text else None
    outdir.mkdir(parents=True, exist_ok=True)
    target = outdir / f"{name}.{kind}"
    handle, scratch = tempfile.mkstemp(prefix=f".{name}-", suffix=f".{kind}", dir=outdir)
    os.close(handle)
    scratch = Path(scratch)
    try:
        if content is None:
            gds.write_gds(placement, scratch)
        else:
            scratch.write_text(content)
        mask = os.umask(0)
        os.umask(mask)
        scratch.chmod(0o666 & ~mask)
        os.replace(scratch, target)
    except BaseException:
        scratch.unlink(missing_ok=True)
        raise
    return target


def missing_parents(outdir: Path) -> list[Path]:
    """The folders above outdir that do not exist yet, nearest first."""
    missing = []
    folder = outdir.absolute().parent
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    return missing
