"""Paths and the specification's values, read from the project's copy of the
Iltri specification (spec/iltri-spec.yaml). Every value the project uses comes
from here; nothing re-types a limit."""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "iltri-spec.yaml"
CELLS_DIR = ROOT / "cells"
LIB_DIR = ROOT / "lib"
BUILD = Path(os.environ.get("ILTRI_BUILD", ROOT / "build"))


@functools.lru_cache(maxsize=None)
def spec() -> dict:
    """The specification's values, as a dict (raises if the file is missing)."""
    with open(SPEC_FILE) as fh:
        data = yaml.safe_load(fh)
    if not isinstance(data, dict) or "template" not in data:
        raise ValueError(f"{SPEC_FILE}: not the Iltri specification")
    return data


def pdk_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, the only kit the project uses."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / spec()["kit"]
    if not kit.is_dir():
        raise FileNotFoundError(f"kit not found: {kit}")
    return kit


def kit_env() -> dict:
    """Environment for every kit tool and ngspice run: PDK set to the kit
    (this machine presets another), one thread per run."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["PDK"] = spec()["kit"]
    env["OMP_NUM_THREADS"] = "1"
    return env


def cores() -> int:
    """The cores this process may run on (its affinity: `taskset -c 0,1`
    gives 2 on an 8-core machine, where os.cpu_count() says 8)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def build_dir(*parts: str) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p
