"""The cells built so far: one line a cell. Each named cell has a folder
cells/<name>/ holding its two sources, <name>.stick (layout) and <name>.py
(ports, description, behaviour and the Hdl21 module), and its generated,
committed views (CDL, LEF, Verilog, Liberty fragments)."""
from __future__ import annotations

import importlib.util
from functools import lru_cache
from pathlib import Path
from types import ModuleType

from .spec import CELLS_DIR

CELLS = [
    "iltri_slg_and2_x1",
    "iltri_slg_facarry_x1",
    "iltri_cd_x1",
    "iltri_stagectl_x1",
    "iltri_tap",
    "iltri_fill1",
    "iltri_fill2",
    "iltri_fill4",
    "iltri_inv_x1",
    "iltri_inv_x2",
    "iltri_inv_x4",
    "iltri_buf_x2",
    "iltri_buf_x4",
]


def cell_dir(name: str) -> Path:
    return CELLS_DIR / name


@lru_cache(maxsize=None)
def cell_module(name: str) -> ModuleType:
    """Import cells/<name>/<name>.py (its metadata; the Hdl21 module inside is
    built only in the Hdl21 environment)."""
    path = cell_dir(name) / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(path)
    specobj = importlib.util.spec_from_file_location(f"iltri_cell_{name}", path)
    mod = importlib.util.module_from_spec(specobj)
    specobj.loader.exec_module(mod)
    return mod
